"""Leakage of the SMTNCL gate ncl_th23s_1 against the static ncl_th23_1: devices, extracted cells and the output header."""

import argparse
import dataclasses
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import entries, networks, prelayout, schematic, spice
from .template import TemplateError, kit_root

ROOT = Path(__file__).resolve().parent.parent
DEVICE_DECK = ROOT / "benches" / "leakage_devices.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ROOT / "cells.toml"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEEP_CELL = "ncl_th23s_1"
STATIC_CELL = "ncl_th23_1"

DEVICES = {
    "n130": ("n", "L = 0.13 um"),
    "n260": ("n", "L = 0.26 um"),
    "n500": ("n", "L = 0.50 um"),
    "n2x130": ("n", "2 x L = 0.13 um in series"),
    "p130": ("p", "L = 0.13 um"),
    "p260": ("p", "L = 0.26 um"),
    "p500": ("p", "L = 0.50 um"),
    "p2x130": ("p", "2 x L = 0.13 um in series"),
}
PARTS = ("off", "source", "junction", "gate", "on")

# the bench's channel (off minus junction) against the source current of the off bench
ADD_UP_TOLERANCE = 0.05
# hand sums and bench figures against the cells, and pre-layout against extracted delays
HAND_TOLERANCE = 0.35
LEVEL_MARGIN = 0.1

# the awake X rise of the header budget: B rises with A high and C low, at a point of the characterised grid
EDGE = "B rise to X rise, A = 1, C = 0, SLEEP = 0"
SLEW_NS = 0.0966
LOAD_PF = 0.0234
EDGE_START_NS = 0.5
STOP_NS = 3.0
HEADER_WIDTHS = (None, networks.WIDTHS[("p", "header")], 2 * networks.WIDTHS[("p", "header")])

MODELS = schematic.MODELS
WIDTH = re.compile(r"\bw=([\d.]+)u\b", re.I)


class LeakageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    label: str
    measured: float
    second: float
    unit: str
    tolerance: float = HAND_TOLERANCE

    @property
    def deviation(self):
        return (self.second - self.measured) / self.measured

    @property
    def passed(self):
        if self.measured <= 0 or self.second <= 0:
            return False
        return max(self.measured, self.second) / min(self.measured, self.second) <= 1 + self.tolerance

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict}  {self.label}: {self.measured:.4g} {self.unit} measured, {self.second:.4g} {self.unit} second figure, "
                f"{100 * self.deviation:+.1f} % (limit a ratio of {1 + self.tolerance:g})")


# models and corners

def models(corner):
    """The kit's model library, checked for the corner's section."""
    library = kit_root() / "libs.tech" / "ngspice" / "models" / spice.MODEL_FILE
    if not library.is_file():
        raise LeakageError(f"model file {library} is missing")
    section = f"mos_{corner.process}"
    names = {line.split()[1].lower() for line in library.read_text().splitlines()
             if len(line.split()) >= 2 and line.split()[0].lower() == ".lib"}
    if section not in names:
        raise LeakageError(f"{library} has no section {section} for corner {corner.name}")
    return library


def corner_of(name):
    try:
        return spice.corner(name)
    except spice.SpiceError as error:
        raise LeakageError(str(error)) from None


def prepare(deck, corner):
    """The committed deck with the kit's model library, temperature and supply of the corner."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise LeakageError(f"cannot read {deck}: {error.strerror}") from None
    library = models(corner)
    lines, seen = [], {".lib": 0, ".temp": 0, "supply": 0}
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3 or words[1] != spice.MODEL_FILE or not words[2].startswith("mos_"):
                raise LeakageError(f"{deck}: expected '.lib {spice.MODEL_FILE} mos_<process>', found '{line}'")
            line = f".lib {library} mos_{corner.process}"
            seen[".lib"] += 1
        elif keyword == ".temp":
            line = f".temp {corner.temp:g}"
            seen[".temp"] += 1
        elif keyword == ".param" and re.match(r"\.param\s+supply\s*=", line, re.I):
            line = f".param supply={corner.vdd:g}"
            seen["supply"] += 1
        lines.append(line)
    wrong = [f"{name} {count} times" for name, count in seen.items() if count != 1]
    if wrong:
        raise LeakageError(f"{deck}: needs exactly one .lib, .temp and .param supply line, found {', '.join(wrong)}")
    return "\n".join(lines) + "\n"


# device bench

def device_figures(text):
    """Every device's parts from the bench's output, each a positive current."""
    names = [f"{device}_{part}" for device in DEVICES for part in PARTS]
    found = spice.figures(text, names)
    table = {}
    for device in DEVICES:
        row = {part: found[f"{device}_{part}"] for part in PARTS}
        for part, value in row.items():
            if value <= 0:
                raise LeakageError(f"device bench: {device}_{part} is {value:.3g} A, not a positive current")
        row["channel"] = row["off"] - row["junction"]
        if row["channel"] <= 0:
            raise LeakageError(f"device bench: {device} junction part {row['junction']:.3g} A is not below its off current {row['off']:.3g} A")
        table[device] = row
    return table


def measure_devices(corner, work, deck=DEVICE_DECK):
    name = f"devices_{corner.name}"
    return device_figures(run(prepare(deck, corner), Path(work) / name, "devices"))


def device_checks(table, corner):
    return [Comparison(f"{corner.name} {device} channel (off - junction) against the source current", row["channel"] * 1e12,
                       row["source"] * 1e12, "pA", ADD_UP_TOLERANCE) for device, row in table.items()]


# netlists

def subckt(text, cell):
    """(index of the .subckt line, its ports, [(line index, words)] of the MOS devices)."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise LeakageError(f"netlist has {len(starts)} .subckt {cell}")
    start = starts[0]
    devices = []
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if not words:
            continue
        if words[0].lower() == ".ends":
            return start, lines[start].split()[2:], devices
        if len(words) >= 6 and words[5].lower() in MODELS.values():
            devices.append((index, words))
    raise LeakageError(f"netlist: .subckt {cell} has no .ends")


def polarity_of(words):
    return "n" if words[5].lower() == MODELS["n"] else "p"


def find_device(devices, polarity, gate, ends):
    """The one device of this polarity, gate and channel ends (a set of nets, or of one net and None for any other)."""
    wanted = {end.lower() for end in ends if end is not None}
    found = []
    for index, words in devices:
        channel = {words[1].lower(), words[3].lower()}
        if polarity_of(words) != polarity or words[2].lower() != gate.lower():
            continue
        if (None in ends and wanted <= channel) or (None not in ends and channel == wanted):
            found.append((index, words))
    if len(found) != 1:
        shown = " and ".join(end if end is not None else "any net" for end in ends)
        raise LeakageError(f"{len(found)} {polarity}-devices with gate {gate} between {shown}, expected exactly one")
    return found[0]


def output_pull_up(text, cell, output="X", rail="VDD"):
    """The output inverter's pmos and the device of the output pull-up at the rail (the same one without a header)."""
    _, _, devices = subckt(text, cell)
    inverter = find_device(devices, "p", "N", (output, None))
    channel = [inverter[1][1], inverter[1][3]]
    inner = channel[1] if channel[0].lower() == output.lower() else channel[0]
    if inner.lower() == rail.lower():
        return inverter, inverter
    header = find_device(devices, "p", "SLEEP", (inner, rail))
    return inverter, header


def split_output_stage(text, cell, output="X", rail="VDD", port="VDD_OUT"):
    """A copy of the netlist with the output pull-up on its own supply port: the rail device's rail ends and
    the body of every output pull-up device."""
    start, _, _ = subckt(text, cell)
    inverter, at_rail = output_pull_up(text, cell, output, rail)
    lines = text.splitlines()
    for index, words in {inverter[0]: inverter[1], at_rail[0]: at_rail[1]}.items():
        edited = list(words)
        if index == at_rail[0]:
            for position in (1, 3):
                if edited[position].lower() == rail.lower():
                    edited[position] = port
        edited[4] = port
        lines[index] = " ".join(edited)
    lines[start] = f"{lines[start]} {port}"
    return "\n".join(lines) + "\n"


def edit_header(text, cell, width=None, output="X", rail="VDD"):
    """A copy of the netlist with the output header removed (width None) or drawn at another width."""
    inverter, header = output_pull_up(text, cell, output, rail)
    if header is inverter:
        raise LeakageError(f"{cell} has no output header")
    lines = text.splitlines()
    if width is None:
        # the header's inner node joins the rail everywhere, parasitic capacitors included, so that nothing floats
        inner = header[1][1] if header[1][3].lower() == rail.lower() else header[1][3]
        start, _, _ = subckt(text, cell)
        for index in range(start + 1, len(lines)):
            words = lines[index].split()
            if words and words[0].lower() == ".ends":
                break
            lines[index] = " ".join(rail if word.lower() == inner.lower() else word for word in words)
        del lines[header[0]]
        return "\n".join(lines) + "\n"
    drawn = float(WIDTH.search(lines[header[0]])[1])
    ratio = width / drawn

    # junction areas scale with the width at the same diffusion length, perimeters gain twice the added width
    def scaled(word):
        key, _, value = word.partition("=")
        key = key.lower()
        if key in ("ad", "as"):
            return f"{key}={spice_value(value) * ratio:.6g}"
        if key in ("pd", "ps"):
            return f"{key}={spice_value(value) + 2 * (width - drawn) * 1e-6:.6g}"
        if key == "w":
            return f"w={width:g}u"
        return word

    lines[header[0]] = " ".join(scaled(word) for word in lines[header[0]].split())
    return "\n".join(lines) + "\n"


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.I)
    if not match:
        raise LeakageError(f"cannot read the value {text}")
    return float(match[1]) * SCALES.get(match[2].lower(), 1.0)


def device_widths(text, cell):
    _, _, devices = subckt(text, cell)
    found = []
    for _, words in devices:
        match = WIDTH.search(" ".join(words))
        if not match:
            raise LeakageError(f"{cell}: device {words[0]} has no width")
        found.append((polarity_of(words), round(float(match[1]), 3)))
    return sorted(found)


# circuits from the networks code

def circuit_of(entry, header=None, header_width=None):
    """The pre-layout circuit of the generator's networks, in its first device order."""
    built = networks.smtncl_networks(entry, header=header) if entry.variant == "smtncl" else networks.build(entry)
    circuit = prelayout.circuit(entry, built)
    if header_width is not None:
        circuit.devices = [dataclasses.replace(device, width=header_width) if device.role == "header" else device
                           for device in circuit.devices]
    return circuit


def same_devices(circuit, text, cell):
    """The extracted cell must hold the networks' devices, so that the hand sum of the networks applies to it."""
    ours = sorted((device.polarity, round(device.width, 3)) for device in circuit.devices)
    theirs = device_widths(text, cell)
    if ours != theirs:
        raise LeakageError(f"{cell}: the extracted devices {theirs} differ from the networks' {ours}")


# hand sums

@dataclass(frozen=True)
class Term:
    polarity: str
    roles: tuple
    device: str      # bench device, None when in series with an off stack of another term
    part: str
    series: int      # devices in series per path, so the width is the roles' width sum over this
    reason: str
    node: str = ""   # junction terms: only devices with a channel end at this node


@dataclass(frozen=True)
class State:
    cell: str
    name: str
    inputs: dict
    output: int
    node_n: int
    terms: tuple


OUTPUT_ROLES = {("p", "inverter"), ("p", "header")}

SLEEP_JUNCTION = Term("n", ("set",), "n130", "junction", 1, "set drains at N, reverse biased by VDD", "N")
ASLEEP_TERMS = (
    Term("p", ("sleep_inverter",), "p2x130", "off", 2, "SLEEP high, two in series from VDD to SLEEP_B low"),
    Term("n", ("sleep_inverter",), "n130", "gate", 1, "on, gate current from SLEEP"),
    Term("n", ("gating",), "n2x130", "channel", 2, "SLEEP_B low, the stack at the foot of the set network"),
    Term("n", ("set",), None, "off", 1, "inputs low, in series with the gating stack"),
    SLEEP_JUNCTION,
    Term("p", ("hold0",), "p130", "gate", 1, "on with every node at VDD, gate current into the inputs"),
    Term("p", ("keeper",), "p130", "gate", 1, "on with both ends at VDD, gate current into SLEEP_B"),
    Term("p", ("inverter", "header"), "p2x130", "off", 2, "N and SLEEP high, the header and the output pmos in series"),
    Term("n", ("inverter",), "n130", "gate", 1, "on with X low, gate current from N"),
    Term("n", ("sleep_pull_down",), "n130", "gate", 1, "on with X low, gate current from SLEEP"),
)
ASLEEP_TERMS_BARE = tuple(term for term in ASLEEP_TERMS if term.roles != ("inverter", "header")) + (
    Term("p", ("inverter",), "p130", "off", 1, "N high, the output pmos alone from VDD to X"),
)
AWAKE_TERMS = (
    Term("n", ("sleep_inverter",), "n130", "off", 1, "SLEEP low, SLEEP_B at VDD across it"),
    Term("p", ("sleep_inverter",), "p130", "gate", 1, "on with both ends at VDD, gate current into SLEEP"),
    Term("n", ("gating",), "n130", "gate", 1, "on, gate current from SLEEP_B"),
    Term("n", ("set",), "n2x130", "channel", 2, "inputs low, two levels off between N and the gating stack"),
    SLEEP_JUNCTION,
    Term("p", ("hold0",), "p130", "gate", 1, "on with every node at VDD, gate current into the inputs"),
    Term("p", ("keeper",), None, "off", 1, "off with both ends at VDD"),
    Term("p", ("inverter",), "p130", "off", 1, "N high, the output pmos off from its header to X"),
    Term("p", ("header",), "p130", "gate", 1, "on with both ends at VDD, gate current into SLEEP"),
    Term("n", ("inverter",), "n130", "gate", 1, "on with X low, gate current from N"),
    Term("n", ("sleep_pull_down",), None, "off", 1, "off with both ends at VSS"),
)
STATIC_TERMS = (
    Term("n", ("set",), "n2x130", "channel", 2, "inputs low, two levels off between N and VSS"),
    Term("n", ("feedback",), "n2x130", "channel", 1, "X low, over the three hold1 devices off"),
    Term("n", ("hold1",), None, "off", 1, "in series with the feedback device"),
    Term("n", ("set", "feedback"), "n130", "junction", 1, "drains at N, reverse biased by VDD", "N"),
    Term("p", ("reset",), "p130", "gate", 1, "on with every node at VDD, gate current into the inputs"),
    Term("p", ("hold0", "feedback"), "p130", "gate", 1, "on with every node at VDD, gate current into the inputs and X"),
    Term("p", ("inverter",), "p130", "off", 1, "N high, the output pmos from VDD to X"),
    Term("n", ("inverter",), "n130", "gate", 1, "on with X low, gate current from N"),
)

NULL = {"A": 0, "B": 0, "C": 0}
ASLEEP = State(SLEEP_CELL, "asleep", {**NULL, "SLEEP": 1}, 0, 1, ASLEEP_TERMS)
AWAKE = State(SLEEP_CELL, "awake", {**NULL, "SLEEP": 0}, 0, 1, AWAKE_TERMS)
STATIC_NULL = State(STATIC_CELL, "NULL", dict(NULL), 0, 1, STATIC_TERMS)
STATES = (ASLEEP, AWAKE, STATIC_NULL)


def terms_for(state, circuit):
    if any(device.role == "header" for device in circuit.devices):
        return state.terms
    if state is ASLEEP:
        return ASLEEP_TERMS_BARE
    return tuple(term for term in state.terms if term.roles != ("header",))


def node_width(text, cell, polarity, node):
    """Width sum of the devices of a netlist with a channel end at node; the drawn device order decides which they are."""
    _, _, devices = subckt(text, cell)
    chosen = [" ".join(words) for _, words in devices
              if polarity_of(words) == polarity and node.lower() in (words[1].lower(), words[3].lower())]
    if not chosen:
        raise LeakageError(f"{cell}: no {polarity}-device with a channel end at {node}")
    return sum(float(WIDTH.search(line)[1]) for line in chosen)


def hand_terms(terms, circuit, table, netlist=None):
    """(term, width in um, amperes) of every term; every device must fall in exactly one term besides the junction terms.
    The widths at a node come from netlist (text, cell) when given."""
    covered = {}
    for term in terms:
        if term.part == "junction":
            continue
        for role in term.roles:
            key = (term.polarity, role)
            covered[key] = covered.get(key, 0) + 1
    present = {(device.polarity, device.role) for device in circuit.devices}
    missing = sorted(present - set(covered))
    twice = sorted(key for key, count in covered.items() if count > 1)
    unknown = sorted(set(covered) - present)
    if missing or twice or unknown:
        raise LeakageError(f"{circuit.name}: hand sum terms do not match the devices: missing {missing}, twice {twice}, absent {unknown}")
    found = []
    for term in terms:
        if term.device is None:
            found.append((term, 0.0, 0.0))
            continue
        if term.node and netlist:
            width = node_width(*netlist, term.polarity, term.node)
        else:
            chosen = [device for device in circuit.devices if device.polarity == term.polarity and device.role in term.roles
                      and (not term.node or term.node in (device.drain, device.source))]
            if not chosen:
                raise LeakageError(f"{circuit.name}: no device for the term {term.polarity} {term.roles} {term.node}")
            width = sum(device.width for device in chosen) / term.series
        found.append((term, width, table[term.device][term.part] * width))
    return found


def hand_sum(terms, circuit, table, netlist=None):
    """(total, output pull-up share) in amperes."""
    found = hand_terms(terms, circuit, table, netlist)
    total = sum(current for _, _, current in found)
    output = sum(current for term, _, current in found if all((term.polarity, role) in OUTPUT_ROLES for role in term.roles))
    return total, output


def term_label(term):
    return f"{term.polarity} {'+'.join(term.roles)}{' at ' + term.node if term.node else ''}"


# cell runs

SOLVER_TROUBLE = re.compile(r"singular matrix|stepping failed|timestep too small", re.I)


def run(deck, folder, name):
    """spice.run, and a failure when the solver needed a way round its operating point."""
    text = spice.run(deck, folder, name)
    log = (Path(folder) / f"{name}.log").read_text()
    trouble = [line.strip() for line in log.splitlines() if SOLVER_TROUBLE.search(line)]
    if trouble:
        raise LeakageError(f"ngspice did not converge directly on {Path(folder) / (name + '.sp')}: {trouble[0]}")
    return text


def check_level(what, value, expected, vdd):
    if abs(value - expected) > LEVEL_MARGIN * vdd:
        raise LeakageError(f"{what} settled at {value:.3f} V, expected {expected:g} V")


def op_deck(title, corner, netlist, cell, ports, inputs, output_level, n_level, node_n):
    lines = spice.deck_head(title, corner, netlist, cell, ports + ["VDD_OUT"])
    lines.append(f"vvdd_out vdd_out 0 {corner.vdd:g}")
    for pin, level in inputs.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level * corner.vdd:g}")
    high = [pin for pin, level in inputs.items() if level]
    through_inputs = " + ".join(f"-i(v{pin.lower()})" for pin in high) or "0"
    lines += [
        f".nodeset v(x)={output_level * corner.vdd:g} v(xdut.{node_n})={n_level * corner.vdd:g}",
        ".option abstol=1e-15 reltol=1e-5",
        ".control",
        "op",
        "let supply = -i(vvdd) - i(vvdd_out)",
        f"let inputs = {through_inputs}",
        "let output_stage = -i(vvdd_out)",
        "let x_level = v(x)",
        f"let n_level = v(xdut.{node_n})",
        "print supply inputs output_stage x_level n_level",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


OP_FIGURES = ["supply", "inputs", "output_stage", "x_level", "n_level"]


def op_figures(text, state, corner, what):
    found = spice.figures(text, OP_FIGURES)
    check_level(f"{what}: X", found["x_level"], state.output * corner.vdd, corner.vdd)
    check_level(f"{what}: N", found["n_level"], state.node_n * corner.vdd, corner.vdd)
    for name in ("supply", "output_stage"):
        if found[name] <= 0:
            raise LeakageError(f"{what}: {name} current is {found[name]:.3g} A, not a positive current")
    if found["inputs"] < 0:
        raise LeakageError(f"{what}: the high inputs return {-found['inputs']:.3g} A")
    total = found["supply"] + found["inputs"]
    return {"total": total, "supply": found["supply"], "inputs": found["inputs"], "output_stage": found["output_stage"],
            "share": found["output_stage"] / total}


def node_n_name(text, cell):
    """The internal node N as the netlist spells it."""
    _, _, devices = subckt(text, cell)
    for _, words in devices:
        if words[2].lower() == "n":
            return words[2]
    raise LeakageError(f"{cell}: no device is gated by N")


def measure_op(text, cell, state, corner, folder):
    """Supply, input and output stage currents of one state, from a copy of the netlist with the split supply."""
    _, ports, _ = subckt(text, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(split_output_stage(text, cell))
    deck = op_deck(f"{cell} {state.name} at {corner.name}", corner, netlist, cell, ports, state.inputs,
                   state.output, state.node_n, node_n_name(text, cell).lower())
    models(corner)
    return op_figures(run(deck, folder, "op"), state, corner, f"{cell} {state.name} at {corner.name}")


def delay_deck(title, corner, netlist, cell, ports, load_pf=LOAD_PF, side=None):
    side = side or {"A": 1, "C": 0, "SLEEP": 0}
    ramp = SLEW_NS / 0.6
    vdd = corner.vdd
    lines = spice.deck_head(title, corner, netlist, cell, ports)
    for pin, level in side.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:g}")
    lines += [
        f"vb b 0 pwl(0 0 {EDGE_START_NS:g}n 0 {EDGE_START_NS + ramp:.6g}n {vdd:g})",
        f"cload x 0 {load_pf * 1e-12:.6g}",
        ".option method=gear reltol=1e-4",
        f".tran 1p {STOP_NS:g}n",
        f".meas tran input_slew trig v(b) val={0.2 * vdd:.6g} rise=1 targ v(b) val={0.8 * vdd:.6g} rise=1",
        f".meas tran x_before find v(x) at={EDGE_START_NS:g}n",
        f".meas tran delay trig v(b) val={0.5 * vdd:.6g} rise=1 targ v(x) val={0.5 * vdd:.6g} rise=1",
        f".meas tran transition trig v(x) val={0.2 * vdd:.6g} rise=1 targ v(x) val={0.8 * vdd:.6g} rise=1",
        f".meas tran x_after find v(x) at={STOP_NS:g}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DELAY_FIGURES = ["input_slew", "x_before", "delay", "transition", "x_after"]


def delay_figures(text, corner, what):
    found = spice.figures(text, DELAY_FIGURES)
    if abs(found["input_slew"] * 1e9 - SLEW_NS) > 0.01 * SLEW_NS:
        raise LeakageError(f"{what}: input slew {found['input_slew'] * 1e9:.4g} ns, expected {SLEW_NS:g} ns")
    check_level(f"{what}: X before the edge", found["x_before"], 0.0, corner.vdd)
    check_level(f"{what}: X after the edge", found["x_after"], corner.vdd, corner.vdd)
    for name in ("delay", "transition"):
        if found[name] <= 0:
            raise LeakageError(f"{what}: {name} is {found[name]:.3g} s")
    return {"delay_ps": found["delay"] * 1e12, "transition_ps": found["transition"] * 1e12}


def measure_delay(text, cell, corner, folder, side=None):
    _, ports, _ = subckt(text, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text)
    models(corner)
    deck = delay_deck(f"{cell} {EDGE} at {corner.name}", corner, netlist, cell, ports, side=side)
    return delay_figures(run(deck, folder, "tran"), corner, f"{cell} delay at {corner.name}")


# the study

def read_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise LeakageError(f"{path} is missing: run signoff extract signoff/ncl_core.toml {cell}")
    return path.read_text()


def header_label(width):
    return "no header" if width is None else f"header {width:g} um"


def study(out, extracted=EXTRACTED, cells=CELLS, deck=DEVICE_DECK, corners=CORNERS):
    out = Path(out)
    sleep_entry = entries.load_one(SLEEP_CELL, cells)
    static_entry = entries.load_one(STATIC_CELL, cells)
    circuits = {SLEEP_CELL: circuit_of(sleep_entry), STATIC_CELL: circuit_of(static_entry)}
    texts = {cell: read_netlist(extracted, cell) for cell in circuits}
    for cell, text in texts.items():
        same_devices(circuits[cell], text, cell)

    result = {"devices": {}, "cells": {}, "header": {}, "comparisons": []}
    comparisons = result["comparisons"]
    for name in corners:
        corner = corner_of(name)
        table = measure_devices(corner, out, deck)
        result["devices"][name] = table
        comparisons += device_checks(table, corner)

        cells_here = result["cells"].setdefault(name, {})
        for state in STATES:
            text = texts[state.cell]
            figures = measure_op(text, state.cell, state, corner, out / f"cell_{state.cell}_{state.name}_{name}")
            terms = terms_for(state, circuits[state.cell])
            netlist = (text, state.cell)
            hand, hand_output = hand_sum(terms, circuits[state.cell], table, netlist)
            figures["hand"], figures["hand_output_stage"] = hand, hand_output
            figures["terms"] = [[term_label(term), term.device or "", term.part if term.device else "", width, current]
                                for term, width, current in hand_terms(terms, circuits[state.cell], table, netlist)]
            cells_here[f"{state.cell} {state.name}"] = figures
            label = f"{name} {state.cell} {state.name}"
            comparisons.append(Comparison(f"{label} leakage against the hand sum", figures["total"] * 1e12, hand * 1e12, "pA"))
            comparisons.append(Comparison(f"{label} output pull-up against the bench", figures["output_stage"] * 1e12,
                                          hand_output * 1e12, "pA"))
        cells_here["ratio"] = cells_here[f"{SLEEP_CELL} asleep"]["total"] / cells_here[f"{STATIC_CELL} NULL"]["total"]

        header_here = result["header"].setdefault(name, {})
        drawn = networks.WIDTHS[("p", "header")]
        for width in HEADER_WIDTHS:
            circuit = circuit_of(sleep_entry, header=width is not None, header_width=width)
            text = schematic.write(circuit)
            tag = "none" if width is None else f"{width:g}".replace(".", "p")
            figures = measure_op(text, SLEEP_CELL, ASLEEP, corner, out / f"header_{tag}_asleep_{name}")
            figures.update(measure_delay(text, SLEEP_CELL, corner, out / f"header_{tag}_delay_{name}"))
            hand, hand_output = hand_sum(terms_for(ASLEEP, circuit), circuit, table, (text, SLEEP_CELL))
            figures["hand"], figures["hand_output_stage"] = hand, hand_output
            header_here[header_label(width)] = figures
            label = f"{name} {header_label(width)}, pre-layout"
            comparisons.append(Comparison(f"{label}, asleep leakage against the hand sum", figures["total"] * 1e12,
                                          hand * 1e12, "pA"))

            # the extracted cell with its own header edited gives the second figures
            edited = texts[SLEEP_CELL] if width == drawn else edit_header(texts[SLEEP_CELL], SLEEP_CELL, width)
            second = measure_op(edited, SLEEP_CELL, ASLEEP, corner, out / f"header_{tag}_asleep_extracted_{name}")
            figures["extracted_total"] = second["total"]
            comparisons.append(Comparison(f"{label}, asleep leakage against the extracted cell", figures["total"] * 1e12,
                                          second["total"] * 1e12, "pA"))
            second = measure_delay(edited, SLEEP_CELL, corner, out / f"header_{tag}_delay_extracted_{name}")
            figures["extracted_delay_ps"] = second["delay_ps"]
            comparisons.append(Comparison(f"{label}, X rise delay against the extracted cell", figures["delay_ps"],
                                          second["delay_ps"], "ps"))
    return result


# report

def device_lines(result):
    lines = []
    for name, table in result["devices"].items():
        lines.append(f"devices at {name}, W = 1 um (pA, on-current in uA):")
        lines.append(f"  {'device':8} {'':28} {'off':>8} {'channel':>8} {'junction':>8} {'gate':>8} {'on':>8}")
        for device, row in table.items():
            polarity, label = DEVICES[device]
            lines.append(f"  {device:8} {polarity + 'mos ' + label:28} {row['off'] * 1e12:8.2f} {row['channel'] * 1e12:8.2f} "
                         f"{row['junction'] * 1e12:8.2f} {row['gate'] * 1e12:8.2f} {row['on'] * 1e6:8.1f}")
    return lines


def cell_lines(result):
    lines = []
    for name, cells_here in result["cells"].items():
        lines.append(f"cells at {name}, extracted, inputs at NULL (pA):")
        lines.append(f"  {'cell and state':22} {'total':>8} {'VDD':>8} {'inputs':>8} {'output':>8} {'share':>6} {'hand':>8} {'hand out':>8}")
        for label, figures in cells_here.items():
            if label == "ratio":
                continue
            lines.append(f"  {label:22} {figures['total'] * 1e12:8.1f} {figures['supply'] * 1e12:8.1f} {figures['inputs'] * 1e12:8.1f} "
                         f"{figures['output_stage'] * 1e12:8.1f} {100 * figures['share']:5.1f}% {figures['hand'] * 1e12:8.1f} "
                         f"{figures['hand_output_stage'] * 1e12:8.1f}")
        lines.append(f"  {SLEEP_CELL} asleep / {STATIC_CELL} at NULL: {cells_here['ratio']:.3f}")
        for label, figures in cells_here.items():
            if label == "ratio":
                continue
            lines.append(f"  hand sum of {label} at {name}:")
            for role, device, part, width, current in figures["terms"]:
                source = f"{device} {part} x {width:.3g} um" if device else "nothing"
                lines.append(f"    {role:28} {source:28} {current * 1e12:7.1f} pA")
    return lines


def header_lines(result):
    lines = []
    for name, header_here in result["header"].items():
        lines.append(f"header budget at {name}, pre-layout {SLEEP_CELL}: asleep at NULL (pA), awake {EDGE}, "
                     f"slew {SLEW_NS:g} ns, load {LOAD_PF * 1e3:g} fF (ps):")
        lines.append(f"  {'variant':16} {'asleep':>8} {'output':>8} {'hand':>8} {'extracted':>9} {'delay':>8} {'X slew':>8} {'extracted':>9} "
                     f"{'asleep':>8} {'delay':>8}")
        bare = header_here[header_label(None)]
        for label, figures in header_here.items():
            saved = figures["total"] / bare["total"] - 1
            slower = figures["delay_ps"] / bare["delay_ps"] - 1
            lines.append(f"  {label:16} {figures['total'] * 1e12:8.1f} {figures['output_stage'] * 1e12:8.1f} {figures['hand'] * 1e12:8.1f} "
                         f"{figures['extracted_total'] * 1e12:9.1f} {figures['delay_ps']:8.1f} {figures['transition_ps']:8.1f} "
                         f"{figures['extracted_delay_ps']:9.1f} {100 * saved:+7.1f}% {100 * slower:+7.1f}%")
    drawn = networks.WIDTHS[("p", "header")]
    lines.append(f"the generator draws {f'a header of {drawn:g} um' if networks.OUTPUT_HEADER else 'no header'} "
                 f"(ncl/networks.py OUTPUT_HEADER, WIDTHS)")
    return lines


def as_json(result):
    plain = {"generator": "ncl.leakage"}
    plain.update((key, value) for key, value in result.items() if key != "comparisons")
    plain["comparisons"] = [{"label": item.label, "measured": item.measured, "second": item.second, "unit": item.unit,
                             "deviation": item.deviation, "passed": item.passed} for item in result["comparisons"]]
    return json.dumps(plain, indent=1) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.leakage", description="Run the leakage study of doc/leakage.rst.")
    parser.add_argument("--out", default="build/leakage", help="folder for the runs, report.txt and the figures (default: build/leakage)")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted CELL.spice (default: build/extracted)")
    parser.add_argument("--cells", default=str(CELLS), help="file of entries (default: cells.toml)")
    parser.add_argument("--deck", default=str(DEVICE_DECK), help="device bench (default: benches/leakage_devices.sp)")
    parser.add_argument("--corner", action="append", help="a corner to run; both study corners by default")
    args = parser.parse_args(argv)
    try:
        result = study(args.out, args.extracted, args.cells, args.deck, tuple(args.corner or CORNERS))
    except (LeakageError, spice.SpiceError, TemplateError, entries.EntryError, networks.NetworkError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    lines = device_lines(result) + cell_lines(result) + header_lines(result)
    lines += [comparison.line() for comparison in result["comparisons"]]
    failed = sum(not comparison.passed for comparison in result["comparisons"])
    lines.append(f"leakage: {len(result['comparisons']) - failed} of {len(result['comparisons'])} comparisons pass")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = f"written by python3 -m ncl.leakage --out {args.out}"
    (out / "devices.txt").write_text("\n".join([written] + device_lines(result)) + "\n")
    (out / "report.txt").write_text("\n".join([written] + lines) + "\n")
    (out / "leakage.json").write_text(as_json(result))
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
