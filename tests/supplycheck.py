import sys

import extracted
import signoff_results
from handcheck import MOS_MODELS, TOLERANCE, HandCheckError, within

CORNER = "typ"

# the unit tail, four fingers of 2/1 um on VRFN
UNIT_RATIO = 8.0

# cells and the spec rows of their supply current
SUPPLIES = {
    "cml_buf_x1": "buf_supply_current",
    "cml_latch": "latch_supply_current",
    "cml_dff": "dff_supply_current",
    "cml_bias": "bias_supply_current",
}

SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12}

# the kit's resistors, placed as subcircuits
RESISTORS = {"rppd", "rsil", "rhigh"}


def length(text):
    """A SPICE length such as 1.2u, in metres."""
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise HandCheckError(f"{text!r} is not a length") from None


def units(cell, schematic=extracted.schematic):
    """Tail units of a cell by hand: W/L of every NMOS gated by VRFN over the unit tail's, through
    the subcircuits it places with VRFN on their own VRFN."""
    total = 0.0
    subcircuit = schematic(cell)
    for device in subcircuit.devices:
        model = device["model"]
        if model in MOS_MODELS:
            if model != "sg13_lv_nmos" or device["nodes"]["g"] != "VRFN":
                continue
            parameters = dict(p.split("=", 1) for p in device["parameters"])
            try:
                fingers = float(parameters.get("m", "1"))
                ratio = length(parameters["w"]) / length(parameters["l"])
            except (KeyError, ValueError) as error:
                raise HandCheckError(f"{cell} {device['name']}: {error!r} in {device['parameters']}") from None
            total += fingers * ratio / UNIT_RATIO
        elif model not in RESISTORS:
            placed = schematic(model)
            if "VRFN" not in placed.ports:
                continue
            bound = device["nodes"][placed.ports.index("VRFN")]
            if bound != "VRFN":
                raise HandCheckError(f"{cell} {device['name']}: the VRFN of {model} is on {bound}")
            total += units(model, schematic)
    return total


def supply_check():
    """Each cell's supply current at typ against its tail units times the buffer's tail current."""
    unit_ua = signoff_results.spec_value("buf_tail_current", CORNER, "uA")
    result = {"unit_ua": unit_ua}
    for cell, row in SUPPLIES.items():
        count = units(cell)
        if not count > 0:
            raise HandCheckError(f"{cell} has no tail on VRFN")
        result[cell] = {"units": count, "hand_ua": count * unit_ua, "measured_ua": signoff_results.spec_value(row, CORNER, "uA")}
    return result


def summary(result):
    lines = [f"I_B, the tail current of cml_buf_x1 at {CORNER}: {result['unit_ua']:.1f} uA"]
    for cell in SUPPLIES:
        figures = result[cell]
        ratio = figures["measured_ua"] / figures["hand_ua"]
        verdict = "inside" if within(figures["measured_ua"], figures["hand_ua"]) else "outside"
        lines.append(
            f"{cell}: {figures['units']:.3f} units, hand {figures['hand_ua']:.1f} uA, "
            f"measured {figures['measured_ua']:.1f} uA, measured / hand {ratio:.3f}, {verdict} {TOLERANCE[0]} to {TOLERANCE[1]}"
        )
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(summary(supply_check()))
    except HandCheckError as error:
        sys.exit(f"supplycheck: {error}")
