"""Sleep bench of a sleep cell with DATA at its inputs (design review R3): the cell wakes, DATA arrives,
SLEEP rises with the DATA still there, and SLEEP falls again. A gate gets A and B high; the register bit
gets KI and one rail's data input high, once for each rail. Prints the levels in percent of the supply
and the mean supply current in sleep, for signoff's sleep rows; the register's figures are the worst of
its two rails."""

import sys
from dataclasses import dataclass

from . import spice
from .entries import DREG_ACKNOWLEDGE, DREG_RAILS

EDGE_NS = 0.05

# a cell with state is bistable awake at NULL, so every cell starts asleep
WAKE_FIRST_NS = 1.0
DATA_AT_NS = 2.0
SLEEP_AT_NS = 6.0

# at slow_1p08V_125C ncl_th23s_1 takes at most 0.61 ns from an input or SLEEP edge at 50 % to its last
# node at 10 % or 90 % (0.36 ns from A to X, 0.16 ns from SLEEP to X low, 0.61 ns from SLEEP to N high
# and 0.61 ns from SLEEP falling to X high), so each window starts 2 ns after its edge
SETTLE_NS = 2.0

# the current in sleep is not yet leakage: the keeper keeps charging the nodes above the gating stack
# through the set devices, and that current dies away slowly (0.4 nA after 1 us at slow), so it is
# averaged over a fixed window, and SLEEP falls only after it
CURRENT_WINDOW_NS = (20.0, 50.0)
WAKE_AT_NS = SLEEP_AT_NS + CURRENT_WINDOW_NS[1] + SETTLE_NS
END_NS = WAKE_AT_NS + 2 * SETTLE_NS

GATE_PORTS = ("X", "A", "B", "SLEEP", "VDD", "VSS")
REGISTER_PORTS = tuple(output for _, output in DREG_RAILS) + tuple(data for data, _ in DREG_RAILS) + (DREG_ACKNOWLEDGE, "SLEEP", "VDD", "VSS")


@dataclass(frozen=True)
class Run:
    data: tuple
    output: str
    outputs: tuple
    nodes: tuple


def runs(ports):
    """The runs of the bench and the figures' prefix, from the cell's ports."""
    names = {port.upper() for port in ports}
    if set(REGISTER_PORTS) <= names:
        outputs = tuple(output.lower() for _, output in DREG_RAILS)
        nodes = tuple(f"xdut.n{rail}" for rail in range(len(DREG_RAILS)))
        return "q", [
            Run((data.lower(), DREG_ACKNOWLEDGE.lower()), output.lower(), outputs, nodes) for data, output in DREG_RAILS
        ]
    if set(GATE_PORTS) <= names:
        return "x", [Run(("a", "b"), "x", ("x",), ("xdut.n",))]
    missing = sorted(set(GATE_PORTS) - names)
    raise spice.SpiceError(f"ports {' '.join(ports)} are neither a sleep gate's nor the register bit's (no {', '.join(missing)})")


def windows():
    asleep = SLEEP_AT_NS + EDGE_NS / 2
    return {
        "awake": (DATA_AT_NS + EDGE_NS / 2 + SETTLE_NS, SLEEP_AT_NS),
        "asleep": (asleep + SETTLE_NS, WAKE_AT_NS),
        "supply": (asleep + CURRENT_WINDOW_NS[0], asleep + CURRENT_WINDOW_NS[1]),
        "woken": (WAKE_AT_NS + EDGE_NS / 2 + SETTLE_NS, END_NS),
    }


def measures(run):
    """(figure of this run, ngspice measure) pairs."""
    window = windows()
    span = lambda name: f"from={window[name][0]:g}n to={window[name][1]:g}n"
    lines = [("awake", f"min v({run.output}) {span('awake')}")]
    lines += [(f"asleep_{output}", f"max v({output}) {span('asleep')}") for output in run.outputs]
    lines += [(f"held_{index}", f"min v({node}) {span('asleep')}") for index, node in enumerate(run.nodes)]
    lines += [("supply", f"avg i(vvdd) {span('supply')}"), ("woken", f"min v({run.output}) {span('woken')}")]
    return lines


def deck(netlist, cell, corner, ports, run):
    vdd = corner.vdd
    sleep = [(0, 1), (WAKE_FIRST_NS, 0), (SLEEP_AT_NS, 1), (WAKE_AT_NS, 0)]
    lines = spice.deck_head(f"sleep of {cell} with {' '.join(run.data).upper()} high at {corner.name}", corner, netlist, cell, ports)
    for port in ports:
        name = port.lower()
        if name == "sleep":
            lines.append(f"vsleep sleep 0 {spice.steps(sleep, vdd, EDGE_NS)}")
        elif name in run.data:
            lines.append(f"v{name} {name} 0 {spice.steps([(0, 0), (DATA_AT_NS, 1)], vdd, EDGE_NS)}")
        elif name in run.outputs:
            lines.append(f"c{name} {name} 0 5f")
        elif name not in ("vdd", "vss"):
            lines.append(f"v{name} {name} 0 0")
    lines += [".control", f"tran 10p {END_NS:g}n"]
    lines += [f"meas tran {name} {measure}" for name, measure in measures(run)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def combine(prefix, results, vdd):
    """The bench's figures from each run's measures: the lowest levels and the highest level and current."""
    percent = lambda volts: 100 * volts / vdd
    level = lambda key, pick: percent(pick(value for result in results for name, value in result.items() if name.startswith(key)))

    # ngspice gives the current into the source at its positive terminal, so a supply that delivers reads negative
    supply = max(-result["supply"] for result in results) * 1e9
    return {
        f"{prefix}_awake_pct": level("awake", min),
        f"{prefix}_asleep_pct": level("asleep_", max),
        "n_asleep_pct": level("held_", min),
        "supply_na": supply,
        f"{prefix}_woken_pct": level("woken", min),
    }


def measure(netlist, cell, corner, folder):
    ports = spice.subckt_ports(netlist, cell, ("SLEEP", "VDD", "VSS"))
    prefix, planned = runs(ports)
    results = []
    for index, run in enumerate(planned):
        output = spice.run(deck(netlist, cell, corner, ports, run), folder / f"run{index}", "sleep")
        results.append(spice.figures(output, [name for name, _ in measures(run)]))
    return combine(prefix, results, corner.vdd)


def main(argv=None):
    return spice.bench_main(argv, "python3 -m ncl.sleep_check", __doc__, "build/bench/sleep", measure)


if __name__ == "__main__":
    sys.exit(main())
