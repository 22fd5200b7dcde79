import csv
import math
import os

from handcheck import ROOT, HandCheckError

SPEC = os.path.join(ROOT, "build", "signoff", "cml", "spec")
VALUES = os.path.join(SPEC, "values.csv")
COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path=VALUES):
    """Rows of signoff's spec table, as {(row, where): (value, unit)}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise HandCheckError(f"{path}: {error}; `signoff run signoff/cml.toml` writes it") from error
    if not lines or tuple(lines[0]) != COLUMNS:
        raise HandCheckError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise HandCheckError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise HandCheckError(f"{path}:{number}: {row} at {where} is {text!r}") from None
        if not math.isfinite(value):
            raise HandCheckError(f"{path}:{number}: {row} at {where} is {text!r}")
        if netlist != "layout":
            raise HandCheckError(f"{path}:{number}: {row} at {where} comes from the {netlist} netlist, not the layout's")
        if (row, where) in values:
            raise HandCheckError(f"{path}:{number}: {row} at {where} is given twice")
        values[row, where] = (value, unit)
    return values


def spec_value(row, corner, unit, path=VALUES, newer_than=()):
    """A figure of signoff's last run, which must be younger than each file of newer_than."""
    for source in newer_than:
        try:
            stale = os.path.getmtime(source) > os.path.getmtime(path)
        except OSError as error:
            raise HandCheckError(f"{error}; `signoff run signoff/cml.toml` writes {path} from it") from error
        if stale:
            raise HandCheckError(f"{path} is older than {source}; run `signoff run signoff/cml.toml` again")
    values = read_values(path)
    if (row, corner) not in values:
        raise HandCheckError(f"{path}: no {row} at {corner}")
    value, given = values[row, corner]
    if given != unit:
        raise HandCheckError(f"{path}: {row} at {corner} is in {given}, not {unit}")
    return value


def bench_figure(row, corner, unit, cells, bench):
    """A figure of signoff's last run, which must be younger than the netlists and the deck it simulated."""
    sources = [os.path.join(ROOT, "build", "extracted", cell + ".spice") for cell in cells]
    sources.append(os.path.join(ROOT, "benches", bench + ".sp"))
    return spec_value(row, corner, unit, VALUES, sources)
