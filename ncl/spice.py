"""ngspice runs on the kit's models: corner headers, run folders and printed figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import switchlevel
from .template import kit_root

CORNERS = {
    "typ_1p20V_25C": ("tt", 1.20, 25.0),
    "slow_1p08V_125C": ("ss", 1.08, 125.0),
    "fast_1p32V_m40C": ("ff", 1.32, -40.0),
}
MODEL_FILE = "cornerMOSlv.lib"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header_file: str = ""


def corner(name):
    try:
        process, vdd, temp = CORNERS[name]
    except KeyError:
        raise SpiceError(f"unknown corner {name}") from None
    return Corner(name, process, vdd, temp)


def header(corner_):
    if corner_.header_file:
        return f'.include "{corner_.header_file}"\n'
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / MODEL_FILE} mos_{corner_.process}", f".temp {corner_.temp:g}", f".param vdd={corner_.vdd:g}"]
    return "\n".join(lines) + "\n"


def deck_head(title, corner_, netlist, cell, ports):
    """Title, models, the extracted cell as xdut and its supplies."""
    return [
        f"* {title}",
        header(corner_).rstrip(),
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(port.lower() for port in ports)} {cell}",
        f"vvdd vdd 0 {corner_.vdd:g}",
        "vvss vss 0 0",
    ]


def given_corner(name, vdd, header_file):
    """A corner whose models, temperature and seed come from a header that signoff wrote ($SIGNOFF_HEADER)."""
    path = Path(header_file)
    if not path.is_file():
        raise SpiceError(f"no header {header_file}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise SpiceError(f"supply {vdd} V is not a positive number")
    return Corner(name, "", vdd, math.nan, str(path.resolve()))


def add_bench_options(parser, work):
    """The options of every bench command: a corner of its own, or the header, netlist and folder that signoff gives."""
    parser.add_argument("--corner", default="typ_1p20V_25C", help=f"corner name; with no --header, one of {', '.join(CORNERS)}")
    parser.add_argument("--header", help="models, temperature and seed to include in place of the corner's own ($SIGNOFF_HEADER)")
    parser.add_argument("--vdd", type=float, help="supply in volts; needed with --header ($SIGNOFF_VDD)")
    parser.add_argument("--netlist", help="netlist that holds the cell ($SIGNOFF_NETLIST); build/extracted/CELL.spice by default")
    parser.add_argument("--work", help=f"run folder ($SIGNOFF_DIR); {work}/CELL/CORNER by default")
    parser.set_defaults(default_work=work)


def bench_setting(args, cell):
    """The corner, netlist and run folder that the bench options give."""
    if args.header:
        if args.vdd is None:
            raise SpiceError("--header needs --vdd")
        corner_ = given_corner(args.corner, args.vdd, args.header)
    else:
        if args.vdd is not None:
            raise SpiceError("--vdd goes only with --header")
        corner_ = corner(args.corner)
    netlist = Path(args.netlist or f"build/extracted/{cell}.spice")
    if not netlist.is_file():
        raise SpiceError(f"no netlist {netlist}")
    return corner_, netlist, Path(args.work or Path(args.default_work) / cell / corner_.name)


def steps(points, vdd, edge_ns):
    """A PWL of steps: each (time ns, level 0 or 1) holds until the next, which it reaches after edge_ns."""
    pieces = [f"0 {points[0][1] * vdd:g}"]
    for (_, before), (time, level) in zip(points, points[1:]):
        pieces.append(f"{time:g}n {before * vdd:g} {time + edge_ns:g}n {level * vdd:g}")
    return f"pwl({' '.join(pieces)})"


def window_measures(name, measure, node, windows):
    """One ngspice measure of node per window (from ns, to ns), named name_0, name_1 and on."""
    return [f"meas tran {name}_{index} {measure} {node} from={start:g}n to={stop:g}n" for index, (start, stop) in enumerate(windows)]


def over_windows(measured, name, count, pick):
    """The least or greatest (pick min or max) of the figures name_0 to name_{count - 1}."""
    return pick(measured[f"{name}_{index}"] for index in range(count))


def bench_main(argv, prog, description, work, measure):
    """The command line of a bench: measure(netlist, cell, corner, folder) gives the figures that it prints."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cell", help="cell to run, the subckt of the netlist")
    add_bench_options(parser, work)
    args = parser.parse_args(argv)
    try:
        corner_, netlist, folder = bench_setting(args, args.cell)
        figures = measure(netlist, args.cell, corner_, folder)
    except SpiceError as error:
        print(f"{args.cell}: cannot run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def spiceinit_lines():
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit has no compiled OSDI models")
    return [f"osdi '{path}'" for path in osdi] + ["set num_threads=1", "set ngbehavior=hsa"]


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return ngspice's standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        capture_output=True,
        text=True,
        env=environment,
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {path} (exit {result.returncode}); see {folder / (name + '.log')}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.I) and "error(s)" not in line.lower():
            raise SpiceError(f"ngspice reported an error on {path}: {line.strip()}")
    return result.stdout


def figures(text, expected):
    """The named figures that a run printed; every expected name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in expected:
            name = match[1].lower()
            if name in found:
                raise SpiceError(f"figure {name} printed twice")
            value = float(match[2])
            if not math.isfinite(value):
                raise SpiceError(f"figure {name} is {match[2]}")
            found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise SpiceError(f"figures missing from the run: {', '.join(missing)}")
    return found


def subckt_ports(netlist, cell, required):
    """The ports of subckt cell, in the netlist's order; each required port must be there."""
    try:
        lines = switchlevel.logical_lines(netlist)
    except switchlevel.NetlistError as error:
        raise SpiceError(str(error)) from None
    found = []
    for _, text in lines:
        tokens = text.split()
        if [token.lower() for token in tokens[:2]] == [".subckt", cell.lower()]:
            found.append(tokens[2:])
    if len(found) != 1:
        raise SpiceError(f"{netlist}: {'no' if not found else 'more than one'} subckt {cell}")
    ports = found[0]
    missing = [port for port in required if port.lower() not in {name.lower() for name in ports}]
    if missing:
        raise SpiceError(f"{netlist}: subckt {cell} has no port {', '.join(missing)}")
    return ports
