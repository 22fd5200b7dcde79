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

VDD = 1.2
TEMPERATURE = 25
STEP_PS = 1
SETTLE_PS = 300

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


def device_subcircuit(text, name, new_name):
    """The subcircuit name with its wiring capacitors left out, renamed new_name."""
    lines = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            lines.append(" ".join([fields[0], new_name] + fields[2:]))
        elif inside and fields and fields[0].lower() == ".ends":
            lines.append(".ends " + new_name)
            return "\n".join(lines) + "\n"
        elif inside and not (fields and fields[0].lower().startswith("cw")):
            lines.append(line)
    raise HandCheckError(f"no complete subcircuit {name}")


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


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandCheckError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise HandCheckError(f"no {path}")
    return path


def run_deck(deck, names, files):
    """Runs deck in a folder of its own beside copies of files, and reads names from its output."""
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
        try:
            result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired as error:
            raise HandCheckError(f"ngspice ran past {error.timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise HandCheckError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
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

BENCH = """cml_buf_x1 swing, delay and toggle rate for the hand check
{header}.param freq=250meg edge=20p

Vdd vdd 0 {{vdd}}
Vdut vdd_dut 0 {{vdd}}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

Vin in 0 pulse({{vdd - vdd/4}} {{vdd}} 1n {{edge}} {{edge}} {{0.5/freq - edge}} {{1/freq}})
Vin_n in_n 0 pulse({{vdd}} {{vdd - vdd/4}} 1n {{edge}} {{edge}} {{0.5/freq - edge}} {{1/freq}})
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y y_n vrfp vrfn vdd_dut vss_dut cml_buf_x1
Xload1 y y_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 y y_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 y y_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 y y_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

.control
set num_threads=1

* levels and both edges at 250 MHz
tran 1p 5.5n 0 2p
meas tran y_high find v(y) at=2.9n
meas tran y_low find v(y) at=4.9n
meas tran y_n_high find v(y_n) at=4.9n
meas tran y_n_low find v(y_n) at=2.9n
let swing_y = y_high - y_low
let swing_y_n = y_n_high - y_n_low
let swing = swing_y lt swing_y_n ? swing_y : swing_y_n
let swing_mv = 1000 * swing

meas tran in_rise when v(a)=v(a_n) cross=1
meas tran out_rise when v(y)=v(y_n) cross=1
meas tran in_fall when v(a)=v(a_n) cross=2
meas tran out_fall when v(y)=v(y_n) cross=2
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
let delay_ps = 1e12 * (delay_rise gt delay_fall ? delay_rise : delay_fall)

meas tran tail avg i(vtail) from=1n to=5n
let tail_ua = 1e6 * tail
print swing_mv delay_ps tail_ua

* toggle rate, eight steps of bisection
setplot const
let swing_two_thirds = 2 / 3 * tran1.swing
let low_ghz = 1
let high_ghz = 10
repeat 8
  setplot const
  let trial_ghz = (low_ghz + high_ghz) / 2
  let trial_hz = 1e9 * trial_ghz
  let stop = 1n + 8 / trial_hz
  let from = 1n + 6 / trial_hz
  alterparam freq = $&trial_hz
  reset
  tran 1p $&stop 0 2p
  meas tran peak max v(y) from=$&from to=$&stop
  meas tran trough min v(y) from=$&from to=$&stop
  if (peak - trough) ge swing_two_thirds
    let const.low_ghz = trial_ghz
  else
    let const.high_ghz = trial_ghz
  end
end
setplot const
let toggle_ghz = low_ghz
print toggle_ghz
.endc

.end
"""

LOAD = """cml_buf_x1 load resistance at half the swing
{header}
Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias
Vdrain drain 0 {{vdd - {half_swing}}}
{loads}

.control
set num_threads=1
op
let load_ua = 1e6 * i(vdrain)
let vrfp_v = v(vrfp)
print load_ua vrfp_v
.endc

.end
"""

# The charge is integrated through the settling after the step, so that the Miller charge drawn while the
# fanout's own outputs swing is counted with the rest.
CAPACITANCE = """cml_buf_x1 input and drain capacitance from the charge over one swing
{header}.include cml_buf_x1_devices.spice
.param swing={swing} start={start_ps}p step={step_ps}p

Vdd vdd 0 {{vdd}}

* fanout input, A and A_N stepped in opposition
Xbias_in vrfp_in vrfn_in vdd 0 cml_bias
Vin in 0 pwl(0 {{vdd - swing}} {{start}} {{vdd - swing}} {{start + step}} {{vdd}})
Vin_n in_n 0 pwl(0 {{vdd}} {{start}} {{vdd}} {{start + step}} {{vdd - swing}})
Xfanout in in_n fanout_y fanout_y_n vrfp_in vrfn_in vdd 0 cml_buf_x1

* own drain without its wiring, inputs at the crossing
Xbias_drain vrfp_drain vrfn_drain vdd 0 cml_bias
Vbalance balance 0 {{vdd - swing/2}}
Vy y 0 pwl(0 {{vdd - swing}} {{start}} {{vdd - swing}} {{start + step}} {{vdd}})
Xdrain balance balance y y_n vrfp_drain vrfn_drain vdd 0 cml_buf_x1_devices

.control
set num_threads=1
tran 0.05p {stop_ps}p 0 0.2p
meas tran in_charge integ i(vin) from={start_ps}p to={stop_ps}p
meas tran in_before find i(vin) at={before_ps}p
meas tran in_after find i(vin) at={stop_ps}p
meas tran drain_charge integ i(vy) from={start_ps}p to={stop_ps}p
meas tran drain_before find i(vy) at={before_ps}p
meas tran drain_after find i(vy) at={stop_ps}p
.endc

.end
"""


def step_capacitance(figures, prefix, swing):
    """Charge into a pin over a step of swing, less the charge its DC current carried, over swing.

    ngspice gives a source's current as flowing into the source at its positive node, so the charge
    into the pin is the negative integral. The DC current is taken as linear in time across the step.
    """
    step = STEP_PS * 1e-12
    settle = SETTLE_PS * 1e-12
    before = -figures[prefix + "_before"]
    after = -figures[prefix + "_after"]
    charge = -figures[prefix + "_charge"] - (before + after) / 2 * step - after * settle
    capacitance = charge / swing
    if capacitance <= 0:
        raise HandCheckError(f"{prefix} capacitance of {capacitance} F")
    return capacitance


def cell_files():
    files = {}
    for cell in ("cml_bias", "cml_buf_x1"):
        files[cell + ".spice"] = read_netlist(os.path.join(EXTRACTED, cell + ".spice"))
    return files


def measure_bench(files):
    return run_deck(BENCH.format(header=HEADER), ["swing_mv", "delay_ps", "tail_ua", "toggle_ghz"], files)


def measure_load(files, buffer, swing):
    pieces = {"drain": net_pieces(buffer, "Y"), "vrfp": net_pieces(buffer, "VRFP")}
    lines = []
    for device in load_devices(buffer):
        nodes = [next((name for name, held in pieces.items() if node in held), "vdd") for node in device["nodes"].values()]
        lines.append(" ".join([device["name"]] + nodes + [device["model"]] + device["parameters"]))
    deck = LOAD.format(header=HEADER, half_swing=swing / 2, loads="\n".join(lines))
    figures = run_deck(deck, ["load_ua", "vrfp_v"], files)
    if figures["load_ua"] <= 0:
        raise HandCheckError(f"load current of {figures['load_ua']} uA")
    return (swing / 2) / (figures["load_ua"] * 1e-6), figures["vrfp_v"]


def measure_capacitance(files, swing):
    files = dict(files)
    files["cml_buf_x1_devices.spice"] = device_subcircuit(files["cml_buf_x1.spice"], "cml_buf_x1", "cml_buf_x1_devices")
    start_ps = 100
    deck = CAPACITANCE.format(header=HEADER, swing=swing, step_ps=STEP_PS, start_ps=start_ps, before_ps=start_ps - 10, stop_ps=start_ps + STEP_PS + SETTLE_PS)
    names = [prefix + part for prefix in ("in", "drain") for part in ("_charge", "_before", "_after")]
    figures = run_deck(deck, names, files)
    return step_capacitance(figures, "in", swing), step_capacitance(figures, "drain", swing)


def hand_check():
    """Measured figures of cml_buf_x1 at typ beside the figures of the hand calculation."""
    files = cell_files()
    buffer = parse_subcircuit(files["cml_buf_x1.spice"], "cml_buf_x1", "cml_buf_x1.spice")
    wiring = sum(value for _, _, value in wiring_on(buffer, "Y"))
    bench = measure_bench(files)
    swing = bench["swing_mv"] * 1e-3
    tail = bench["tail_ua"] * 1e-6
    load, vrfp = measure_load(files, buffer, swing)
    fanout, drain = measure_capacitance(files, swing)
    capacitance = wiring + 4 * fanout + drain
    tau = load * capacitance
    return {
        "measured": {"swing_mv": bench["swing_mv"], "delay_ps": bench["delay_ps"], "toggle_ghz": bench["toggle_ghz"]},
        "hand": {"swing_mv": 1e3 * tail * load, "delay_ps": 1e12 * 0.69 * tau, "toggle_ghz": 1e-9 / (4 * tau * math.atanh(2 / 3))},
        "parts": {"tail_ua": bench["tail_ua"], "load_ohm": load, "vrfp_v": vrfp, "wiring_ff": 1e15 * wiring, "fanout_ff": 1e15 * fanout, "drain_ff": 1e15 * drain, "load_ff": 1e15 * capacitance, "tau_ps": 1e12 * tau},
    }
