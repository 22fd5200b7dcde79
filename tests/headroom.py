import math
import sys

import extracted
from handcheck import HandCheckError, run_deck

CORNER = "slow"
CELLS = ("cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch")

# hand figure against simulated figure, in volts
AGREEMENT = 0.020

# 2 phi_F of the body-effect term. The body factor is fitted with the source at VDD/2, inside the
# range of the stack's source levels, so the hand levels depend little on this value.
SURFACE = 0.8

# clock, data and stored Q of the six states of 2 ns, as in the latch bench
STATES = {
    1: (1, 1, 1), 2: (0, 1, 1), 3: (0, 0, 1),
    4: (1, 0, 0), 5: (0, 0, 0), 6: (0, 1, 0),
}
KINDS = {
    "transparent": (1, 4),
    "holding, D equal to Q": (2, 5),
    "holding, D opposite Q": (3, 6),
}

# cell nets and the bench nodes that carry them
CELL_NODES = {
    "D": "d", "D_N": "d_n", "CLK": "clk", "CLK_N": "clk_n", "Q": "q", "Q_N": "q_n",
    "VRFP": "vrfp", "VRFN": "vrfn", "VDD": "vdd_dut", "VSS": "vss_dut",
    "sample": "xdut.sample", "hold": "xdut.hold", "tail": "xdut.tail",
}

STACK = ("tail", "clock", "sample", "hold")
LEVELS = (
    "high", "low", "source", "tail",
    "vdsat_tail", "vdsat_clock", "vdsat_data",
    "tail_margin", "clock_margin", "data_margin", "headroom",
)
MARGINS = ("tail_margin", "clock_margin", "data_margin")

OPERATING = """cml_latch stack levels in six input states
{header}.include cml_bias.spice
.include cml_buf_x1.spice
.include cml_clkbuf.spice
.include cml_latch.spice

Vdd vdd 0 {{vdd}}
Vdut vdd_dut 0 {{vdd}}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

Vclk clk_sel 0 pwl(0 1 2n 1 2.05n 0 6n 0 6.05n 1 8n 1 8.05n 0)
Vd d_sel 0 pwl(0 1 4n 1 4.05n 0 10n 0 10.05n 1)
Bclk clk_in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(clk_sel)
Bclk_n clk_in_n 0 V = {{vdd}} - {{vdd}}/4 * v(clk_sel)
Bd d_in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(d_sel)
Bd_n d_in_n 0 V = {{vdd}} - {{vdd}}/4 * v(d_sel)
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_clkbuf
Xdata d_in d_in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n q q_n vrfp vrfn vdd_dut vss_dut cml_latch
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

* copies of the stack's NMOS, held at the cell's node voltages
{copies}

* the latch starts open with Q at 1
.nodeset v(q)={{vdd}} v(q_n)={{vdd - vdd/4}}

.control
set num_threads=1
save all {saved}
tran 100p 12n 0 0.3n
{measures}
.endc

.end
"""

DEVICES = """single devices of the latch's drawn sizes
{header}
{devices}
.control
set num_threads=1
{sweeps}
.endc

.end
"""


class SquareLaw:
    """Square-law transistor with body effect, in magnitudes, so that VGS, VDS and VSB are positive for either type."""

    def __init__(self, threshold, beta, body=0.0):
        self.threshold = threshold
        self.beta = beta
        self.body = body

    def threshold_at(self, source_bulk):
        return self.threshold + self.body * (math.sqrt(SURFACE + source_bulk) - math.sqrt(SURFACE))

    def overdrive(self, gate_source, source_bulk=0.0):
        return gate_source - self.threshold_at(source_bulk)

    def slope_factor(self, source_bulk=0.0):
        return 1 + self.body / (2 * math.sqrt(SURFACE + source_bulk))

    def current(self, gate_source, drain_source, source_bulk=0.0):
        overdrive = self.overdrive(gate_source, source_bulk)
        if overdrive <= 0:
            return 0.0
        if drain_source >= overdrive:
            return self.beta / 2 * overdrive ** 2
        return self.beta * (overdrive - drain_source / 2) * drain_source


def solve(function, low, high, what):
    """Root of a monotonic function between low and high, by bisection."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise HandCheckError(f"hand calculation: no {what} between {low:.3f} and {high:.3f} V")
    for _ in range(60):
        middle = (low + high) / 2
        at_middle = function(middle)
        if (at_middle > 0) == (at_high > 0):
            high, at_high = middle, at_middle
        else:
            low = middle
    return (low + high) / 2


def saturation_fit(first, second):
    """Threshold and beta through two (VGS, current) points in saturation."""
    (gate_first, current_first), (gate_second, current_second) = first, second
    if gate_second == gate_first:
        raise HandCheckError(f"saturation points {first} and {second} share one VGS")
    slope = (math.sqrt(current_second) - math.sqrt(current_first)) / (gate_second - gate_first)
    if not slope > 0:
        raise HandCheckError(f"saturation points {first} and {second} do not rise")
    return gate_first - math.sqrt(current_first) / slope, 2 * slope ** 2


def triode_fit(gate_source, first, second):
    """Threshold and beta through two (VDS, current) points in triode at one VGS."""
    (drain_first, current_first), (drain_second, current_second) = first, second
    beta = (current_first / drain_first - current_second / drain_second) / ((drain_second - drain_first) / 2)
    if not beta > 0:
        raise HandCheckError(f"triode points {first} and {second} give beta {beta}")
    return gate_source - (current_first / (beta * drain_first) + drain_first / 2), beta


def body_fit(model, gate_source, current, source_bulk):
    threshold = gate_source - math.sqrt(2 * current / model.beta)
    return (threshold - model.threshold) / (math.sqrt(SURFACE + source_bulk) - math.sqrt(SURFACE))


def roles(latch):
    """Schematic devices of the latch by role, found from what they connect."""
    found = {"tail": [], "clock": [], "sample": [], "hold": [], "load": []}
    for device in latch.devices:
        nodes = device.get("nodes")
        if not isinstance(nodes, dict):
            continue
        if "pmos" in device["model"] and nodes["g"] == "VRFP":
            found["load"].append(device)
        elif nodes["g"] == "VRFN" and nodes["d"] == "tail":
            found["tail"].append(device)
        elif nodes["s"] == "tail":
            found["clock"].append(device)
        elif nodes["s"] in ("sample", "hold"):
            found[nodes["s"]].append(device)
    for role, count in {"tail": 1, "clock": 2, "sample": 2, "hold": 2, "load": 2}.items():
        if len(found[role]) != count:
            raise HandCheckError(f"cml_latch schematic: {len(found[role])} {role} devices, not {count}")
    return found


def conducting(stack, state):
    """Clock device and data device that carry the tail current in one state."""
    clock, data, stored = STATES[state]
    clock_gate = "CLK" if clock else "CLK_N"
    if clock:
        pair, gate = "sample", "D" if data else "D_N"
    else:
        pair, gate = "hold", "Q" if stored else "Q_N"
    clock_device = next(device for device in stack["clock"] if device["nodes"]["g"] == clock_gate)
    data_device = next(device for device in stack[pair] if device["nodes"]["g"] == gate)
    return clock_device, data_device


def copy_name(device):
    return "xc" + device["name"][2:].lower()


def vdss(device):
    return f"@n.{copy_name(device)}.n{device['model']}[vdss]"


def operating_deck(stack):
    """Six-state deck with copies of the stack's NMOS, and the names of what it prints."""
    devices = [device for role in STACK for device in stack[role]]
    nets = sorted({node for device in devices for node in device["nodes"].values()} - {"VSS"})
    copies = [f"E_{net} c_{net} 0 {CELL_NODES[net]} 0 1" for net in nets]
    for device in devices:
        nodes = ["0" if node == "VSS" else f"c_{node}" for node in device["nodes"].values()]
        if device in stack["clock"]:
            copies.append(f"V{copy_name(device)} {copy_name(device)}_d {nodes[0]} 0")
            nodes[0] = f"{copy_name(device)}_d"
        copies.append(" ".join([copy_name(device).upper()] + nodes + [device["model"]] + device["parameters"]))

    watched = {f"v_{net.lower()}": f"v({node})" for net, node in CELL_NODES.items() if net != "VSS"}
    watched["current"] = "i(vtail)"
    measures = []
    for device in devices:
        measures.append(f"let vdsat_{copy_name(device)} = {vdss(device)}")
        watched[f"vdsat_{copy_name(device)}"] = f"vdsat_{copy_name(device)}"
    for device in stack["clock"]:
        watched[f"i_{copy_name(device)}"] = f"i(v{copy_name(device)})"
    for state in STATES:
        for name, expression in watched.items():
            measures.append(f"meas tran {name}_{state} find {expression} at={2 * state - 0.05:.2f}n")

    deck = OPERATING.format(
        header=extracted.header(CORNER), copies="\n".join(copies),
        saved=" ".join(vdss(device) for device in devices), measures="\n".join(measures),
    )
    return deck, [f"{name}_{state}" for state in STATES for name in watched]


def margins(levels):
    levels["tail_margin"] = levels["tail"] - levels["vdsat_tail"]
    levels["clock_margin"] = levels["source"] - levels["tail"] - levels["vdsat_clock"]
    levels["data_margin"] = levels["low"] - levels["source"] - levels["vdsat_data"]
    levels["headroom"] = least(levels[name] for name in MARGINS)
    return levels


def least(values):
    values = list(values)
    if not values:
        raise HandCheckError("no value to take the least of")
    return min(values)


def simulated_state(figures, stack, state):
    """Levels, saturation voltages and margins of one state as the latch bench reads them, the levels
    that the hand calculation is given, and the names of the nets and devices involved."""
    def level(net):
        return figures[f"v_{net.lower()}_{state}"]

    clock_device, data_device = conducting(stack, state)
    tail_device = stack["tail"][0]
    source, drain = data_device["nodes"]["s"], data_device["nodes"]["d"]
    high = "Q" if drain == "Q_N" else "Q_N"
    found = margins({
        "high": level(high), "low": level(drain), "source": level(source), "tail": level("tail"),
        "vdsat_tail": figures[f"vdsat_{copy_name(tail_device)}_{state}"],
        "vdsat_clock": figures[f"vdsat_{copy_name(clock_device)}_{state}"],
        "vdsat_data": figures[f"vdsat_{copy_name(data_device)}_{state}"],
    })

    currents = {device["name"]: abs(figures[f"i_{copy_name(device)}_{state}"]) for device in stack["clock"]}
    total = sum(currents.values())
    if not total > 0:
        raise HandCheckError(f"state {state}: no current in the clock pair's copies")
    given = {
        "vdd": level("VDD"), "vrfp": level("VRFP"), "vrfn": level("VRFN"), "current": figures[f"current_{state}"],
        "clock_gate": level(clock_device["nodes"]["g"]), "data_gate": level(data_device["nodes"]["g"]),
        "steer": currents[clock_device["name"]] / total,
    }
    names = {
        "high": high, "low": drain, "source": source, "tail": tail_device["name"],
        "clock": clock_device["name"], "data": data_device["name"],
        "clock_gate": clock_device["nodes"]["g"], "data_gate": data_device["nodes"]["g"],
    }
    return found, given, names


def sizes(stack):
    """Each drawn NMOS size of the stack once, with the roles that use it."""
    found = {}
    for role in STACK:
        for device in stack[role]:
            found.setdefault(" ".join([device["model"]] + device["parameters"]), []).append(role)
    return {size: sorted(set(used), key=STACK.index) for size, used in found.items()}


# The NMOS points are taken diode-connected, so that each is saturated whatever its threshold.
def fit_deck(stack, current, vdd, vrfp):
    """Deck of single devices of each drawn size at the corner, and the names of what it prints."""
    lines, sweeps, names = [], [], []
    step = vdd / 2000
    for index, size in enumerate(sizes(stack)):
        name = f"size{index}"
        lines += [f"V{name}_g {name}_g 0 0", f"V{name}_s {name}_s 0 0", f"X{name} {name}_g {name}_g {name}_s 0 {size}"]
        lines += [f"V{name}_bg {name}_bg 0 0", f"V{name}_bs {name}_bs 0 {vdd / 2}", f"X{name}_body {name}_bg {name}_bg {name}_bs 0 {size}"]
        lines += [f"V{name}_fd {name}_fd 0 {vdd / 4}", f"V{name}_fg {name}_fg 0 0", f"V{name}_fs {name}_fs 0 0"]
        lines += [f"X{name}_flat {name}_fd {name}_fg {name}_fs 0 {size}", ""]
        sweeps += [f"dc v{name}_g 0 {vdd} {step}", f"meas dc {name}_half when i(v{name}_s)={current / 2}", f"meas dc {name}_double when i(v{name}_s)={2 * current}"]
        sweeps += [f"dc v{name}_bg {vdd / 2} {3 * vdd / 2} {step}", f"meas dc {name}_body when i(v{name}_bs)={current}"]
        sweeps += [f"dc v{name}_fg 0 {vdd} {step}", f"meas dc {name}_flat when i(v{name}_fs)={current}"]
        names += [f"{name}_half", f"{name}_double", f"{name}_body", f"{name}_flat"]

    # load in triode at its own gate level
    load = stack["load"][0]
    lines += [f"Vload_s load_s 0 {vdd}", f"Vload_g load_g 0 {vrfp}", f"Vload_d load_d 0 {vdd - vdd / 8}"]
    lines.append(" ".join(["Xload", "load_d", "load_g", "load_s", "load_s", load["model"]] + load["parameters"]))
    sweeps += ["op", "let load_near = -i(vload_s)", "print load_near"]
    sweeps += [f"alter vload_d {vdd - vdd / 4}", "op", "let load_far = -i(vload_s)", "print load_far"]
    names += ["load_near", "load_far"]

    deck = DEVICES.format(header=extracted.header(CORNER), devices="\n".join(lines), sweeps="\n".join(sweeps))
    return deck, names


def fit_models(figures, stack, current, vdd, vrfp):
    """Square-law model of each role, and for each NMOS size its VGS at the current with VDS = VDD/4."""
    models, flat = {}, {}
    for index, (size, used) in enumerate(sizes(stack).items()):
        name = f"size{index}"
        threshold, beta = saturation_fit((figures[f"{name}_half"], current / 2), (figures[f"{name}_double"], 2 * current))
        model = SquareLaw(threshold, beta)
        model.body = body_fit(model, figures[f"{name}_body"] - vdd / 2, current, vdd / 2)
        flat[size] = figures[f"{name}_flat"]
        for role in used:
            models[role] = model
    threshold, beta = triode_fit(vdd - vrfp, (vdd / 8, figures["load_near"]), (vdd / 4, figures["load_far"]))
    models["load"] = SquareLaw(threshold, beta)
    return models, flat


def hand_state(models, given, transparent):
    """The stack solved from the top at the given tail current and gate levels."""
    vdd, current = given["vdd"], given["current"]

    # loads, with nothing in the off side
    high = vdd
    load_gate = vdd - given["vrfp"]
    drop = solve(lambda drain: models["load"].current(load_gate, drain) - current, 0.0, vdd, "load drop")
    low = vdd - drop

    # conducting data device, its gate at the input level or at the high output
    data = models["sample" if transparent else "hold"]
    gate = given["data_gate"] if transparent else high
    source = solve(lambda node: data.current(gate - node, low - node, node) - current, 0.0, low, "sample or hold level")

    # conducting clock device
    clock, clock_gate = models["clock"], given["clock_gate"]
    tail = solve(lambda node: clock.current(clock_gate - node, source - node, node) - current, 0.0, source, "tail level")

    return margins({
        "high": high, "low": low, "source": source, "tail": tail,
        "vdsat_tail": models["tail"].overdrive(given["vrfn"]),
        "vdsat_clock": clock.overdrive(clock_gate - tail, tail),
        "vdsat_data": data.overdrive(gate - source, source),
    })


def worst_of(states, level):
    """The state with the least figure of level, and that figure."""
    if not states:
        raise HandCheckError(f"no state to take the least {level} of")
    state = min(states, key=lambda number: states[number][level])
    return state, states[state][level]


def agrees(simulated, hand):
    return abs(hand - simulated) <= AGREEMENT


def meets(row, value):
    """Whether value, in the row's unit, lies within the bounds of a locked row."""
    entry = extracted.locked_row(row)
    return entry.get("min", -math.inf) <= value <= entry.get("max", math.inf)


def operating_point():
    """Simulated and hand levels of every state at the slow corner, on the extracted netlists."""
    files = extracted.netlists(CELLS)
    stack = roles(extracted.schematic("cml_latch"))
    deck, names = operating_deck(stack)
    figures = run_deck(deck, names, files)
    simulated, given, nets = {}, {}, {}
    for state in STATES:
        simulated[state], given[state], nets[state] = simulated_state(figures, stack, state)

    # one fit for all states, at their mean tail current and VRFP
    vdd = given[1]["vdd"]
    current = sum(given[state]["current"] for state in STATES) / len(STATES)
    vrfp = sum(given[state]["vrfp"] for state in STATES) / len(STATES)
    if not current > 0:
        raise HandCheckError(f"tail current of {current} A")
    deck, names = fit_deck(stack, current, vdd, vrfp)
    models, flat = fit_models(run_deck(deck, names, {}), stack, current, vdd, vrfp)

    hand = {state: hand_state(models, given[state], STATES[state][0] == 1) for state in STATES}
    return {
        "simulated": simulated, "hand": hand, "given": given, "names": nets,
        "models": models, "flat": flat, "sizes": sizes(stack), "fit_current": current, "fit_vrfp": vrfp,
    }


def representative(point, kind):
    """Of a state and its mirror image, the one with the lesser simulated headroom."""
    return worst_of({state: point["simulated"][state] for state in KINDS[kind]}, "headroom")[0]


def label(level, names):
    return {
        "high": names["high"], "low": names["low"], "source": names["source"], "tail": "tail",
        "vdsat_tail": f"VDSAT {names['tail']}", "vdsat_clock": f"VDSAT {names['clock']}", "vdsat_data": f"VDSAT {names['data']}",
        "tail_margin": "tail margin", "clock_margin": "clock margin", "data_margin": "data margin", "headroom": "headroom",
    }[level]


def row(first, second, simulated, hand=None, note=""):
    cells = f"{first:<24}{second:<18}{simulated:>10.1f}"
    if hand is None:
        return f"{cells}{note:>10}"
    return f"{cells}{hand:>10.1f}{hand - simulated:>11.1f}{note}"


def table(point):
    lines = [f"{'state':<24}{'level':<18}{'simulated':>10}{'hand':>10}{'difference':>11}   mV unless marked"]
    for kind in KINDS:
        state = representative(point, kind)
        given, names = point["given"][state], point["names"][state]
        transparent = STATES[state][0] == 1
        lines.append(f"{kind}, state {state}")
        lines.append(row("", "VDD", 1e3 * given["vdd"], note="given"))
        lines.append(row("", names["data_gate"], 1e3 * given["data_gate"], note="given" if transparent else "high"))
        lines.append(row("", names["clock_gate"], 1e3 * given["clock_gate"], note="given"))
        lines.append(row("", "VRFP", 1e3 * given["vrfp"], note="given"))
        lines.append(row("", "VRFN", 1e3 * given["vrfn"], note="given"))
        lines.append(row("", "tail current, uA", 1e6 * given["current"], note="given"))
        for level in LEVELS:
            simulated, hand = point["simulated"][state][level], point["hand"][state][level]
            lines.append(row("", label(level, names), 1e3 * simulated, 1e3 * hand, "" if agrees(simulated, hand) else "  over 20"))
        lines.append(row("", "steer, %", 100 * given["steer"], 100.0))
    lines.append("worst of the six states")
    for level in MARGINS + ("headroom",):
        state, simulated = worst_of(point["simulated"], level)
        lines.append(row("", f"{level.replace('_', ' ')}, {state}", 1e3 * simulated, 1e3 * point["hand"][state][level]))
    state, steer = worst_of(point["given"], "steer")
    lines.append(row("", f"steer, {state}, %", 100 * steer))

    lines.append(f"square-law fits at {1e6 * point['fit_current']:.2f} uA, load at VRFP {1e3 * point['fit_vrfp']:.1f} mV")
    for size, used in point["sizes"].items():
        model = point["models"][used[0]]
        fitted = model.threshold + math.sqrt(2 * point["fit_current"] / model.beta)
        lines.append(
            f"  {', '.join(used)} ({size}): VT0 {1e3 * model.threshold:.1f} mV, beta {1e3 * model.beta:.3f} mA/V2,"
            f" gamma {model.body:.3f} V^0.5, n {model.slope_factor():.3f};"
            f" VGS {1e3 * fitted:.1f} mV diode-connected, {1e3 * point['flat'][size]:.1f} mV at VDS = VDD/4"
        )
    load = point["models"]["load"]
    lines.append(f"  load: VT0 {1e3 * load.threshold:.1f} mV, beta {1e3 * load.beta:.3f} mA/V2")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(operating_point()))
    except HandCheckError as error:
        sys.exit(f"headroom: {error}")
