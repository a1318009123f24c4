"""Hand-written decks against the characterised delay, output slew and leakage of ncl_th23_1 and ncl_th22r_1."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import records, spice
from .template import TemplateError, kit_root

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SCHEMATICS = ROOT / "spice"
CELLS = ROOT / "cells.toml"
CORNER = "typ_1p20V_25C"

# the decks share netlist and models with the characteriser, so only stimulus, solver options and step differ (0.2 % seen), while rise and fall differ by 8 % or more
TIMING_TOLERANCE = 0.03
# the path devices are pre-layout (the kit's pre_layout=1 lengthens the gate overlap), which puts the hand sum 9 % above the extracted cell
LEAKAGE_TOLERANCE = 0.20
STIMULUS_TOLERANCE = 0.01
LEVEL_MARGIN = 0.1

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]?)\s*$", re.I)
WIDTH = re.compile(r"\bw=([\d.]+)u\b", re.I)


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class TimingBench:
    deck: str
    cell: str
    pin: str
    input_edge: str
    output_edge: str
    side: str       # the arc's "from" label in the characterised record
    state: int


TIMING_BENCHES = (
    TimingBench("crosscheck_th23_delay.sp", "ncl_th23_1", "A", "rise", "rise", "A=0 B=1 C=0", 0),
    TimingBench("crosscheck_th22r_delay.sp", "ncl_th22r_1", "A", "fall", "fall", "A=1 B=0 RESET_B=1", 1),
)


@dataclass(frozen=True)
class LeakagePath:
    figure: str
    bench: tuple      # instances in benches/leakage_paths.sp
    devices: tuple    # the schematic devices they stand for
    reason: str

    @property
    def count(self):
        return len(self.devices) // len(self.bench)


# ncl_th23_1 at A=B=C=0 with X low: the reset stack holds N at VDD, the output nmos holds X at VSS
LEAKAGE_CELL = "ncl_th23_1"
LEAKAGE_DECK = "leakage_paths.sp"
LEAKAGE_STATE = ({"A": 0, "B": 0, "C": 0}, 0)
LEAKAGE_PATHS = (
    LeakagePath("output_pmos", ("xmp9",), ("XMP9",),
                "off with N at VDD on its gate, the whole supply from VDD to X"),
    LeakagePath("output_nmos", ("xmn9",), ("XMN9",),
                "on with X at VSS, so no channel current, only gate current from N"),
    LeakagePath("set_a", ("xmn0", "xmn1", "xmn2"), ("XMN0", "XMN1", "XMN2"),
                "A, B and C low, so both levels of the A.(B+C) stack are off between N and VSS"),
    LeakagePath("set_bc", ("xmn3", "xmn4"), ("XMN3", "XMN4"),
                "B and C low, two off devices in series between N and VSS"),
    LeakagePath("hold1", ("xmn5", "xmn6", "xmn7", "xmn8"), ("XMN5", "XMN6", "XMN7", "XMN8"),
                "X low turns the feedback device off above three off input devices"),
    LeakagePath("reset_pmos", ("xmp_reset",), ("XMP0", "XMP1", "XMP2"),
                "on with both ends at VDD, so only gate current into A, B and C"),
    LeakagePath("hold0_pmos", ("xmp_hold0",), ("XMP3", "XMP4", "XMP5", "XMP6", "XMP7", "XMP8"),
                "on with every hold0 node at VDD, so only gate current into X and the inputs"),
)


@dataclass(frozen=True)
class Comparison:
    label: str
    measured: float
    characterised: float
    unit: str
    tolerance: float

    @property
    def deviation(self):
        return (self.characterised - self.measured) / self.measured

    @property
    def passed(self):
        return abs(self.deviation) <= self.tolerance

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict}  {self.label}: hand {self.measured:.5g} {self.unit}, characterised {self.characterised:.5g} {self.unit}, "
                f"{100 * self.deviation:+.2f} % (limit {100 * self.tolerance:g} %)")


@dataclass
class Measured:
    timing: dict      # TimingBench -> figures
    leakage: dict     # figure -> amperes
    supply: float


# decks

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CrosscheckError(f"cannot read {path}: {error.strerror}") from None


def parameters(text):
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2]) * SUFFIXES[match[3].lower()]
    return found


def prepare(deck, corner):
    """The deck with the kit's model library and its own includes as absolute paths, checked against the corner."""
    text = read(deck)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = []
    temperature = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3 or words[1] != spice.MODEL_FILE or words[2] != f"mos_{corner.process}":
                raise CrosscheckError(f"{deck}: expected '.lib {spice.MODEL_FILE} mos_{corner.process}', found '{line}'")
            line = f".lib {models / spice.MODEL_FILE} {words[2]}"
        elif keyword == ".include":
            included = (Path(deck).parent / line.split(None, 1)[1].strip().strip('"')).resolve()
            if not included.is_file():
                raise CrosscheckError(f"{deck}: {included} is missing")
            line = f'.include "{included}"'
        elif keyword == ".temp":
            temperature = float(words[1])
        lines.append(line)
    supply = parameters(text).get("supply")
    if temperature != corner.temp or supply != corner.vdd:
        raise CrosscheckError(f"{deck}: runs at {supply} V and {temperature} C, not at {corner.name}")
    return "\n".join(lines) + "\n"


def instance_widths(text, prefix):
    widths = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(prefix.lower()):
            match = WIDTH.search(line)
            if match:
                widths[words[0]] = float(match[1])
    return widths


def check_stimulus(bench, figures, slew_ns, supply):
    """The deck's own edge and the output levels either side of it."""
    input_slew = figures["input_slew"] * 1e9
    if abs(input_slew - slew_ns) > STIMULUS_TOLERANCE * slew_ns:
        raise CrosscheckError(f"{bench.deck}: input slew {input_slew:.5g} ns, the grid point is {slew_ns:.5g} ns")
    before, after = (0.0, supply) if bench.output_edge == "rise" else (supply, 0.0)
    for name, level in (("x_before", before), ("x_after", after)):
        if abs(figures[name] - level) > LEVEL_MARGIN * supply:
            raise CrosscheckError(f"{bench.deck}: {name} is {figures[name]:.3f} V, expected {level:g} V")


def check_paths(schematic_text, bench_text):
    """Every schematic device stands in exactly one path, with the widths the bench gives it."""
    devices = instance_widths(schematic_text, "XM")
    instances = instance_widths(bench_text, "x")
    seen = [device for path in LEAKAGE_PATHS for device in path.devices]
    unlisted = sorted(set(devices) - set(seen))
    unknown = sorted(set(seen) - set(devices))
    twice = sorted({device for device in seen if seen.count(device) > 1})
    if unlisted or unknown or twice:
        raise CrosscheckError(f"leakage paths do not match the schematic: unlisted {unlisted}, unknown {unknown}, listed twice {twice}")
    for path in LEAKAGE_PATHS:
        missing = [name for name in path.bench if name not in instances]
        if missing:
            raise CrosscheckError(f"{LEAKAGE_DECK} has no instance {', '.join(missing)}")
        if len(path.devices) % len(path.bench):
            raise CrosscheckError(f"path {path.figure}: {len(path.devices)} devices on {len(path.bench)} bench instances")
        bench_widths = sorted(sorted(instances[name] for name in path.bench) * path.count)
        if bench_widths != sorted(devices[device] for device in path.devices):
            raise CrosscheckError(f"path {path.figure}: bench widths {bench_widths} differ from the schematic")


def measure(work, benches=BENCHES, schematics=SCHEMATICS):
    corner = spice.corner(CORNER)
    work = Path(work)
    timing = {}
    for bench in TIMING_BENCHES:
        deck = Path(benches) / bench.deck
        text = prepare(deck, corner)
        values = parameters(text)
        if "slew" not in values or "load" not in values:
            raise CrosscheckError(f"{deck}: needs .param slew and .param load")
        name = deck.stem
        figures = spice.figures(spice.run(text, work / name, name), ["input_slew", "x_before", "delay", "transition", "x_after"])
        slew_ns, load_pf = values["slew"] * 1e9, values["load"] * 1e12
        check_stimulus(bench, figures, slew_ns, corner.vdd)
        timing[bench] = {"slew_ns": slew_ns, "load_pf": load_pf,
                         "delay_ns": figures["delay"] * 1e9, "transition_ns": figures["transition"] * 1e9}

    deck = Path(benches) / LEAKAGE_DECK
    text = prepare(deck, corner)
    check_paths(read(Path(schematics) / f"{LEAKAGE_CELL}.spice"), text)
    names = [path.figure for path in LEAKAGE_PATHS]
    figures = spice.figures(spice.run(text, work / deck.stem, deck.stem), names)
    for name in names:
        if figures[name] <= 0:
            raise CrosscheckError(f"{LEAKAGE_DECK}: {name} draws {figures[name]:.3g} A from the supply")
    return Measured(timing, figures, parameters(text)["supply"])


# characterised figures

def load_all(folder):
    cells = sorted({bench.cell for bench in TIMING_BENCHES} | {LEAKAGE_CELL})
    return {cell: records.load(folder, cell, CORNER, CELLS) for cell in cells}


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CrosscheckError(f"{what} is {value!r}, not a positive number")
    return float(value)


def grid_index(axis, value, what):
    matches = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
    if len(matches) != 1:
        raise CrosscheckError(f"{what} {value:g} is not a point of the characterised grid {axis}")
    return matches[0]


def arc_for(record, bench):
    found = [arc for arc in record.arcs if arc.pin == bench.pin and arc.input_edge == bench.input_edge]
    if len(found) != 1:
        raise CrosscheckError(f"{bench.cell}: {len(found)} arcs for {bench.pin} {bench.input_edge}")
    arc = found[0]
    theirs = (arc.output_edge, arc.side, arc.state)
    ours = (bench.output_edge, bench.side, bench.state)
    if theirs != ours:
        raise CrosscheckError(f"{bench.cell} {bench.pin} {bench.input_edge}: the table is for output {theirs[0]} from "
                              f"'{theirs[1]}' state {theirs[2]}, the deck measures output {ours[0]} from '{ours[1]}' state {ours[2]}")
    return arc


def hand_leakage(measured):
    return sum(measured.leakage[path.figure] * path.count for path in LEAKAGE_PATHS)


def compare(measured, characterised):
    """The decks' figures against the records of load_all."""
    comparisons = []
    for bench, figures in measured.timing.items():
        record = characterised[bench.cell]
        row = grid_index(record.slews_ns, figures["slew_ns"], f"{bench.cell} slew")
        column = grid_index(record.loads_pf, figures["load_pf"], f"{bench.cell} load")
        arc = arc_for(record, bench)
        point = f"{bench.cell} {bench.pin} {bench.input_edge} ({bench.side}) at {figures['slew_ns']:g} ns, {figures['load_pf']:g} pF"
        for figure in ("delay_ns", "transition_ns"):
            value = getattr(arc, figure)[row][column]
            comparisons.append(Comparison(f"{point}, {figure.split('_')[0]}", figures[figure], value, "ns", TIMING_TOLERANCE))

    vector, state = LEAKAGE_STATE
    found = [item for item in characterised[LEAKAGE_CELL].leakage if item.inputs == vector and item.state == state]
    if len(found) != 1:
        raise CrosscheckError(f"{LEAKAGE_CELL}: {len(found)} leakage entries for {vector} state {state}")
    total = hand_leakage(measured)
    label = f"{LEAKAGE_CELL} leakage at " + " ".join(f"{pin}={value}" for pin, value in vector.items()) + f" state {state}"
    comparisons.append(Comparison(f"{label}, current", total * 1e9,
                                  number(found[0].current_na, "current_na"), "nA", LEAKAGE_TOLERANCE))
    comparisons.append(Comparison(f"{label}, power", total * measured.supply * 1e12, found[0].power_pw, "pW", LEAKAGE_TOLERANCE))
    return comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.crosscheck",
                                     description="Compare the characterised figures with hand-written decks and hand sums.")
    parser.add_argument("--characterised", required=True, help="folder of CELL.CORNER.json files from ncl.characterise")
    parser.add_argument("--work", required=True, help="run folder of the hand-written decks")
    args = parser.parse_args(argv)
    try:
        characterised = load_all(args.characterised)
        measured = measure(args.work)
        comparisons = compare(measured, characterised)
    except (CrosscheckError, records.RecordError, spice.SpiceError, TemplateError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1

    print(f"leakage paths of {LEAKAGE_CELL} at {CORNER}:")
    for path in LEAKAGE_PATHS:
        times = f"{path.count} x" if path.count > 1 else ""
        print(f"  {path.figure:12} {times:>4} {measured.leakage[path.figure] * 1e12:7.3f} pA  {' '.join(path.devices)}: {path.reason}")
    for comparison in comparisons:
        print(comparison.line())
    failed = sum(not comparison.passed for comparison in comparisons)
    print(f"crosscheck: {len(comparisons) - failed} of {len(comparisons)} comparisons pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
