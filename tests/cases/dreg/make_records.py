"""Writes runs/ncl_dregs_1.CORNER.json, made-up figures in the characteriser's record form.

Run from the repository: .venv/bin/python tests/cases/dreg/make_records.py
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from ncl import characterise, spice  # noqa: E402

GENERATOR = "tests/cases/dreg/make_records.py"
CELL = "ncl_dregs_1"
SLEWS_NS = [0.0186, 0.0966, 0.6408]
LOADS_PF = [0.001, 0.0234, 0.108]

# delay at slew 0.0966 ns and load 0.0234 pF; the slowest set is KI to Q1 at typ and D0 to Q0 at slow
POINT_DELAYS = {
    "typ_1p20V_25C": {
        ("D0", "rise", "Q0"): 0.20, ("D1", "rise", "Q1"): 0.22, ("KI", "rise", "Q0"): 0.25, ("KI", "rise", "Q1"): 0.27,
        ("SLEEP", "rise", "Q0"): 0.10, ("SLEEP", "rise", "Q1"): 0.11,
        ("SLEEP", "fall", "Q0"): 0.40, ("SLEEP", "fall", "Q1"): 0.41,
    },
    "slow_1p08V_125C": {
        ("D0", "rise", "Q0"): 0.60, ("D1", "rise", "Q1"): 0.55, ("KI", "rise", "Q0"): 0.50, ("KI", "rise", "Q1"): 0.52,
        ("SLEEP", "rise", "Q0"): 0.20, ("SLEEP", "rise", "Q1"): 0.21,
        ("SLEEP", "fall", "Q0"): 0.90, ("SLEEP", "fall", "Q1"): 0.91,
    },
}
# the largest data pin is KI at typ and D1 at slow; SLEEP is larger still but is no data pin
CAPACITANCE_PF = {
    "typ_1p20V_25C": {"D0": 0.0030, "D1": 0.0031, "KI": 0.0042, "SLEEP": 0.0060},
    "slow_1p08V_125C": {"D0": 0.0032, "D1": 0.0045, "KI": 0.0040, "SLEEP": 0.0065},
}
# asleep at NULL, the highest asleep state (D0 and KI high) and awake at NULL; every other state lies below
LEAKAGE_PW = {
    "typ_1p20V_25C": {"asleep": 50.0, "highest": 95.0, "awake": 120.0, "others": (60.0, 1.0)},
    "slow_1p08V_125C": {"asleep": 300.0, "highest": 700.0, "awake": 800.0, "others": (400.0, 10.0)},
}
NULL = {"D0": 0, "D1": 0, "KI": 0}
HIGHEST = {"D0": 1, "D1": 0, "KI": 1, "SLEEP": 1}


def grid(point, step_slew, step_load):
    return [[round(point + (row - 1) * step_slew + (column - 1) * step_load, 6) for column in range(len(LOADS_PF))]
            for row in range(len(SLEWS_NS))]


def leakage_power(corner, index, inputs, state):
    figures = LEAKAGE_PW[corner]
    if inputs == dict(NULL, SLEEP=1):
        return figures["asleep"]
    if inputs == HIGHEST:
        return figures["highest"]
    if inputs == dict(NULL, SLEEP=0) and state == 0:
        return figures["awake"]
    base, step = figures["others"]
    return base + step * index


def record(corner, cells):
    cell = characterise.behaviour(CELL, cells)
    process, vdd, temperature = spice.CORNERS[corner]
    arcs = []
    for key, found in sorted(characterise.arcs(cell).items()):
        arc = found[0]
        point = POINT_DELAYS[corner][key]
        arcs.append({
            "pin": arc.pin,
            "output": arc.output,
            "input_edge": arc.input_edge,
            "output_edge": arc.output_edge,
            "from": arc.label(),
            "state": arc.state,
            "delay_ns": grid(point, 0.05, 0.02),
            "transition_ns": grid(point * 0.8, 0.04, 0.03),
            "energy_pj": grid(0.004, 0.001, 0.0005),
        })
    capacitance = {pin: {"rise": value * 1.02, "fall": value * 0.98, "range": [value * 0.9, value * 1.1], "value": value}
                   for pin, value in CAPACITANCE_PF[corner].items()}
    leakage = []
    for index, (inputs, state) in enumerate(characterise.stable_states(cell)):
        power = leakage_power(corner, index, inputs, state)
        leakage.append({"inputs": inputs, "state": state, "outputs": cell.out(state),
                        "current_na": round(power / vdd / 1000, 6), "power_pw": power})
    return {
        "generator": GENERATOR,
        "cell": CELL,
        "corner": corner,
        "process": process,
        "vdd": vdd,
        "temperature": temperature,
        "netlist": f"build/extracted/{CELL}.spice",
        "slews_ns": SLEWS_NS,
        "loads_pf": LOADS_PF,
        "arcs": arcs,
        "side_search": [],
        "capacitance_pf": capacitance,
        "leakage": leakage,
        "ngspice_runs": 0,
        "cpu_seconds": 0.0,
        "wall_seconds": 0.0,
    }


def main():
    for corner in POINT_DELAYS:
        path = HERE / "runs" / f"{CELL}.{corner}.json"
        path.write_text(json.dumps(record(corner, HERE / "cells.toml"), indent=1) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
