"""Sleep of an SMTNCL cell with DATA at its inputs, on its extracted netlist (design review R3)."""

import argparse
import sys
from pathlib import Path

from . import spice

DATA_AT_NS = 1.0
SLEEP_AT_NS = 4.0
WAKE_AT_NS = 54.0
EDGE_NS = 0.05

# at slow_1p08V_125C the clean ncl_th23s_1 takes at most 0.61 ns from an input or SLEEP edge at 50 % to
# its last node at 10 % or 90 % (0.36 ns from A to X, 0.16 ns from SLEEP to X low, 0.61 ns from SLEEP to N
# high and 0.61 ns from SLEEP falling to X high), so 2 ns leaves over three times that
SETTLE_NS = 2.0
END_NS = WAKE_AT_NS + 2 * SETTLE_NS

# the current in sleep is not yet leakage: the keeper keeps charging the node above the gating stack
# through the set devices, and that current dies away slowly (0.4 nA after 1 us at slow). Averaged from
# 20 ns after the edge to the end of the sleep the clean cell draws 6.2 nA at slow, 5.0 nA at typ and
# 4.3 nA at fast, so the bound is three times the slow figure, still far under a crowbar path's microamperes.
CURRENT_FROM_NS = 20.0
SUPPLY_BOUND_NA = 20.0

MARGIN = 0.1
REQUIRED_PORTS = ("X", "A", "B", "SLEEP", "VDD", "VSS")

# (figure, from ns, to ns, node, measure), in the order of the failure lines
PROBES = (
    ("x_awake", DATA_AT_NS + EDGE_NS / 2 + SETTLE_NS, SLEEP_AT_NS, "v(x)", "min"),
    ("n_asleep", SLEEP_AT_NS + EDGE_NS / 2 + SETTLE_NS, WAKE_AT_NS, "v(xdut.n)", "min"),
    ("x_asleep", SLEEP_AT_NS + EDGE_NS / 2 + SETTLE_NS, WAKE_AT_NS, "v(x)", "max"),
    ("supply_current", SLEEP_AT_NS + EDGE_NS / 2 + CURRENT_FROM_NS, WAKE_AT_NS, "i(vvdd)", "avg"),
    ("x_woken", WAKE_AT_NS + EDGE_NS / 2 + SETTLE_NS, END_NS, "v(x)", "min"),
)
HEADLINES = {
    "x_awake": "X is not high before SLEEP, so the bench is not live",
    "n_asleep": "N floats in sleep with DATA at the inputs",
    "x_asleep": "X is not pulled low in sleep",
    "supply_current": "the supply current in sleep is over its bound",
    "x_woken": "X does not come back high after sleep with DATA at the inputs",
}


def pulse(start, stop, vdd):
    return f"pwl(0 0 {start:g}n 0 {start + EDGE_NS:g}n {vdd:g} {stop:g}n {vdd:g} {stop + EDGE_NS:g}n 0)"


def deck(netlist, cell, corner, ports):
    vdd = corner.vdd
    lines = spice.deck_head(f"sleep of {cell} with DATA at {corner.name}", corner, netlist, cell, ports)
    for port in ports:
        name = port.lower()
        if name in ("a", "b"):
            lines.append(f"v{name} {name} 0 {pulse(DATA_AT_NS, END_NS + 1, vdd)}")
        elif name == "sleep":
            lines.append(f"vsleep sleep 0 {pulse(SLEEP_AT_NS, WAKE_AT_NS, vdd)}")
        elif name not in ("x", "vdd", "vss"):
            lines.append(f"v{name} {name} 0 0")
    lines += ["cx x 0 5f", ".control", f"tran 10p {END_NS:g}n"]
    for name, start, stop, node, measure in PROBES:
        lines.append(f"meas tran {name} {measure} {node} from={start:g}n to={stop:g}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(measured, vdd):
    """Failures, one line each, in the order of PROBES; an empty list passes."""
    high, low = (1 - MARGIN) * vdd, MARGIN * vdd
    failures = []
    for name in ("x_awake", "n_asleep", "x_woken"):
        if measured[name] < high:
            failures.append((name, f"{name} = {measured[name]:.3f} V, below {high:.3f} V"))
    if measured["x_asleep"] >= low:
        failures.append(("x_asleep", f"x_asleep = {measured['x_asleep']:.3f} V, not below {low:.3f} V"))
    if measured["supply_current"] >= SUPPLY_BOUND_NA:
        failures.append(("supply_current", f"supply_current = {measured['supply_current']:.2f} nA, not below {SUPPLY_BOUND_NA:g} nA"))
    order = [name for name, *_ in PROBES]
    return [text for _, text in sorted(failures, key=lambda failure: order.index(failure[0]))]


def check(netlist, cell, corner_name, folder):
    corner = spice.corner(corner_name)
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"no extracted netlist {netlist}")
    ports = spice.subckt_ports(netlist, cell, REQUIRED_PORTS)
    output = spice.run(deck(netlist, cell, corner, ports), folder, "sleep")
    measured = spice.figures(output, [name for name, *_ in PROBES])

    # ngspice gives the current into the source at its positive terminal, so a supply that delivers reads negative
    measured["supply_current"] = -measured["supply_current"] * 1e9
    return measured, judge(measured, corner.vdd)


def describe(measured):
    return ", ".join(
        f"{name} {value:.3g} nA" if name == "supply_current" else f"{name} {value:.4g} V" for name, value in measured.items()
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ncl.sleep_check",
        description=__doc__,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", default=None, help="slow_1p08V_125C by default; may be given again")
    parser.add_argument("--netlist", default=None, help="build/extracted/CELL.spice by default")
    parser.add_argument("--work", default="build/sleep_check")
    args = parser.parse_args(argv)
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"

    failed = False
    for corner_name in args.corner or ["slow_1p08V_125C"]:
        try:
            measured, failures = check(netlist, args.cell, corner_name, Path(args.work) / args.cell / corner_name)
        except spice.SpiceError as error:
            print(f"{args.cell} {corner_name}: cannot run: {error}")
            failed = True
            continue
        for failure in failures:
            headline = HEADLINES[failure.split(" ")[0]]
            print(f"{args.cell}: {headline} ({failure} at {corner_name})")
        print(f"{args.cell} {corner_name}: {'fail' if failures else 'pass'} ({describe(measured)})")
        failed |= bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
