import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# each copy in the mismatch bench and the cml_bias device it stands for
COPIES = {"XC6": "XM6", "XC7": "XM7", "XC8": "XM8", "XC9": "XM9", "XC13": "XM13"}
SIZE_KEYS = ("w", "l", "m")


class CopyError(Exception):
    pass


def devices(text, names):
    """Model and sizes of each named instance line; every name must be there exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in names:
            continue
        if fields[0] in found:
            raise CopyError(f"line {number}: {fields[0]} appears twice")
        model = next((f for f in fields[1:] if f.startswith("sg13_lv_")), None)
        sizes = dict(re.findall(r"\b(w|l|m)=(\S+)", line))
        if model is None or any(key not in sizes for key in SIZE_KEYS):
            raise CopyError(f"line {number}: {fields[0]} has no model or lacks one of {SIZE_KEYS}: {line.strip()!r}")
        found[fields[0]] = (model, tuple(sizes[key] for key in SIZE_KEYS))
    missing = [name for name in names if name not in found]
    if missing:
        raise CopyError(f"no instance {', '.join(missing)}")
    return found


def differences(schematic, bench):
    """Copies whose model or sizes differ from the device they stand for."""
    drawn = devices(schematic, list(COPIES.values()))
    copied = devices(bench, list(COPIES))
    return [f"{copy}: {copied[copy]} against {device}: {drawn[device]}" for copy, device in COPIES.items() if copied[copy] != drawn[device]]


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()
