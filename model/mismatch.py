"""Threshold mismatch of the kit's devices, and the devices of the cells that it applies to.

The kit draws each device's threshold shift from its delvto expression, in which
the mismatch term is a unit Gaussian times a constant over sqrt(l w mult), and for
nfet_01v8 times a geometry factor as well. The expression is read from the kit's own
files and evaluated with the Gaussian at one and every corner term at zero, which
gives the standard deviation of one device.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import SimulationError

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)")


@dataclass
class Device:
    path: tuple          # instance names from the top instance down, lower case
    model: str
    nets: tuple          # drain, gate, source, body, as nets of the top cell
    w: float
    l: float

    @property
    def vector(self):
        """ngspice's name of the device inside the kit's subcircuit."""
        return "m." + ".".join(self.path) + ".m" + self.model


def kit_file(header_text, name):
    for line in header_text.splitlines():
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).name == name:
            return Path(match.group(1))
    raise SimulationError(f"header includes no {name}")


def joined_lines(text):
    """SPICE lines with their continuations joined, comments dropped."""
    out = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:]
        else:
            out.append(stripped)
    return out


def subcircuit_text(lines, name):
    """Body of one .subckt, as joined lines."""
    for n, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            body = []
            for inner in lines[n + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return fields, body
                body.append(inner)
    raise SimulationError(f"no subcircuit {name}")


def sigma_vt(header_text, model, w, l):
    """Standard deviation of one device's threshold, V, from the kit's delvto expression."""
    global_text = kit_file(header_text, "models_global.spice").read_text()
    fet_lines = joined_lines(kit_file(header_text, "models_fet.spice").read_text())
    constant = re.search(rf"\bsw_mm_vth0_{model}\s*=\s*({_number()})", global_text)
    if not constant:
        raise SimulationError(f"kit gives no mismatch constant for {model}")
    fields, body = subcircuit_text(fet_lines, model)
    expressions = {}
    for line in [" ".join(fields[2:])] + body:
        for name, value in PARAM.findall(line.replace(".param", " ")):
            expressions[name.lower()] = value.strip("{}")
    if "delvto" not in expressions:
        raise SimulationError(f"kit's {model} has no delvto expression")
    values = {"l": l, "w": w, "mult": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": 1.0,
              f"sw_mm_vth0_{model}": float(constant.group(1))}
    return abs(_evaluate(expressions["delvto"], expressions, values))


def _number():
    return r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _evaluate(expression, expressions, values, depth=0):
    if depth > 4:
        raise SimulationError("kit expression nests too deep")
    text = re.sub(r"agauss\s*\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", "1", expression, flags=re.IGNORECASE)

    def value(match):
        name = match.group(0).lower()
        if name in values:
            return repr(values[name])
        if name == "sqrt":
            return name
        if name in expressions and name != "delvto":
            return repr(_evaluate(expressions[name], expressions, values, depth + 1))
        if name.startswith("sw_"):
            # corner and process terms, zero for a mismatch draw alone
            return "0.0"
        raise SimulationError(f"unknown name {name} in the kit's expression")

    text = re.sub(r"[A-Za-z_]\w*", value, text)
    if not re.fullmatch(r"[\d\s.eE+\-*/()sqrt]+", text):
        raise SimulationError(f"kit expression '{expression}' is not plain arithmetic")
    return float(eval(text, {"__builtins__": {}}, {"sqrt": math.sqrt}))


def devices(netlist_text, cell, top):
    """Every kit device under cell, with its nets named as cell's ports and nets."""
    lines = joined_lines(netlist_text)
    found = []
    _walk(lines, cell, (top,), None, found)
    if not found:
        raise SimulationError(f"no kit devices found in {cell}")
    return found


def _walk(lines, cell, path, mapping, found):
    fields, body = subcircuit_text(lines, cell)
    ports = [p.lower() for p in fields[2:] if "=" not in p]
    mapping = mapping or {p: p for p in ports}

    def net(name):
        name = name.lower()
        return mapping[name] if name in mapping else ".".join(path[1:] + (name,))

    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(PARAM.findall(" ".join(t for t in tokens[1:] if "=" in t)))
        model = positional[-1].lower()
        nodes = positional[:-1]
        if model in MODELS:
            if len(nodes) != 4:
                raise SimulationError(f"{cell}: device line '{line}' has {len(nodes)} nodes")
            try:
                w, l = float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                raise SimulationError(f"{cell}: device line '{line}' has no plain w and l")
            found.append(Device(path + (tokens[0].lower(),), model, tuple(net(n) for n in nodes), w, l))
        elif not model.startswith("sky130_fd_pr__"):
            child_fields, _ = subcircuit_text(lines, model)
            child_ports = [p.lower() for p in child_fields[2:] if "=" not in p]
            if len(child_ports) != len(nodes):
                raise SimulationError(f"{cell}: instance '{line}' does not match {model}'s ports")
            _walk(lines, model, path + (tokens[0].lower(),),
                  {p: net(n) for p, n in zip(child_ports, nodes)}, found)


def pick(found, model, gates, channel=None, w=None, l=None):
    """Devices of one model whose gate is one of gates and whose drain or source is in channel."""
    out = []
    for device in found:
        drain, gate, source, _ = device.nets
        if not device.model.endswith(model) or gate not in gates:
            continue
        if channel is not None and not ({drain, source} & set(channel)):
            continue
        if w is not None and not math.isclose(device.w, w, rel_tol=1e-6):
            continue
        if l is not None and not math.isclose(device.l, l, rel_tol=1e-6):
            continue
        out.append(device)
    return out
