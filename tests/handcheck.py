import heapq
import math
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")

# hand figure over measured figure; a factor of two either way falls outside
TOLERANCE = (0.6, 1.6)

# wire resistance on the output, against R_L, up to which C_L may be lumped on one node
WIRE_SHARE = 0.05

VDD = 1.2
TEMPERATURE = 25
FANOUT = 4

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MOS_TERMINALS = ("d", "g", "s", "b")


class HandCheckError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise HandCheckError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_netlist(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise HandCheckError(f"{path}: {error}") from error


class Subcircuit:
    """Ports, transistors, wire resistors and wiring capacitors of one extracted subcircuit."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []
        self.resistors = []
        self.capacitors = []

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device["nodes"].values() if device["model"] in MOS_MODELS else device["nodes"])
        for _, first, second, _ in self.resistors + self.capacitors:
            names.update((first, second))
        return names


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def two_terminal(fields, where):
    if len(fields) < 4:
        raise HandCheckError(f"{where}: element without a value: {' '.join(fields)!r}")
    try:
        value = spice_number(fields[3])
    except HandCheckError as error:
        raise HandCheckError(f"{where}: {error}") from error
    if value <= 0:
        raise HandCheckError(f"{where}: {fields[0]} of {value}")
    return fields[0], fields[1], fields[2], value


def parse_subcircuit(text, name, source="netlist"):
    subcircuit = None
    for number, line in enumerate(logical_lines(text), 1):
        fields = line.split()
        where = f"{source}:{number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if subcircuit is None:
            if keyword == ".subckt" and len(fields) >= 2 and fields[1] == name:
                subcircuit = Subcircuit(name, fields[2:])
            continue
        if keyword == ".ends":
            return subcircuit
        if keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise HandCheckError(f"{where}: instance without a subcircuit: {line!r}")
            model = nodes.pop()
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise HandCheckError(f"{where}: {model} with {len(nodes)} terminals: {line!r}")
                nodes = dict(zip(MOS_TERMINALS, nodes))
            subcircuit.devices.append({"name": fields[0], "nodes": nodes, "model": model, "parameters": [field for field in fields[1:] if "=" in field]})
        elif keyword.startswith("r"):
            subcircuit.resistors.append(two_terminal(fields, where))
        elif keyword.startswith("c"):
            subcircuit.capacitors.append(two_terminal(fields, where))
        elif not keyword.startswith("."):
            raise HandCheckError(f"{where}: unknown element {fields[0]!r}")
    raise HandCheckError(f"{source}: no complete subcircuit {name}")


def net_pieces(subcircuit, net):
    """The net and every piece joined to it through extracted wire resistors."""
    if net not in subcircuit.nets():
        raise HandCheckError(f"{subcircuit.name} has no net {net}")
    pieces = {net}
    grown = True
    while grown:
        grown = False
        for _, first, second, _ in subcircuit.resistors:
            if (first in pieces) != (second in pieces):
                pieces.update((first, second))
                grown = True
    return pieces


def wire_resistance(subcircuit, net):
    """Largest resistance along the wires from the net's port to any of its pieces.

    The shortest path is taken, which is no less than the resistance of the network itself.
    """
    pieces = net_pieces(subcircuit, net)
    distance = {net: 0.0}
    queue = [(0.0, net)]
    while queue:
        resistance, piece = heapq.heappop(queue)
        if resistance > distance[piece]:
            continue
        for _, first, second, value in subcircuit.resistors:
            if piece in (first, second):
                other = second if piece == first else first
                if resistance + value < distance.get(other, math.inf):
                    distance[other] = resistance + value
                    heapq.heappush(queue, (resistance + value, other))
    return max(distance[piece] for piece in pieces)


def wiring_on(subcircuit, net):
    """(capacitor, piece of the other terminal, farads) for every wiring capacitor with one terminal on the net."""
    pieces = net_pieces(subcircuit, net)
    found = []
    for name, first, second, value in subcircuit.capacitors:
        if (first in pieces) != (second in pieces):
            found.append((name, second if first in pieces else first, value))
    if not found:
        raise HandCheckError(f"{subcircuit.name}: no wiring capacitor on {net}")
    return found


def devices_on(subcircuit, net):
    """(transistor, its terminals on the net) for every transistor with a terminal on any piece of the net."""
    pieces = net_pieces(subcircuit, net)
    found = []
    for device in subcircuit.devices:
        if device["model"] not in MOS_MODELS:
            if pieces & set(device["nodes"]):
                raise HandCheckError(f"{subcircuit.name}: no capacitance model for {device['name']} ({device['model']}) on {net}")
            continue
        terminals = [terminal for terminal, node in device["nodes"].items() if node in pieces]
        if terminals:
            found.append((device, terminals))
    if not found:
        raise HandCheckError(f"{subcircuit.name}: no transistor on {net}")
    return found


def load_devices(subcircuit, output="Y", gate="VRFP", supply="VDD"):
    """PMOS loads from output to supply with their gates on gate; a wide load may be extracted as several."""
    outputs, gates, supplies = (net_pieces(subcircuit, net) for net in (output, gate, supply))
    found = []
    for device in subcircuit.devices:
        if device["model"] not in MOS_MODELS or "pmos" not in device["model"]:
            continue
        nodes = device["nodes"]
        channel = {nodes["d"] in outputs, nodes["s"] in outputs}
        if nodes["g"] in gates and channel == {True, False} and {nodes["d"], nodes["s"]} & supplies and nodes["b"] in supplies:
            found.append(device)
    if not found:
        raise HandCheckError(f"no PMOS from {output} to {supply} with its gate on {gate}")
    return found


def read_figures(text, names):
    """Last value printed under each name as "name = number"; every name must be there."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in values:
            raise HandCheckError(f"ngspice printed no {name}")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise HandCheckError(f"ngspice printed {name} = {values[name]!r}") from None
        if not math.isfinite(figures[name]):
            raise HandCheckError(f"ngspice printed {name} = {values[name]!r}")
    return figures


def within(measured, hand):
    low, high = TOLERANCE
    return measured > 0 and low <= hand / measured <= high


def verdict(figure, measured, hand, unit):
    ratio = hand / measured if measured else float("inf")
    return f"{figure}: measured {measured:.4g} {unit}, hand {hand:.4g} {unit}, hand/measured {ratio:.3f}, allowed {TOLERANCE[0]} to {TOLERANCE[1]}"


def lumped(wire, load):
    return 0 <= wire <= WIRE_SHARE * load


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandCheckError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise HandCheckError(f"no {path}")
    return path


def simulate(deck, files):
    """Runs deck in a folder of its own beside copies of files, and returns what ngspice printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise HandCheckError("ngspice is not on PATH")
    spiceinit = kit_spiceinit()
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="handcheck") as folder:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        for name, text in files.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise HandCheckError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
    return output


def run_deck(deck, names, files):
    output = simulate(deck, files)
    try:
        return read_figures(output, names)
    except HandCheckError as error:
        raise HandCheckError(f"{error}:\n{output[-2000:]}") from None


HEADER = f""".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include cml_bias.spice
.include cml_buf_x1.spice
.temp {TEMPERATURE}
.param vdd={VDD}
"""

# outer nodes of the buffer under test and of the first fanout, by port
DUT_NODES = {"A": "a", "A_N": "a_n", "Y": "y", "Y_N": "y_n", "VRFP": "vrfp", "VRFN": "vrfn", "VDD": "vdd_dut", "VSS": "vss_dut"}
FANOUT_NODES = {"A": "y", "A_N": "y_n", "Y": "out1", "Y_N": "out1_n", "VRFP": "vrfp", "VRFN": "vrfn", "VDD": "vdd", "VSS": "0"}

BENCH = """cml_buf_x1 levels and input crossing for the hand check
{header}.param edge=20p

Vdd vdd 0 {{vdd}}
Vdut vdd_dut 0 {{vdd}}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

* sel 1 holds the input high for the levels
Vsel sel 0 0
Vin in_edge 0 pulse({{vdd - vdd/4}} {{vdd}} 0.1n {{edge}} {{edge}} 0.5n 1n)
Vin_n in_n_edge 0 pulse({{vdd}} {{vdd - vdd/4}} 0.1n {{edge}} {{edge}} 0.5n 1n)
Bin in 0 V = v(in_edge) + {{vdd}}/4 * v(sel)
Bin_n in_n 0 V = v(in_n_edge) - {{vdd}}/4 * v(sel)
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
{dut}
{fanout}
.control
set num_threads=1

* DC levels with the input low and high, and of the nets that couple to the output
dc Vsel 0 1 1
let y_high = v(y)[1]
let y_low = v(y)[0]
let tail_ua = 1e6 * mean(i(vtail))
print y_high y_low tail_ua
{levels}
* the input pair's level where it crosses on the rising edge
tran 1p 0.4n 0 5p
meas tran in_rise when v(a)=v(a_n) cross=1
meas tran input_crossing find v(a) at=in_rise
.endc

.end
"""

# one copy of the load carries the tail current, the other sits at the output's low level
LOAD = """cml_buf_x1 load at the tail current and at the low level
{header}.param tail={tail} low={low}
Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias
Itail forced 0 {{tail}}
Vlow low 0 {{low}}
{forced}
{held}

.control
set num_threads=1
op
let forced_v = v(forced)
{conductances}
print forced_v {names}
.endc

.end
"""

# the buffer under test with both inputs at the crossing, and one fanout on its outputs
OPERATING = """cml_buf_x1 capacitances at the output crossing
{header}.param crossing={crossing}
Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias
Vcrossing crossing 0 {{crossing}}
{dut}
{fanout}

.control
set num_threads=1
op
{probes}
.endc

.end
"""


def instance(name, nodes, ports):
    return " ".join([name] + [nodes[port] for port in ports] + ["cml_buf_x1"])


def node(name, nodes, piece):
    """The ngspice node of a piece inside instance name, whose ports go to nodes."""
    if piece in nodes:
        return nodes[piece]
    return f"{name}.{piece}".lower()


def probe(name, device, parameter):
    # the kit wraps each transistor in a subcircuit around one PSP instance named N<model>
    return f"@n.{name}.{device['name']}.n{device['model']}[{parameter}]".lower()


def miller_weight(levels, reference):
    """Charge per volt on a capacitor to a net that moves from levels[0] to levels[1] while the reference does."""
    swing = reference[0] - reference[1]
    if abs(swing) < 1e-3:
        raise HandCheckError(f"reference swing of {swing} V")
    return 1 - (levels[0] - levels[1]) / swing


# Every capacitor on the output counts with its Miller weight 1 - dV_other / dV_Y, from the settled
# levels of the bench: 1 to a quiet net, about 2 to a net that swings the other way.
def coupling(subcircuit, net, capacitances, weight):
    """C_L parts of net inside one instance, in farads.

    capacitances gives each transistor's operating point under PSP's names (cjd, cgdol, cdg, ...)
    with "swapped" set where the extracted drain is the device's source; weight gives each piece's
    Miller weight.
    """
    parts = {"wiring": 0.0, "junction": 0.0, "gate_drain": 0.0, "gate_source": 0.0, "channel": 0.0}
    for _, other, value in wiring_on(subcircuit, net):
        parts["wiring"] += value * weight[other]
    for device, terminals in devices_on(subcircuit, net):
        values = capacitances[device["name"]]
        label = {"d": "s", "s": "d"} if values["swapped"] else {}
        nodes = device["nodes"]
        for terminal in terminals:
            for other in MOS_TERMINALS:
                if other == terminal:
                    continue
                share = weight[nodes[other]]
                this, that = label.get(terminal, terminal), label.get(other, other)
                pair = {this, that}
                part = "channel" if "g" not in pair else "gate_drain" if "d" in pair else "gate_source"
                parts[part] += values["c" + this + that] * share
                if "g" in pair and pair != {"g", "b"}:
                    # overlap and fringe sit outside PSP's intrinsic charges
                    parts[part] += values["cg" + (pair - {"g"}).pop() + "ol"] * share
                if that == "b" and this != "g":
                    parts["junction"] += values["cj" + this] * share
    return parts


# PSP reports its operating point with the drain at the higher voltage of an NMOS and the lower of a
# PMOS, whatever the extracted netlist calls drain, so both orders are read and the voltages pick one.
def device_parameters(terminals):
    """PSP operating-point names that coupling may read for a transistor with these terminals on the net."""
    names = set()
    for terminal in terminals:
        for this in ("g",) if terminal == "g" else ("d", "s"):
            for that in MOS_TERMINALS:
                if that != this:
                    names.add("c" + this + that)
        names.update(("cgdol", "cgsol"))
        if terminal != "g":
            names.update(("cjd", "cjs"))
    return sorted(names)


def swapped(device, drain, source):
    """Whether the extracted drain, at drain volts, is the source of the device."""
    return drain < source if "nmos" in device["model"] else drain > source


def cell_files():
    files = {}
    for cell in ("cml_bias", "cml_buf_x1"):
        files[cell + ".spice"] = read_netlist(os.path.join(EXTRACTED, cell + ".spice"))
    return files


def coupled_pieces(subcircuit, net):
    pieces = {other for _, other, _ in wiring_on(subcircuit, net)}
    for device, _ in devices_on(subcircuit, net):
        pieces.update(device["nodes"].values())
    return sorted(pieces)


def measure_bench(files, buffer):
    watched = [("xdut", DUT_NODES, piece) for piece in coupled_pieces(buffer, "Y")]
    watched += [("xload1", FANOUT_NODES, piece) for piece in coupled_pieces(buffer, "A")]
    weights = {"xdut": {}, "xload1": {}}
    for name, nodes, piece in watched:
        if node(name, nodes, piece) == "0":
            weights[name][piece] = 1.0
    watched = [(name, nodes, piece) for name, nodes, piece in watched if piece not in weights[name]]
    levels = []
    for index, (name, nodes, piece) in enumerate(watched):
        levels.append(f"let level{index}_high = v({node(name, nodes, piece)})[1]")
        levels.append(f"let level{index}_low = v({node(name, nodes, piece)})[0]")
        levels.append(f"print level{index}_high level{index}_low")
    fanout = [instance(f"Xload{index}", dict(FANOUT_NODES, Y=f"out{index}", Y_N=f"out{index}_n"), buffer.ports) for index in range(1, FANOUT + 1)]
    deck = BENCH.format(header=HEADER, dut=instance("Xdut", DUT_NODES, buffer.ports), fanout="\n".join(fanout), levels="\n".join(levels) + "\n")
    names = ["tail_ua", "y_high", "y_low", "input_crossing"]
    names += [f"level{index}_{state}" for index in range(len(watched)) for state in ("high", "low")]
    figures = run_deck(deck, names, files)
    reference = (figures["y_high"], figures["y_low"])
    for index, (name, _, piece) in enumerate(watched):
        weights[name][piece] = miller_weight((figures[f"level{index}_high"], figures[f"level{index}_low"]), reference)
    return figures, weights


# R_L is the load's drop at the full tail current over that current: the drop that the replica bias
# sets through VRFP, and the one linear resistor for which I_B R_L is the swing of a fully steered
# pair. The chord to half the swing would take the triode load near its least resistance.
# The falling edge ends on another resistance: the pair sinks a fixed current while the load's
# current flattens as its drop grows, so Y settles onto its low level through the load's incremental
# resistance there, 1 / gds, well above R_L. The rising edge ends near zero drop, where the load is
# at its least resistance. The hand figures keep the one R_L for both edges.
def measure_load(files, buffer, tail, low):
    """R_L from the load carrying the tail current, and the load's incremental resistance at the low level."""
    loads = load_devices(buffer)
    pieces = {net: net_pieces(buffer, net) for net in ("Y", "VRFP", "VDD")}

    def copy(prefix, output):
        lines = []
        for device in loads:
            nodes = [output if node in pieces["Y"] else "vrfp" if node in pieces["VRFP"] else "vdd" for node in device["nodes"].values()]
            lines.append(" ".join([f"X{prefix}_{device['name']}"] + nodes + [device["model"]] + device["parameters"]))
        return "\n".join(lines)

    conductances, names = [], []
    for index, device in enumerate(loads):
        conductances.append(f"let conductance{index} = @n.xheld_{device['name']}.n{device['model']}[gds]".lower())
        names.append(f"conductance{index}")
    deck = LOAD.format(header=HEADER, tail=tail, low=low, forced=copy("forced", "forced"), held=copy("held", "low"), conductances="\n".join(conductances), names=" ".join(names))
    figures = run_deck(deck, ["forced_v"] + names, files)
    drop = VDD - figures["forced_v"]
    if drop <= 0 or tail <= 0:
        raise HandCheckError(f"load drop of {drop} V at {tail} A")
    conductance = sum(figures[name] for name in names)
    if conductance <= 0:
        raise HandCheckError(f"load conductance of {conductance} S at the low level")
    return drop / tail, 1 / conductance


def measure_capacitances(files, buffer, crossing):
    """Terminal capacitances of every transistor on Y in the buffer and on A in a fanout, from ngspice's operating point."""
    instances = {
        "xdut": dict(DUT_NODES, A="crossing", A_N="crossing", VDD="vdd", VSS="0"),
        "xload": dict(FANOUT_NODES, Y="out", Y_N="out_n"),
    }
    wanted = [("xdut", device, terminals) for device, terminals in devices_on(buffer, "Y")]
    wanted += [("xload", device, terminals) for device, terminals in devices_on(buffer, "A")]
    probes, names, keys = [], [], []
    for index, (name, device, terminals) in enumerate(wanted):
        for parameter in device_parameters(terminals):
            keys.append((name, device["name"], parameter, f"device{index}_{parameter}"))
            probes.append(f"let device{index}_{parameter} = {probe(name, device, parameter)}")
        for terminal in ("d", "s"):
            keys.append((name, device["name"], terminal, f"device{index}_{terminal}"))
            probes.append(f"let device{index}_{terminal} = v({node(name, instances[name], device['nodes'][terminal])})")
    names = [vector for _, _, _, vector in keys]
    probes.append("print " + " ".join(names))
    dut = instance("Xdut", instances["xdut"], buffer.ports)
    fanout = instance("Xload", instances["xload"], buffer.ports)
    deck = OPERATING.format(header=HEADER, crossing=crossing, dut=dut, fanout=fanout, probes="\n".join(probes))
    figures = run_deck(deck, names, files)
    capacitances = {"xdut": {}, "xload": {}}
    for name, device, parameter, vector in keys:
        capacitances[name].setdefault(device, {})[parameter] = figures[vector]
    for name, device, _ in wanted:
        values = capacitances[name][device["name"]]
        values["swapped"] = swapped(device, values["d"], values["s"])
    return capacitances


# the buffer's rows in signoff's run, with their units
MEASURED = {
    "swing_mv": ("buf_swing", "mV"), "delay_ps": ("buf_delay", "ps"), "toggle_ghz": ("buf_toggle", "GHz"),
    "input_ff": ("buf_input_capacitance", "fF"),
}


def measured_figures():
    """The buffer's figures at typ from signoff's last run, which must be younger than what it simulated."""
    # signoff_results imports this module
    import signoff_results

    cells = ("cml_bias", "cml_buf_x1")
    return {name: signoff_results.bench_figure(row, "typ", unit, cells, "cml_buf_x1") for name, (row, unit) in MEASURED.items()}


def hand_check():
    """Measured figures of cml_buf_x1 at typ, from signoff's run, beside the figures of the hand calculation."""
    files = cell_files()
    measured = measured_figures()
    buffer = parse_subcircuit(files["cml_buf_x1.spice"], "cml_buf_x1", "cml_buf_x1.spice")
    bench, weights = measure_bench(files, buffer)
    tail = bench["tail_ua"] * 1e-6
    load, low_level = measure_load(files, buffer, tail, bench["y_low"])
    capacitances = measure_capacitances(files, buffer, bench["input_crossing"])
    own = coupling(buffer, "Y", capacitances["xdut"], weights["xdut"])
    fanout = coupling(buffer, "A", capacitances["xload"], weights["xload1"])
    parts = {
        # extracted capacitors, weighted by the bench's levels
        "wiring": own["wiring"],
        "fanout_wiring": FANOUT * fanout["wiring"],
        # ngspice operating point at the crossing, weighted likewise
        "junction": own["junction"],
        "own_gate_drain": own["gate_drain"] + own["gate_source"],
        "own_channel": own["channel"],
        "fanout_gate_drain": FANOUT * fanout["gate_drain"],
        "fanout_gate_source": FANOUT * (fanout["gate_source"] + fanout["channel"] + fanout["junction"]),
    }
    capacitance = sum(parts.values())
    tau = load * capacitance
    # one cml_buf_x1 input, as the fanout's share of C_L
    one_input = fanout["wiring"] + fanout["gate_drain"] + fanout["gate_source"] + fanout["channel"] + fanout["junction"]
    wire = max(wire_resistance(buffer, "Y"), wire_resistance(buffer, "A"))
    return {
        "measured": measured,
        "hand": {
            "swing_mv": 1e3 * tail * load, "delay_ps": 1e12 * 0.69 * tau, "toggle_ghz": 1e-9 / (4 * tau * math.atanh(2 / 3)),
            "input_ff": 1e15 * one_input,
        },
        "parts": {
            "tail_ua": bench["tail_ua"], "load_ohm": load, "low_level_ohm": low_level, "wire_ohm": wire,
            "load_ff": 1e15 * capacitance, "tau_ps": 1e12 * tau,
            **{name + "_ff": 1e15 * value for name, value in parts.items()},
            "plain_wiring_ff": 1e15 * sum(value for _, _, value in wiring_on(buffer, "Y")),
        },
    }
