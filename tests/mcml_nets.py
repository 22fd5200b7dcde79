import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINAL = "build/flow/results/ihp-sg13g2/c2c_block/base/6_final.v"

# cells whose inputs carry MCML levels, and those input pins
MCML_INPUTS = {"cml2cmos": ("A", "A_N")}

NAME = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)"


class NetlistError(Exception):
    pass


def clean(name):
    return name[1:] if name.startswith("\\") else name


def parse(text):
    """Input ports, and every (instance, cell, pin, net) of the first module."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.search(r"\bmodule\s+(" + NAME + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if match is None:
        raise NetlistError("no complete module")
    body = match.group(3)
    inputs = set()
    connections = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            names = re.findall(NAME, statement[len(words[0]):].replace(",", " "))
            if words[0] == "input":
                inputs.update(clean(n) for n in names if not re.fullmatch(r"\[\d+:\d+\]", n))
            continue
        if words[0] == "assign":
            sides = re.fullmatch(r"assign\s+(" + NAME + r")\s*=\s*(" + NAME + r")", statement)
            if sides is None:
                raise NetlistError(f"unread assign: {statement!r}")
            connections.append(("assign", "assign", "left", clean(sides.group(1))))
            connections.append(("assign", "assign", "right", clean(sides.group(2))))
            continue
        instance = re.fullmatch(r"(" + NAME + r")\s+(" + NAME + r")\s*\((.*)\)", statement, re.S)
        if instance is None:
            raise NetlistError(f"unread statement: {statement[:80]!r}")
        cell, name, pins = instance.group(1), clean(instance.group(2)), instance.group(3)
        pin_pattern = r"\.(\w+)\s*\(\s*(" + NAME + r")?\s*\)"
        if re.sub(pin_pattern, "", pins).replace(",", "").strip():
            raise NetlistError(f"unread connections of {name}: {pins[:80]!r}")
        for pin, net in re.findall(pin_pattern, pins):
            if net:
                connections.append((name, cell, pin, clean(net)))
    return inputs, connections


def faults(text):
    """Every MCML input net that is not a port joined to MCML input pins alone."""
    inputs, connections = parse(text)
    mcml = [(inst, cell, pin, net) for inst, cell, pin, net in connections if pin in MCML_INPUTS.get(cell, ())]
    if not mcml:
        raise NetlistError("no MCML input pin in the netlist")
    found = []
    for inst, cell, pin, net in mcml:
        if net not in inputs:
            found.append(f"{inst}/{pin}: net {net} is not an input port")
        others = [c for c in connections if c[3] == net and c[2] not in MCML_INPUTS.get(c[1], ())]
        found.extend(f"{inst}/{pin}: net {net} also reaches {o[0]}/{o[2]} ({o[1]})" for o in others)
    return found


def read(path):
    full = os.path.join(ROOT, path)
    if not os.path.exists(full):
        raise NetlistError(f"{path} is missing")
    with open(full) as handle:
        return handle.read()
