"""Hold of a sleep register bit through a partial NULL (design review R2): with Qr set, KI falls while Dr
stays high, and Qr must stay high without hold0 fighting the feedback NMOS."""

import argparse
import sys
from pathlib import Path

from . import spice
from .entries import DREG_ACKNOWLEDGE, DREG_RAILS

CELL = "ncl_dregs_1"
CORNER = "slow_1p08V_125C"
REQUIRED_PORTS = tuple(output for _, output in DREG_RAILS) + tuple(data for data, _ in DREG_RAILS) + (DREG_ACKNOWLEDGE, "SLEEP", "VDD", "VSS")

# at slow_1p08V_125C the pre-layout cell takes 0.36 ns from KI to Qr at 90 %, and with the hold gate
# shorted Q0 falls to 10 % 0.51 ns after KI falls, so 2 ns between edges leaves over three times that
SETTLE_NS = 2.0

# sleep releases the outputs at NULL, then Dr and KI set Qr and KI falls with Dr still high
WAKE_AT_NS = SETTLE_NS
DATA_AT_NS = 2 * SETTLE_NS
ACKNOWLEDGE_AT_NS = 3 * SETTLE_NS
ACKNOWLEDGE_FALLS_AT_NS = 4 * SETTLE_NS
EDGE_NS = 0.05

# the held state is bistable, so a .op could land on either side; the bench runs a transient through
# the sequence instead and reads the state at its end. The current is averaged over the last window
# because a single point of a branch current carries the integrator's ringing.
END_NS = ACKNOWLEDGE_FALLS_AT_NS + 5 * SETTLE_NS
WINDOW_NS = 2.0

# with Qr held and KI low the clean pre-layout cell draws 9.7 nA at slow_1p08V_125C, 7.3 nA at typ and
# 6.7 nA at fast over that window, most of it still dying away after KI falls (1.9 nA at slow 90 ns
# after). The bound is ten times the slow figure, still far under the microamperes that hold0 and the
# feedback NMOS draw when they conduct together.
SUPPLY_BOUND_NA = 100.0

MARGIN = 0.1


def probes(rail):
    """(figure, limit, ngspice measure) of one rail's run, in the order of its failure lines; N is only reported."""
    data, output = DREG_RAILS[rail]
    other = DREG_RAILS[1 - rail][1]
    before = ACKNOWLEDGE_FALLS_AT_NS - 0.1
    return (
        (f"{output.lower()}_set", "high", f"find v({output.lower()}) at={before:g}n"),
        (f"{output.lower()}_held", "high", f"find v({output.lower()}) at={END_NS:g}n"),
        (f"{other.lower()}_low", "low", f"find v({other.lower()}) at={END_NS:g}n"),
        (f"n{rail}_held", None, f"find v(xdut.n{rail}) at={END_NS:g}n"),
        (f"supply_current_{data.lower()}", "current", f"avg i(vvdd) from={END_NS - WINDOW_NS:g}n to={END_NS:g}n"),
    )


def headlines(rail):
    data, output = DREG_RAILS[rail]
    other = DREG_RAILS[1 - rail][1]
    state = f"with {DREG_ACKNOWLEDGE} low and {data} high"
    return {
        f"{output.lower()}_set": f"{output} is not set by {data} and {DREG_ACKNOWLEDGE}, so the bench is not live",
        f"{output.lower()}_held": f"{output} does not hold {state}",
        f"{other.lower()}_low": f"{other} rises {state}",
        f"supply_current_{data.lower()}": f"hold0 fights the feedback {state}",
    }


HEADLINES = {**headlines(0), **headlines(1)}
LIMITS = {name: limit for rail in range(len(DREG_RAILS)) for name, limit, _ in probes(rail)}


def steps(points, vdd):
    """A PWL of (time ns, level 0 or 1) steps from 0 ns, with EDGE_NS edges."""
    pieces = [f"0 {points[0][1] * vdd:g}"]
    for (_, before), (time, level) in zip(points, points[1:]):
        pieces.append(f"{time:g}n {before * vdd:g} {time + EDGE_NS:g}n {level * vdd:g}")
    return f"pwl({' '.join(pieces)})"


def deck(netlist, cell, corner, ports, rail):
    data = DREG_RAILS[rail][0]
    waves = {
        "sleep": [(0, 1), (WAKE_AT_NS, 0)],
        data.lower(): [(0, 0), (DATA_AT_NS, 1)],
        DREG_ACKNOWLEDGE.lower(): [(0, 0), (ACKNOWLEDGE_AT_NS, 1), (ACKNOWLEDGE_FALLS_AT_NS, 0)],
    }
    outputs = {output.lower() for _, output in DREG_RAILS}
    lines = spice.deck_head(f"{cell} holding {DREG_RAILS[rail][1]} with {DREG_ACKNOWLEDGE} low and {data} high at {corner.name}",
                            corner, netlist, cell, ports)
    for port in ports:
        name = port.lower()
        if name in waves:
            lines.append(f"v{name} {name} 0 {steps(waves[name], corner.vdd)}")
        elif name in outputs:
            lines.append(f"c{name} {name} 0 5f")
        elif name not in ("vdd", "vss"):
            lines.append(f"v{name} {name} 0 0")
    lines += [".control", f"tran 10p {END_NS:g}n"]
    lines += [f"meas tran {name} {measure}" for name, _, measure in probes(rail)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(measured, vdd):
    """Failures, one line each, in the order of the probes; an empty list passes."""
    high, low = (1 - MARGIN) * vdd, MARGIN * vdd
    failures = []
    for name, limit in LIMITS.items():
        value = measured[name]
        if limit == "high" and value <= high:
            failures.append(f"{name} = {value:.3f} V, not above {high:.3f} V")
        elif limit == "low" and value >= low:
            failures.append(f"{name} = {value:.3f} V, not below {low:.3f} V")
        elif limit == "current" and value >= SUPPLY_BOUND_NA:
            failures.append(f"{name} = {value:.2f} nA, not below {SUPPLY_BOUND_NA:g} nA")
    return failures


def check(netlist, cell, corner_name, folder):
    corner = spice.corner(corner_name)
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"no netlist {netlist}")
    ports = spice.subckt_ports(netlist, cell, REQUIRED_PORTS)
    measured = {}
    for rail in range(len(DREG_RAILS)):
        output = spice.run(deck(netlist, cell, corner, ports, rail), Path(folder) / f"rail{rail}", "register")
        names = [name for name, _, _ in probes(rail)]
        figures = spice.figures(output, names)
        current = names[-1]

        # ngspice gives the current into the source at its positive terminal, so a supply that delivers reads negative
        figures[current] = -figures[current] * 1e9
        measured.update(figures)
    return measured, judge(measured, corner.vdd)


def describe(measured):
    return ", ".join(
        f"{name} {value:.3g} nA" if LIMITS[name] == "current" else f"{name} {value:.4g} V" for name, value in measured.items()
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ncl.register_check",
        description=__doc__,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--corner", action="append", default=None, help=f"{CORNER} by default; may be given again")
    parser.add_argument("--work", default="build/register_check")
    args = parser.parse_args(argv)

    failed = False
    for corner_name in args.corner or [CORNER]:
        try:
            measured, failures = check(args.netlist, args.cell, corner_name, Path(args.work) / args.cell / corner_name)
        except spice.SpiceError as error:
            print(f"{args.cell} {corner_name}: cannot run: {error}")
            failed = True
            continue
        for failure in failures:
            print(f"{args.cell}: {HEADLINES[failure.split(' ')[0]]} ({failure} at {corner_name})")
        print(f"{args.cell} {corner_name}: {'fail' if failures else 'pass'} ({describe(measured)})")
        failed |= bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
