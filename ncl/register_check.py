"""Hold bench of the sleep register bit through a partial NULL (design review R2): with Qr set by Dr and KI,
either KI falls while Dr stays high or Dr falls while KI stays high, and Qr must hold without hold0
fighting the feedback NMOS. Runs each rail in both orders and prints the worst of the four runs, in
percent of the supply and in nA, for signoff's hold rows."""

import sys

from . import spice
from .entries import DREG_ACKNOWLEDGE, DREG_RAILS

REQUIRED_PORTS = tuple(output for _, output in DREG_RAILS) + tuple(data for data, _ in DREG_RAILS) + (DREG_ACKNOWLEDGE, "SLEEP", "VDD", "VSS")
ORDERS = ("ki_first", "d_first")
EDGE_NS = 0.05

# at slow_1p08V_125C the pre-layout cell takes 0.36 ns from KI to Qr at 90 %, and with the hold gate
# shorted Q0 falls to 10 % 0.51 ns after KI falls, so 2 ns between edges leaves over three times that
WAKE_AT_NS = 1.0
DATA_AT_NS = 2.0
ACKNOWLEDGE_AT_NS = 4.0
FALLS_AT_NS = 6.0
SETTLE_NS = 2.0
END_NS = FALLS_AT_NS + 10.0

# the held state is bistable, so the bench runs a transient through the sequence rather than a .op.
# The current is averaged over the last 2 ns of the hold, because the current of the set edge is still
# dying away after the fall (1.9 nA at slow 90 ns after KI falls on the pre-layout cell).
CURRENT_FROM_NS = END_NS - 2.0


def deck(netlist, cell, corner, ports, rail, order):
    data, output = (name.lower() for name in DREG_RAILS[rail])
    acknowledge = DREG_ACKNOWLEDGE.lower()
    falling = acknowledge if order == "ki_first" else data
    waves = {"sleep": [(0, 1), (WAKE_AT_NS, 0)], data: [(0, 0), (DATA_AT_NS, 1)], acknowledge: [(0, 0), (ACKNOWLEDGE_AT_NS, 1)]}
    waves[falling] = waves[falling] + [(FALLS_AT_NS, 0)]
    outputs = {name.lower() for _, name in DREG_RAILS}
    lines = spice.deck_head(f"{cell} holding {output.upper()} after {falling.upper()} falls at {corner.name}", corner, netlist, cell, ports)
    for port in ports:
        name = port.lower()
        if name in waves:
            lines.append(f"v{name} {name} 0 {spice.steps(waves[name], corner.vdd, EDGE_NS)}")
        elif name in outputs:
            lines.append(f"c{name} {name} 0 5f")
        elif name not in ("vdd", "vss"):
            lines.append(f"v{name} {name} 0 0")
    other = DREG_RAILS[1 - rail][1].lower()
    held = f"from={FALLS_AT_NS + EDGE_NS / 2 + SETTLE_NS:g}n to={END_NS:g}n"
    lines += [
        ".control",
        f"tran 10p {END_NS:g}n",
        f"meas tran held min v({output}) {held}",
        f"meas tran other max v({other}) {held}",
        f"meas tran supply avg i(vvdd) from={CURRENT_FROM_NS:g}n to={END_NS:g}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def combine(results, vdd):
    """The bench's figures from each (rail, order) run: the lowest held level, the highest other level and current."""
    percent = lambda volts: 100 * volts / vdd
    figures = {f"q_held_{order}_pct": percent(min(result["held"] for (_, run_order), result in results.items() if run_order == order))
               for order in ORDERS}
    figures["q_other_pct"] = percent(max(result["other"] for result in results.values()))

    # ngspice gives the current into the source at its positive terminal, so a supply that delivers reads negative
    figures["supply_na"] = max(-result["supply"] for result in results.values()) * 1e9
    return figures


def measure(netlist, cell, corner, folder):
    ports = spice.subckt_ports(netlist, cell, REQUIRED_PORTS)
    results = {}
    for rail in range(len(DREG_RAILS)):
        for order in ORDERS:
            output = spice.run(deck(netlist, cell, corner, ports, rail, order), folder / f"rail{rail}_{order}", "hold")
            results[(rail, order)] = spice.figures(output, ["held", "other", "supply"])
    return combine(results, corner.vdd)


def main(argv=None):
    return spice.bench_main(argv, "python3 -m ncl.register_check", __doc__, "build/bench/hold", measure)


if __name__ == "__main__":
    sys.exit(main())
