import subprocess
import sys
from pathlib import Path

import pytest

from ncl import datasheet
from ncl.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CELLS = CASES / "cells.toml"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

# hand-made figures of tests/cases/datasheet/runs
TH23_TYP_LEAKAGE = [40.0, 60.0, 70.0, 80.0, 90.0, 100.0, 110.0, 120.0, 130.0, 150.0, 260.0]
TH23_SLOW_LEAKAGE = [300.0, 420.0, 380.0, 500.0, 610.0, 450.0, 700.0, 520.0, 410.0, 390.0, 920.0]


def load(cell, corner, folder="runs"):
    return datasheet.load_run(CASES / folder, cell, corner, CELLS)


def write_pages(folder, out):
    return subprocess.run([sys.executable, "-m", "ncl.datasheet", "--characterised", str(CASES / folder),
                           "--out", str(out), "--cells", str(CELLS), "--lef", str(CASES / "lef"), "ncl_th23_1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# bad inputs

@pytest.mark.parametrize("cell, corner, message", [
    ("sg13g2_and2_1", TYP, "missing"),
    ("ncl_th23_1", TYP, "not valid JSON"),
    ("ncl_th23_1", SLOW, "holds corner typ_1p20V_25C, expected slow_1p08V_125C"),
    ("sg13g2_or2_1", TYP, "loads_pf has no point at 0.0234"),
    ("sg13g2_and2_1", SLOW, "leakage covers 3 states, the cell has 4 stable states"),
    ("sg13g2_or2_1", SLOW, "not a finite number"),
])
def test_bad_run_fails_naming_the_file(cell, corner, message):
    path = CASES / "broken" / f"{cell}.{corner}.json"
    with pytest.raises(DatasheetError) as caught:
        load(cell, corner, "broken")
    assert str(caught.value).startswith(f"{path}: ")
    assert message in str(caught.value)


def test_cli_fails_and_writes_nothing_on_a_truncated_run(tmp_path):
    result = write_pages("broken", tmp_path)
    assert result.returncode == 1
    assert str(CASES / "broken" / "ncl_th23_1.typ_1p20V_25C.json") in result.stderr
    assert not list(tmp_path.iterdir())


# picks

@pytest.mark.parametrize("corner, edge, pin, delay", [
    (TYP, "rise", "A", 0.30),
    (TYP, "fall", "B", 0.35),
    (SLOW, "rise", "C", 0.60),
    (SLOW, "fall", "A", 0.70),
])
def test_worst_input_at_the_stated_point(corner, edge, pin, delay):
    run = load("ncl_th23_1", corner)
    arc, found = datasheet.worst_input(run, ("A", "B", "C"), edge)
    assert (arc.pin, arc.output_edge) == (pin, edge)
    assert found == pytest.approx(delay)


@pytest.mark.parametrize("corner, pin, edge, worst", [
    (TYP, "A", "rise", (1.9, 0.0186, 0.108)),
    (TYP, "B", "rise", (0.4, 0.0966, 0.108)),
    (SLOW, "C", "fall", (2.4, 0.0186, 0.108)),
])
def test_worst_over_the_table(corner, pin, edge, worst):
    run = load("ncl_th23_1", corner)
    (arc,) = [arc for arc in run.arcs if (arc.pin, arc.input_edge) == (pin, edge)]
    assert datasheet.worst_over_table(run, arc) == pytest.approx(worst)


@pytest.mark.parametrize("corner, pin, value", [(TYP, "C", 0.004), (SLOW, "A", 0.005)])
def test_largest_pin_capacitance(corner, pin, value):
    assert datasheet.largest_pin(load("ncl_th23_1", corner), ("A", "B", "C")) == (pin, pytest.approx(value))


# ratios and leakage

@pytest.mark.parametrize("corner, rise, fall, capacitance, leakage", [
    (TYP, (0.30 / 0.16, "A"), (0.35 / 0.14, "B"), (0.004 / 0.0025, "C"), 110.0 / 105.0),
    (SLOW, (0.60 / 0.25, "C"), (0.70 / 0.28, "A"), (0.005 / 0.0024, "A"), sum(TH23_SLOW_LEAKAGE) / 11 / 625.0),
])
def test_ratio_against_and2_at_the_same_corner(corner, rise, fall, capacitance, leakage):
    ratios = datasheet.headline(load("ncl_th23_1", corner), load("sg13g2_and2_1", corner), ("A", "B", "C"), ("A", "B"))
    assert ratios["delay_rise"] == (pytest.approx(rise[0]), rise[1])
    assert ratios["delay_fall"] == (pytest.approx(fall[0]), fall[1])
    assert ratios["capacitance"] == (pytest.approx(capacitance[0]), capacitance[1])
    assert ratios["leakage"][0] == pytest.approx(leakage)


def test_ratio_refuses_another_corner():
    with pytest.raises(DatasheetError, match="different corners"):
        datasheet.headline(load("ncl_th23_1", TYP), load("sg13g2_and2_1", SLOW), ("A", "B", "C"), ("A", "B"))


@pytest.mark.parametrize("corner, powers", [(TYP, TH23_TYP_LEAKAGE), (SLOW, TH23_SLOW_LEAKAGE)])
def test_leakage_mean_is_over_every_state(corner, powers):
    run = load("ncl_th23_1", corner)
    mean, lowest, highest = datasheet.leakage_summary(run)
    assert len(run.leakage) == len(powers) == 11
    assert mean == pytest.approx(sum(powers) / len(powers))
    assert lowest[1] == min(powers) and highest[1] == max(powers)


def test_leakage_names_the_extreme_states():
    _, lowest, highest = datasheet.leakage_summary(load("ncl_th23_1", TYP))
    assert lowest == ("A=0 B=0 C=0, X=0", 40.0)
    assert highest == ("A=1 B=1 C=1, X=1", 260.0)


# page

def test_page_headline_and_runs(tmp_path):
    result = write_pages("runs", tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "ncl_th23_1.rst").read_text()
    assert text.startswith(".. generated by ncl.datasheet ")

    rows = text.split("   * - typ_1p20V_25C\n", 1)[1].split("   * - slow_1p08V_125C\n", 1)[0]
    assert [line.strip() for line in rows.splitlines()] == [
        f"- {0.30 / 0.16:.2f} (A)", f"- {0.35 / 0.14:.2f} (B)", f"- {0.004 / 0.0025:.2f} (C)", f"- {110.0 / 105.0:.2f}"]

    for cell in ("ncl_th23_1", "sg13g2_and2_1", "sg13g2_or2_1"):
        for corner in (TYP, SLOW):
            path = CASES / "runs" / f"{cell}.{corner}.json"
            command = (f"python3 -m ncl.characterise --cell {cell} --corner {corner} "
                       f"--netlist build/extracted/{cell}.spice --out {path}")
            assert f"- ``{path}`` from ``{command}``" in text
