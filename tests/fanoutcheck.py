import json
import math
import os
import re
import sys

import signoff_results
from handcheck import ROOT, HandCheckError

CHAR = os.path.join(ROOT, "build", "char")

# char's FO4 delay against the sign-off bench's, which loads the output with four cml_buf_x1 too
AGREEMENT = 0.05
COMPARED = {"cml_buf_x1": "cml_buf_x1", "cml_dff": "cml_dff"}


def fanout_delay(cell, corner, fanout, folder=CHAR):
    """The slower edge's delay in ps at a fanout, from `slicecount char`."""
    path = os.path.join(folder, cell, f"{corner}.json")
    try:
        with open(path) as handle:
            results = json.load(handle)
    except (OSError, ValueError) as error:
        raise HandCheckError(f"{path}: {error}; `slicecount char {cell}` writes it") from None
    try:
        delay = results["delay_ps"][results["fanout"].index(fanout)]
    except (KeyError, ValueError, IndexError, TypeError):
        raise HandCheckError(f"{path}: no delay at fanout {fanout}") from None
    if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay > 0):
        raise HandCheckError(f"{path}: a delay of {delay!r} ps")
    return float(delay)


def printed(bench, corner, name, spec=signoff_results.SPEC):
    """A figure that a bench printed once in its sign-off run, though no row judges it."""
    path = os.path.join(spec, bench, corner, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise HandCheckError(f"{path}: {error}") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise HandCheckError(f"{path}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise HandCheckError(f"{path}: {name} = {found[0]!r}") from None
    if not math.isfinite(value):
        raise HandCheckError(f"{path}: {name} = {found[0]!r}")
    return value


def agrees(char, signoff):
    return abs(char - signoff) <= AGREEMENT * signoff


def fanout_check():
    result = {}
    for cell, bench in COMPARED.items():
        for corner in ("typ", "slow"):
            result[cell, corner] = (fanout_delay(cell, corner, 4), printed(bench, corner, "delay_ps"))
    return result


if __name__ == "__main__":
    try:
        for (cell, corner), (char, signoff) in fanout_check().items():
            print(f"{cell} at {corner}: FO4 {char:.1f} ps by char, {signoff:.1f} ps by signoff, ratio {char / signoff:.3f}")
    except HandCheckError as error:
        sys.exit(f"fanoutcheck: {error}")
