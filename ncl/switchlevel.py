"""Switch-level Verilog of an extracted cell for Icarus: each MOSFET becomes a switch, parasitics are dropped."""

import re
from dataclasses import dataclass
from pathlib import Path

SWITCHES = {"sg13_lv_nmos": "tranif1", "sg13_lv_pmos": "tranif0"}
SUPPLIES = {"vdd": "supply1", "vss": "supply0"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+$")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
GATE_DELAY = 1
CHANGE_TIME = "last_change"


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    device: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass
class Model:
    cell: str
    ports: list
    switches: list
    nets: list

    @property
    def signals(self):
        return [port for port in self.ports if port.lower() not in SUPPLIES]


def logical_lines(path):
    """(place, text) with continuation lines joined; comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with no line to continue")
            first, _, joined = lines[-1]
            lines[-1] = (first, number, joined + " " + text[1:].strip())
            continue
        lines.append((number, number, text))
    return [(f"{path}:{first}" if first == last else f"{path}:{first}-{last}", text) for first, last, text in lines]


class Nets:
    """Names folded to lower case as SPICE does; a resistor is a piece of wire, so its two nodes become one net."""

    def __init__(self, ports):
        self.ports = {port.lower() for port in ports}
        self.spelling = {}
        self.parent = {}
        for port in ports:
            self.add(port)

    def add(self, name):
        key = name.lower()
        self.spelling.setdefault(key, name)
        self.parent.setdefault(key, key)
        return key

    def root(self, key):
        while self.parent[key] != key:
            key = self.parent[key]
        return key

    def merge(self, first, second, where):
        first, second = self.root(self.add(first)), self.root(self.add(second))
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise NetlistError(f"{where}: resistor joins ports {self.spelling[first]} and {self.spelling[second]}")
        if second in self.ports:
            first, second = second, first
        self.parent[second] = first

    def name(self, raw):
        return self.spelling[self.root(raw.lower())]


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no extracted netlist {path}")
    ports, body, closed = None, [], False
    for where, text in logical_lines(path):
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2 or tokens[1].lower() != cell.lower():
                raise NetlistError(f"{where}: subckt {tokens[1] if len(tokens) > 1 else '(no name)'} is not {cell}")
            if ports is not None:
                raise NetlistError(f"{where}: second subckt {cell}")
            ports = tokens[2:]
            if not ports:
                raise NetlistError(f"{where}: subckt {cell} has no ports")
            if any("=" in port or port.lower() == "params:" for port in ports):
                raise NetlistError(f"{where}: subckt parameters are not supported")
            if len({port.lower() for port in ports}) != len(ports):
                raise NetlistError(f"{where}: a port of {cell} is listed twice")
            continue
        if head == ".ends":
            if ports is None or closed or [token.lower() for token in tokens[1:]] not in ([], [cell.lower()]):
                raise NetlistError(f"{where}: unexpected {text}")
            closed = True
            continue
        if head == ".end" and len(tokens) == 1:
            continue
        if ports is None or closed:
            raise NetlistError(f"{where}: line outside subckt {cell}: {text}")
        body.append((where, tokens))
    if ports is None:
        raise NetlistError(f"{path}: no subckt {cell}")
    if not closed:
        raise NetlistError(f"{path}: subckt {cell} has no .ends")
    missing = [supply.upper() for supply in SUPPLIES if supply not in {port.lower() for port in ports}]
    if missing:
        raise NetlistError(f"{path}: subckt {cell} has no port {', '.join(missing)}")

    nets = Nets(ports)
    devices = []
    for where, tokens in body:
        letter = tokens[0][0].upper()
        if letter == "X":
            if len(tokens) < 6 or any("=" in token for token in tokens[1:6]):
                raise NetlistError(f"{where}: cannot parse device {tokens[0]}: expected drain, gate, source, bulk, model")
            if tokens[5].lower() not in SWITCHES:
                raise NetlistError(f"{where}: unknown device model {tokens[5]} in {tokens[0]}")
            garbled = [token for token in tokens[6:] if not PARAMETER.match(token)]
            if garbled:
                raise NetlistError(f"{where}: cannot parse {garbled[0]} in device {tokens[0]}")
            for token in tokens[1:4]:
                nets.add(token)
            devices.append((tokens[0], SWITCHES[tokens[5].lower()], *tokens[1:4]))
        elif letter in "CR":
            if len(tokens) != 4 or not NUMBER.match(tokens[3]):
                raise NetlistError(f"{where}: cannot parse {' '.join(tokens)}")
            if letter == "R":
                nets.merge(tokens[1], tokens[2], where)
        else:
            raise NetlistError(f"{where}: unknown element {tokens[0]}")
    if not devices:
        raise NetlistError(f"{path}: subckt {cell} has no transistors")

    switches = [Switch(device, kind, nets.name(drain), nets.name(gate), nets.name(source))
                for device, kind, drain, gate, source in devices]

    # a switch passes a full level either way, so an NMOS that pulls a PMOS node low (or the
    # reverse) would pass here and fail in silicon; only a stage output may join both kinds
    kinds = {}
    for switch in switches:
        for net in (switch.drain, switch.source):
            kinds.setdefault(net, set()).add(switch.kind)
    outputs = {switch.gate for switch in switches} | set(ports)
    for net, found in sorted(kinds.items()):
        if len(found) > 1 and net not in outputs:
            raise NetlistError(f"{path}: net {net} joins NMOS and PMOS channels but drives no gate and is no port")
    used = {net for switch in switches for net in (switch.drain, switch.gate, switch.source)}
    internal = sorted(used - set(ports), key=str.lower)
    return Model(cell, ports, switches, internal)


def identifier(name):
    return name if IDENTIFIER.match(name) else f"\\{name} "


def escaped(name):
    return f"\\{name} "


def gate_copy(name):
    return f"\\{name}.gate "


def verilog(model, source):
    """Module text; every switch sees its gate one unit late, so no loop in the model has zero delay."""
    if not IDENTIFIER.match(model.cell):
        raise NetlistError(f"{source}: cell name {model.cell} is not a Verilog identifier")
    keys = {net.lower() for net in model.ports + model.nets}
    clashes = [net for net in model.ports + model.nets if f"{net}.gate".lower() in keys]
    if clashes:
        raise NetlistError(f"{source}: net {clashes[0]}.gate clashes with the delayed gate of {clashes[0]}")
    if CHANGE_TIME in keys:
        raise NetlistError(f"{source}: net {CHANGE_TIME} clashes with the model's own variable")

    supplies = {port.lower(): port for port in model.ports if port.lower() in SUPPLIES}
    name = {port: identifier(port) for port in model.ports}
    name.update({net: escaped(net) for net in model.nets})
    signals = [name[port] for port in model.signals]
    gates = sorted({switch.gate for switch in model.switches}, key=str.lower)

    lines = [
        f"// switch-level model of {model.cell}, generated by ncl.switchlevel from {source}",
        f"module {model.cell} ({', '.join(signals)});",
        f"  inout {', '.join(signals)};",
    ]
    for key, spelling in supplies.items():
        lines.append(f"  {SUPPLIES[key]} {name[spelling]};")
    if model.nets:
        lines.append(f"  wire {', '.join(name[net] for net in model.nets)};")
    lines.append(f"  wire {', '.join(gate_copy(gate) for gate in gates)};")
    lines.append(f"  time {CHANGE_TIME} = 0;")
    lines.append("")
    for gate in gates:
        lines.append(f"  assign #{GATE_DELAY} {gate_copy(gate)} = {name[gate]};")
    lines.append("")
    for switch in model.switches:
        lines.append(f"  {switch.kind} ({name[switch.drain]}, {name[switch.source]}, {gate_copy(switch.gate)});  // {switch.device}")
    lines.append("")
    watched = signals + [name[net] for net in model.nets]
    lines.append(f"  always @({' or '.join(watched)}) {CHANGE_TIME} = $time;")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
