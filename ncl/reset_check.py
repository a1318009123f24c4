"""Reset of a static cell with RESET_B, on its extracted netlist: RESET_B low forces NULL, high releases it."""

import argparse
import sys
from pathlib import Path

from . import spice

# (time ns, A and B, RESET_B): DATA arrives while reset, reset is released into DATA,
# DATA is reset while held, then NULL and DATA again after the release
SEQUENCE = ((0, 0, 0), (2, 1, 0), (5, 1, 1), (9, 1, 0), (13, 0, 0), (15, 0, 1), (19, 1, 1))
# (figure, time ns, node, held high)
PROBES = (
    ("x_reset_with_data", 4.5, "x", False),
    ("n_reset_with_data", 4.5, "xdut.n", True),
    ("x_released_into_data", 8.5, "x", True),
    ("x_reset_while_held", 12.5, "x", False),
    ("n_reset_while_held", 12.5, "xdut.n", True),
    ("x_released_into_null", 18.5, "x", False),
    ("x_data_after_release", 22.5, "x", True),
)
MARGIN = 0.1
EDGE_NS = 0.05


def waveform(column, vdd):
    points = []
    level = 0.0
    for time, *values in SEQUENCE:
        target = values[column] * vdd
        if time == 0:
            level = target
            points.append((0.0, level))
            continue
        points.append((time, level))
        points.append((time + EDGE_NS, target))
        level = target
    return " ".join(f"{time:g}n {value:g}" for time, value in points)


def deck(netlist, cell, corner):
    vdd = corner.vdd
    lines = spice.deck_head(f"reset of {cell} at {corner.name}", corner, netlist, cell, ("X", "A", "B", "RESET_B", "VDD", "VSS")) + [
        f"va a 0 pwl({waveform(0, vdd)})",
        f"vb b 0 pwl({waveform(0, vdd)})",
        f"vr reset_b 0 pwl({waveform(1, vdd)})",
        "cx x 0 5f",
        ".control",
        "tran 10p 23n",
    ]
    for name, time, node, _ in PROBES:
        lines.append(f"meas tran {name} find v({node}) at={time}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(measured, vdd):
    """Failures, one line each; an empty list passes."""
    failures = []
    for name, _, _, high in PROBES:
        value = measured[name]
        if high and value < (1 - MARGIN) * vdd:
            failures.append(f"{name} = {value:.3f} V, below {(1 - MARGIN) * vdd:.3f} V")
        if not high and value > MARGIN * vdd:
            failures.append(f"{name} = {value:.3f} V, above {MARGIN * vdd:.3f} V")
    return failures


def check(netlist, cell, corner_name, folder):
    corner = spice.corner(corner_name)
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"no extracted netlist {netlist}")
    output = spice.run(deck(netlist, cell, corner), folder, "reset")
    measured = spice.figures(output, [name for name, *_ in PROBES])
    return measured, judge(measured, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.reset_check")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", action="append", default=None)
    parser.add_argument("--work", default="build/reset")
    args = parser.parse_args(argv)
    failed = False
    for corner_name in args.corner or ["typ_1p20V_25C", "slow_1p08V_125C"]:
        try:
            measured, failures = check(args.netlist, args.cell, corner_name, Path(args.work) / args.cell / corner_name)
        except spice.SpiceError as error:
            print(f"{args.cell} {corner_name}: cannot run: {error}")
            failed = True
            continue
        values = ", ".join(f"{name} {value:.3f}" for name, value in measured.items())
        print(f"{args.cell} {corner_name}: {'fail' if failures else 'pass'} ({values})")
        for failure in failures:
            print(f"  {failure}")
        failed |= bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
