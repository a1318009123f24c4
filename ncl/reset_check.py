"""Reset bench of a static cell with RESET_B (design review R1): DATA arrives while RESET_B is low, RESET_B
rises into it, and RESET_B falls again while the cell holds DATA. Prints the lowest and highest levels, in
percent of the supply, for signoff's reset rows: of X and N for a cell with output X, of Y for an inverting
cell, whose NULL is Y high."""

import sys

from . import spice

EDGE_NS = 0.05

# (time ns, A and B, RESET_B)
SEQUENCE = ((0, 0, 0), (2, 1, 0), (5, 1, 1), (9, 1, 0))
END_NS = 13.0

# at slow_1p08V_125C the cell takes under 0.4 ns from RESET_B at 50 % to X at 10 % or 90 % into 5 fF,
# so each window starts 2 ns after its edge
SETTLE_NS = 2.0
RESET_WINDOWS = ((2 + SETTLE_NS, 5), (9 + SETTLE_NS, END_NS))
RELEASED_WINDOWS = ((5 + SETTLE_NS, 9),)

REQUIRED_PORTS = ("A", "B", "RESET_B", "VDD", "VSS")

# (measure, ngspice measure, node, windows), by output
MEASURES = {
    "x": (
        ("x_reset", "max", "v(x)", RESET_WINDOWS),
        ("n_reset", "min", "v(xdut.n)", RESET_WINDOWS),
        ("x_released", "min", "v(x)", RELEASED_WINDOWS),
    ),
    "y": (
        ("y_reset", "min", "v(y)", RESET_WINDOWS),
        ("y_released", "max", "v(y)", RELEASED_WINDOWS),
    ),
}


def output_of(ports):
    """x or y, the cell's one output."""
    found = [port.lower() for port in ports if port.lower() in MEASURES]
    if len(found) != 1:
        raise spice.SpiceError(f"ports {' '.join(ports)} hold {'no' if not found else 'more than one'} output X or Y")
    return found[0]


def deck(netlist, cell, corner, ports):
    vdd = corner.vdd
    output = output_of(ports)
    waves = {
        "a": [(time, data) for time, data, _ in SEQUENCE],
        "b": [(time, data) for time, data, _ in SEQUENCE],
        "reset_b": [(time, reset) for time, _, reset in SEQUENCE],
    }
    lines = spice.deck_head(f"reset of {cell} at {corner.name}", corner, netlist, cell, ports)
    for port in ports:
        name = port.lower()
        if name in waves:
            lines.append(f"v{name} {name} 0 {spice.steps(waves[name], vdd, EDGE_NS)}")
        elif name == output:
            lines.append(f"c{name} {name} 0 5f")
        elif name not in ("vdd", "vss"):
            lines.append(f"v{name} {name} 0 0")
    lines += [".control", f"tran 10p {END_NS:g}n"]
    for name, measure, node, windows in MEASURES[output]:
        lines += spice.window_measures(name, measure, node, windows)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist, cell, corner, folder):
    """The bench's figures, in percent of the supply."""
    ports = spice.subckt_ports(netlist, cell, REQUIRED_PORTS)
    measures = MEASURES[output_of(ports)]
    printed = spice.run(deck(netlist, cell, corner, ports), folder, "reset")
    names = [f"{name}_{index}" for name, _, _, windows in measures for index in range(len(windows))]
    measured = spice.figures(printed, names)
    figures = {}
    for name, kind, _, windows in measures:
        figures[f"{name}_pct"] = 100 * spice.over_windows(measured, name, len(windows), max if kind == "max" else min) / corner.vdd
    return figures


def main(argv=None):
    return spice.bench_main(argv, "python3 -m ncl.reset_check", __doc__, "build/bench/reset", measure)


if __name__ == "__main__":
    sys.exit(main())
