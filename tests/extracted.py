import os
import tomllib

from handcheck import ROOT, HandCheckError, parse_subcircuit, read_netlist

EXTRACTED = os.path.join(ROOT, "build", "extracted")
LIMITS = os.path.join(ROOT, "signoff", "cml.limits.toml")

# inner nets that the decks probe by name
INNER_NETS = {"cml_latch": {"sample", "hold", "tail"}}


def limits():
    try:
        with open(LIMITS, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandCheckError(f"{LIMITS}: {error}") from error


def corner(name):
    for entry in limits().get("corner", []):
        if entry.get("name") == name:
            return entry
    raise HandCheckError(f"no corner {name} in {LIMITS}")


def locked_row(name):
    for entry in limits().get("spec", []):
        if entry.get("name") == name:
            return entry
    raise HandCheckError(f"no row {name} in {LIMITS}")


def header(name):
    """Model sections, temperature and vdd of a corner, found through the kit's .spiceinit."""
    entry = corner(name)
    return (
        f"* {name}: {entry['process']}, {entry['vdd']} V, {entry['temp']} C\n"
        f".lib cornerMOSlv.lib mos_{entry['process']}\n"
        f".lib cornerRES.lib res_{entry.get('res', 'typ')}\n"
        f".lib cornerCAP.lib cap_{entry.get('cap', 'typ')}\n"
        f".temp {entry['temp']}\n"
        f".param vdd={entry['vdd']}\n"
    )


def schematic(cell):
    path = os.path.join(ROOT, "cells", cell + ".spice")
    return parse_subcircuit(read_netlist(path), cell, f"cells/{cell}.spice")


def netlists(cells):
    """Text of each cell's extracted netlist, once its ports, devices and probed nets are found."""
    files = {}
    for cell in cells:
        path = os.path.join(EXTRACTED, cell + ".spice")
        if not os.path.isfile(path):
            raise HandCheckError(f"no extracted netlist {path}; `signoff extract` writes it")
        text = read_netlist(path)
        netlist = parse_subcircuit(text, cell, path)
        drawn = schematic(cell)
        if netlist.ports != drawn.ports:
            raise HandCheckError(f"{path}: ports {' '.join(netlist.ports)}, the schematic has {' '.join(drawn.ports)}")
        if not netlist.devices:
            raise HandCheckError(f"{path}: {cell} has no device")
        missing = INNER_NETS.get(cell, set()) - netlist.nets()
        if missing:
            raise HandCheckError(f"{path}: {cell} has no net {', '.join(sorted(missing))}")
        files[cell + ".spice"] = text
    return files
