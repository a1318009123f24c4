"""Bench cost of the planned 4-bit NCL adder, from one transient of a stand-in of its size built of extracted cells."""

import argparse
import bisect
import math
import re
import resource
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, networks, spice, switchlevel
from .characterise import OPTIONS
from .entries import Entry

PAIRS = 50
MAX_STEP_PS = 5
STEPS = ("capped", "unset", "free")

# the adder: three stages of two bits each, the last one only a register
REGISTER_SIGNALS = (9, 7, 5)
FULL_ADDERS = 4

# gates of the adder that are not drawn yet; the generator's networks give their device counts
UNDRAWN = {
    "TH44": Entry("th44", "thmn", 4, 4, (1, 1, 1, 1), "static", "none", False, 1),
    "TH33": Entry("th33", "thmn", 3, 3, (1, 1, 1), "static", "none", False, 1),
    "TH34w2 with sleep": Entry("th34w2s", "thmn", 3, 4, (2, 1, 1, 1), "smtncl", "none", False, 1),
}

# one wave around a stage's handshake: (cell, inverted output); ncl_th34w2_1 stands for the
# undrawn TH34w2 with sleep, TH44 and TH33, and ncl_th22r_1 for the inverting TH22 that drives Ko
WAVE = (
    ("ncl_th22r_1", False),
    ("ncl_th23s_1", False),
    ("ncl_th23s_1", False),
    ("ncl_th34w2_1", False),
    ("ncl_th22r_1", False),
    ("sg13g2_or2_1", False),
    ("ncl_th34w2_1", False),
    ("ncl_th34w2_1", False),
    ("ncl_th22r_1", True),
)
KIT_CELLS = ("sg13g2_or2_1", "sg13g2_and2_1")
EXCLUDED_PINS = ("RESET_B", "SLEEP")

# the table point of every gate on the wave: a fanout of two or three inputs and a short wire
SLEW_NS = 0.0966
LOAD_PF = 0.01

# the stand-in: one ring per stage, each the stage's wave with an inverter in place of the Ko gate,
# and side cells hung on the ring nodes up to the adder's device count. The inverter is an
# ncl_th23s_1 with its data inputs high, whose output follows the complement of SLEEP.
RINGS = 3
INVERTER = "ncl_th23s_1"
SIDE = ("ncl_th22r_1", "sg13g2_or2_1", "ncl_th22r_1", "ncl_th23s_1", "ncl_th22r_1", "sg13g2_or2_1",
        "ncl_th22r_1", "ncl_th34w2_1")
LOAD_FF = 4.0
KICK_NS = 0.5
EDGE_NS = 0.05

# a ring and the cells it drives switch together, so their counts differ by the one wave in flight
SPREAD = 1

STATISTICS = {
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient analysis time": "transient_s",
}
DATA_PORTS = ("A", "B", "C", "D")


class StandinError(RuntimeError):
    pass


def devices(netlist, cell):
    """Devices (M and X lines) of subckt cell in an extracted netlist."""
    if not Path(netlist).is_file():
        raise StandinError(f"no extracted netlist {netlist}")
    try:
        lines = switchlevel.logical_lines(netlist)
    except switchlevel.NetlistError as error:
        raise StandinError(str(error)) from None
    counts, inside = [], None
    for _, text in lines:
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = 0
        elif head == ".ends" and inside is not None:
            counts.append(inside)
            inside = None
        elif inside is not None and head[0] in "mx":
            inside += 1
    if inside is not None:
        raise StandinError(f"{netlist}: subckt {cell} has no .ends")
    if len(counts) != 1:
        raise StandinError(f"{netlist}: {'no' if not counts else 'more than one'} subckt {cell}")
    if not counts[0]:
        raise StandinError(f"{netlist}: subckt {cell} has no devices")
    return counts[0]


def netlist_of(folder, cell):
    return Path(folder) / f"{cell}.spice"


def undrawn_devices(entry):
    built = networks.build(entry)
    return sum(networks.count(tree) for stage in built.stages for tree in stage[1:3] if tree is not None)


def completion_tree(signals):
    """Gates of a completion tree over that many TH12 outputs: TH44 on each four, TH33 or TH22r on the rest."""
    if signals < 1:
        raise StandinError(f"a completion tree over {signals} signals")
    gates = Counter()
    while signals > 1:
        fours, rest = divmod(signals, 4)
        gates["TH44"] += fours
        if rest == 3:
            gates["TH33"] += 1
        elif rest == 2:
            gates["TH22r"] += 1
        signals = fours + (1 if rest else 0)
    return gates


@dataclass(frozen=True)
class Part:
    label: str
    count: int
    devices: int
    source: str


def adder_bill(folder):
    """The adder's cells in the sleep build, with the device count of each."""
    th22r = devices(netlist_of(folder, "ncl_th22r_1"), "ncl_th22r_1")
    trees = sum((completion_tree(signals) for signals in REGISTER_SIGNALS), Counter())
    extracted = "extracted"
    return [
        Part("register rail, ncl_th22r_1", 2 * sum(REGISTER_SIGNALS), th22r, extracted),
        Part("carry TH23 with sleep, as ncl_th23s_1", 2 * FULL_ADDERS,
             devices(netlist_of(folder, "ncl_th23s_1"), "ncl_th23s_1"), extracted),
        Part("sum TH34w2 with sleep", 2 * FULL_ADDERS, undrawn_devices(UNDRAWN["TH34w2 with sleep"]), "networks"),
        Part("TH12, sg13g2_or2_1", sum(REGISTER_SIGNALS), devices(netlist_of(folder, "sg13g2_or2_1"), "sg13g2_or2_1"),
             extracted),
        Part("completion TH44", trees["TH44"], undrawn_devices(UNDRAWN["TH44"]), "networks"),
        Part("completion TH33", trees["TH33"], undrawn_devices(UNDRAWN["TH33"]), "networks"),
        Part("completion TH22r, ncl_th22r_1", trees["TH22r"], th22r, extracted),
        Part("inverting TH22r to Ko, as ncl_th22r_1", len(REGISTER_SIGNALS), th22r, extracted),
    ]


def bill_devices(bill):
    return sum(part.count * part.devices for part in bill)


# pair time from the Liberty tables

def axis(text, what):
    try:
        values = [float(item) for item in ",".join(text).split(",")]
    except (TypeError, ValueError):
        raise StandinError(f"{what}: not a list of numbers") from None
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise StandinError(f"{what}: needs two or more finite numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise StandinError(f"{what}: does not rise")
    return values


def lookup(group, slew, load, what):
    """A delay table at one slew and load, interpolated between its grid points."""
    index_1 = axis(liberty.attribute_of(group, "index_1"), f"{what} index_1")
    index_2 = axis(liberty.attribute_of(group, "index_2"), f"{what} index_2")
    rows = liberty.attribute_of(group, "values")
    if not isinstance(rows, tuple) or len(rows) != len(index_1):
        raise StandinError(f"{what}: values do not have {len(index_1)} rows")
    table = []
    for row in rows:
        try:
            values = [float(item) for item in row.split(",")]
        except ValueError:
            values = []
        if len(values) != len(index_2) or not all(math.isfinite(value) for value in values):
            raise StandinError(f"{what}: row '{row}' does not have {len(index_2)} numbers")
        table.append(values)

    def place(grid, value, name):
        if not grid[0] <= value <= grid[-1]:
            raise StandinError(f"{what}: {name} {value:g} is outside the table")
        upper = min(max(bisect.bisect_left(grid, value), 1), len(grid) - 1)
        return upper - 1, (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])

    row, across = place(index_1, slew, "slew")
    column, down = place(index_2, load, "load")

    def along(index):
        return table[index][column] + (table[index][column + 1] - table[index][column]) * down

    return along(row) + (along(row + 1) - along(row)) * across


def cell_delay(library, cell, edge, slew=SLEW_NS, load=LOAD_PF):
    """The worst delay of any data input to X of a cell for an output edge (rise or fall)."""
    found = [group for group in liberty.groups_of(library, "cell") if group.name == cell]
    if len(found) != 1:
        raise StandinError(f"{'no' if not found else 'more than one'} cell {cell} in the Liberty file")
    outputs = [pin for pin in liberty.groups_of(found[0], "pin") if pin.name == "X"]
    if len(outputs) != 1:
        raise StandinError(f"{cell}: no output pin X in the Liberty file")
    delays = []
    for timing in liberty.groups_of(outputs[0], "timing"):
        related = liberty.attribute_of(timing, "related_pin")
        if related in EXCLUDED_PINS:
            continue
        for group in liberty.groups_of(timing, f"cell_{edge}"):
            delays.append(lookup(group, slew, load, f"{cell} {related} cell_{edge}"))
    if not delays:
        raise StandinError(f"{cell}: no cell_{edge} table from a data input")
    return max(delays)


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise StandinError(f"no Liberty file {path}")
    try:
        return liberty.read_library(path.read_text(), str(path))
    except liberty.LibertyError as error:
        raise StandinError(str(error)) from None


def pair_ns(ours, kit):
    """Time of one DATA and one NULL wave around the slowest stage, from two parsed Liberty libraries."""
    total = 0.0
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for cell, inverted in WAVE:
            total += cell_delay(kit if cell in KIT_CELLS else ours, cell, other if inverted else edge)
    return total


def corner_pair_ns(corner_name, library_folder="lib"):
    ours = read_liberty(Path(library_folder) / f"ncl_sg13g2_{corner_name}.lib")
    try:
        kit_path = liberty.kit_library(corner_name)
    except liberty.LibertyError as error:
        raise StandinError(str(error)) from None
    return pair_ns(ours, read_liberty(kit_path))


# the stand-in deck

@dataclass
class Instance:
    name: str
    cell: str
    output: str
    data: str
    reset: str = "vdd"
    sleep: str = "vss"


@dataclass
class Standin:
    instances: list = field(default_factory=list)
    rings: list = field(default_factory=list)     # output nets of each ring, in ring order
    probes: list = field(default_factory=list)    # nets whose rises are counted, per ring
    kicks: list = field(default_factory=list)     # (net, ns) of each ring's reset release
    devices: int = 0


def build(folder, target, pair):
    """Rings of the stage's wave and side cells on their nodes, up to target devices."""
    counts = {}

    def count(cell):
        if cell not in counts:
            counts[cell] = devices(netlist_of(folder, cell), cell)
        return counts[cell]

    standin = Standin()
    ring_cells = [INVERTER if inverted else cell for cell, inverted in WAVE]
    for ring in range(RINGS):
        nets = [f"r{ring}n{position}" for position in range(len(ring_cells))]
        kick = f"kick{ring}"
        standin.kicks.append((kick, KICK_NS + ring * pair / RINGS))
        for position, cell in enumerate(ring_cells):
            previous = nets[position - 1]
            instance = Instance(f"r{ring}n{position}", cell, nets[position], previous)
            if position == 0:
                instance.reset = kick
            if position == len(ring_cells) - 1:
                instance.data, instance.sleep = "vdd", previous
            standin.instances.append(instance)
        standin.rings.append(nets)
    standin.devices = sum(count(instance.cell) for instance in standin.instances)
    if standin.devices > target:
        raise StandinError(f"the rings alone have {standin.devices} devices, more than the adder's {target}")

    sides = [[] for _ in range(RINGS)]
    placed = True
    while placed:
        placed = False
        for cell in SIDE:
            if standin.devices + count(cell) > target:
                continue
            index = sum(len(ring) for ring in sides)
            ring = index % RINGS
            driver = standin.rings[ring][(index // RINGS) % len(ring_cells)]
            standin.instances.append(Instance(f"s{index}", cell, f"s{index}", driver))
            sides[ring].append(f"s{index}")
            standin.devices += count(cell)
            placed = True
    for ring, nets in enumerate(standin.rings):
        standin.probes.append([nets[0], nets[-1]] + sides[ring][-1:])
    return standin


def ports_of(folder, cell):
    return spice.subckt_ports(netlist_of(folder, cell), cell, ("X", "VDD", "VSS"))


def instance_line(instance, ports):
    nets = []
    for port in ports:
        name = port.upper()
        if name == "X":
            nets.append(instance.output)
        elif name in DATA_PORTS:
            nets.append(instance.data)
        elif name == "RESET_B":
            nets.append(instance.reset)
        elif name == "SLEEP":
            nets.append(instance.sleep)
        elif name in ("VDD", "VSS"):
            nets.append(name.lower())
        else:
            raise StandinError(f"{instance.cell}: no rule for port {port}")
    return f"x{instance.name} {' '.join(nets)} {instance.cell}"


def tran_lines(step, stop_ns):
    if step == "capped":
        return [f"tran {MAX_STEP_PS}p {stop_ns:.6g}n 0 {MAX_STEP_PS}p"]
    if step == "unset":
        return [f"tran {MAX_STEP_PS}p {stop_ns:.6g}n"]
    if step == "free":
        # ngspice caps the step at TSTEP when no TMAX is given; this lifts the cap to a fiftieth of the run
        return ["set nostepsizelimit", f"tran {MAX_STEP_PS}p {stop_ns:.6g}n"]
    raise StandinError(f"unknown step control {step} (known: {', '.join(STEPS)})")


def rises_name(net):
    return f"rises_{net}"


def deck(standin, folder, corner, stop_ns, step):
    vdd = corner.vdd
    cells = sorted({instance.cell for instance in standin.instances})
    ports = {cell: ports_of(folder, cell) for cell in cells}
    lines = [f"* stand-in of the three-stage 4-bit NCL adder at {corner.name}, {standin.devices} devices, "
             f"written by python3 -m ncl.standin", spice.header(corner).rstrip()]
    lines += [f'.include "{netlist_of(folder, cell).resolve()}"' for cell in cells]
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for net, start in standin.kicks:
        lines.append(f"v{net} {net} 0 pwl(0 0 {start:.6g}n 0 {start + EDGE_NS:.6g}n {vdd:g})")
    lines += [instance_line(instance, ports[instance.cell]) for instance in standin.instances]
    lines += [f"c{instance.output} {instance.output} 0 {LOAD_FF:g}f" for instance in standin.instances]
    probes = [net for nets in standin.probes for net in nets]
    lines += [f".option {OPTIONS} abstol={vdd * 1e-9:.3g}", ".control", f"save {' '.join(probes)}"]
    lines += tran_lines(step, stop_ns)
    for net in probes:
        lines += [
            f"let level = v({net}) gt {vdd / 2:g}",
            "let points = length(level)",
            f"let {rises_name(net)} = mean(level[1,points-1] * (1 - level[0,points-2])) * (points - 1)",
            f"print {rises_name(net)}",
        ]
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# results

def statistics(text):
    """ngspice's own counts and times from 'rusage all'; each must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        label, equals, value = line.partition("=")
        label = re.sub(r"\s*\(seconds\)$", "", label.strip())
        if not equals or label not in STATISTICS:
            continue
        name = STATISTICS[label]
        if name in found:
            raise StandinError(f"ngspice printed '{label}' twice")
        try:
            number = float(value)
        except ValueError:
            raise StandinError(f"ngspice printed '{line.strip()}', not a number") from None
        if not math.isfinite(number):
            raise StandinError(f"ngspice printed '{line.strip()}'")
        found[name] = number
    missing = [label for label, name in STATISTICS.items() if name not in found]
    if missing:
        raise StandinError(f"ngspice printed no {', '.join(missing)}")
    return found


def rise_counts(text, standin):
    names = [rises_name(net) for nets in standin.probes for net in nets]
    try:
        figures = spice.figures(text, names)
    except spice.SpiceError as error:
        raise StandinError(str(error)) from None
    counts = {}
    for nets in standin.probes:
        for net in nets:
            value = figures[rises_name(net)]
            if abs(value - round(value)) > 1e-6 or value < 0:
                raise StandinError(f"{rises_name(net)} = {value:g} is not a count")
            counts[net] = round(value)
    return counts


def switching_failures(counts, probes, pairs=PAIRS):
    """Failures of the switching check: every probed net rises about once a pair, and each ring's nets together."""
    low, high = pairs // 2, 2 * pairs
    failures = []
    for nets in probes:
        for net in nets:
            if net not in counts:
                failures.append(f"{net}: no count of rises")
            elif not low <= counts[net] <= high:
                failures.append(f"{net}: {counts[net]} rises, outside {low} to {high}")
        ring = [counts[net] for net in nets if net in counts]
        if ring and max(ring) - min(ring) > SPREAD:
            failures.append(f"{', '.join(nets)}: {min(ring)} to {max(ring)} rises, more than {SPREAD} apart")
    return failures


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(corner_name, step, folder, out, library_folder="lib", pairs=PAIRS):
    """Build and run the stand-in once; the figures of the run and the failures of its switching check."""
    corner = spice.corner(corner_name)
    bill = adder_bill(folder)
    pair = corner_pair_ns(corner_name, library_folder)
    stop_ns = KICK_NS + pairs * pair
    standin = build(folder, bill_devices(bill), pair)
    text = deck(standin, folder, corner, stop_ns, step)
    before = child_cpu()
    output = spice.run(text, Path(out) / corner_name / step, "standin")
    cpu = child_cpu() - before
    figures = statistics(output)
    counts = rise_counts(output, standin)
    result = {
        "adder_devices": bill_devices(bill),
        "devices": standin.devices,
        "cells": len(standin.instances),
        "pair_ns": pair,
        "stop_ns": stop_ns,
        "cpu_s": cpu,
        **figures,
        "rises": counts,
    }
    return result, switching_failures(counts, standin.probes, pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.standin", description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS), help="corner of the run")
    parser.add_argument("--step", default="capped", choices=STEPS,
                        help="capped: tran 5p STOP 0 5p; unset: tran 5p STOP; free: the same without ngspice's cap at TSTEP")
    parser.add_argument("--out", default="build/standin", help="run folder (default: build/standin)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice (default: build/extracted)")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files that give the pair time (default: lib)")
    parser.add_argument("--pairs", type=int, default=PAIRS, help=f"operand pairs to run for (default: {PAIRS})")
    parser.add_argument("--bill", action="store_true", help="print the adder's cells and the pair time, and run nothing")
    args = parser.parse_args(argv)
    label = f"standin {args.corner} {args.step}"
    try:
        if args.bill:
            bill = adder_bill(args.netlists)
            for part in bill:
                print(f"{part.count:3d} x {part.devices:2d} devices  {part.label} ({part.source})")
            pair = corner_pair_ns(args.corner, args.lib)
            print(f"adder: {bill_devices(bill)} devices; {args.pairs} pairs at {pair:.3f} ns take "
                  f"{args.pairs * pair:.1f} ns at {args.corner}")
            return 0
        result, failures = measure(args.corner, args.step, args.netlists, args.out, args.lib, args.pairs)
    except (StandinError, spice.SpiceError) as error:
        print(f"{label}: cannot run: {error}")
        return 1
    print(f"{label}: {result['devices']} devices in {result['cells']} cells (adder {result['adder_devices']}), "
          f"{result['stop_ns']:.1f} ns simulated ({args.pairs} pairs at {result['pair_ns']:.3f} ns)")
    print(f"{label}: options {OPTIONS}")
    print(f"{label}: rises " + ", ".join(f"{net} {count}" for net, count in result["rises"].items()))
    print(f"{label}: CPU {result['cpu_s']:.1f} s, ngspice transient {result['transient_s']:.1f} s, "
          f"{result['accepted']:.0f} accepted and {result['rejected']:.0f} rejected time points, "
          f"{result['iterations']:.0f} iterations")
    for failure in failures:
        print(f"{label}: does not switch: {failure}")
    print(f"{label}: {'fail' if failures else 'pass'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
