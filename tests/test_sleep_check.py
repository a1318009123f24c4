import pytest

from conftest import ROOT, levels, locked_rows, outside, printed_figures
from ncl import sleep_check, spice

VDD = 1.2
ASLEEP = sleep_check.SLEEP_AT_NS + sleep_check.EDGE_NS / 2
SLEEP_WINDOW = sleep_check.windows()["asleep"]
GATE_ROWS = locked_rows("sleep_th23s")
REGISTER_ROWS = locked_rows("sleep_dregs")


def gate(folder, n_points, x_offset=((0, 0),), leak_na=0.0):
    """A stand-in for ncl_th23s_1: X is A less SLEEP plus an offset, N and the leak are set by the test."""
    path = folder / "gate.spice"
    path.write_text(
        "* stand-in for ncl_th23s_1, written by tests/test_sleep_check.py\n"
        ".subckt ncl_th23s_1 X A B C SLEEP VDD VSS\n"
        "ex x offset a sleep 1\n"
        f"voffset offset vss {levels(x_offset)}\n"
        f"vn n vss {levels(n_points)}\n"
        f"ileak vdd vss {leak_na:g}n\n"
        ".ends\n"
    )
    return path


def register(folder, n0_points, n1_points):
    """A stand-in for ncl_dregs_1: Qr is Dr and KI less SLEEP, N0 and N1 are set by the test."""
    path = folder / "register.spice"
    path.write_text(
        "* stand-in for ncl_dregs_1, written by tests/test_sleep_check.py\n"
        ".subckt ncl_dregs_1 Q0 Q1 D0 D1 KI SLEEP VDD VSS\n"
        "bq0 q0 vss v = v(d0) * v(ki) / v(vdd) * (1 - v(sleep) / v(vdd))\n"
        "bq1 q1 vss v = v(d1) * v(ki) / v(vdd) * (1 - v(sleep) / v(vdd))\n"
        f"vn0 n0 vss {levels(n0_points)}\n"
        f"vn1 n1 vss {levels(n1_points)}\n"
        ".ends\n"
    )
    return path


def woken(level=VDD):
    return [(0, 0), (ASLEEP + 0.1, level)]


def measure(netlist, cell, tmp_path):
    return sleep_check.measure(netlist, cell, spice.corner("typ_1p20V_25C"), tmp_path / "run")


def without(schematic, device, folder):
    """A copy of a committed schematic with one device line taken out."""
    lines = (ROOT / schematic).read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] != [device]]
    assert len(kept) == len(lines) - 1
    path = folder / f"without_{device}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


# the deck

def test_gate_deck_drives_a_and_b_and_holds_the_other_inputs_low(tmp_path):
    netlist = gate(tmp_path, woken())
    ports = ["X", "A", "B", "C", "SLEEP", "VDD", "VSS"]
    prefix, (run,) = sleep_check.runs(ports)
    text = sleep_check.deck(netlist, "ncl_th23s_1", spice.corner("typ_1p20V_25C"), ports, run).splitlines()
    assert prefix == "x"
    assert "xdut x a b c sleep vdd vss ncl_th23s_1" in text
    assert "vsleep sleep 0 pwl(0 1.2 1n 1.2 1.05n 0 6n 0 6.05n 1.2 58n 1.2 58.05n 0)" in text
    assert "va a 0 pwl(0 0 2n 0 2.05n 1.2)" in text and "vb b 0 pwl(0 0 2n 0 2.05n 1.2)" in text
    assert "vc c 0 0" in text and "cx x 0 5f" in text
    assert "tran 10p 62n" in text
    assert "meas tran held_0 min v(xdut.n) from=8.025n to=58n" in text
    assert "meas tran supply avg i(vvdd) from=26.025n to=56.025n" in text
    assert "meas tran woken min v(x) from=60.025n to=62n" in text


def test_register_deck_runs_each_rail_with_ki(tmp_path):
    netlist = register(tmp_path, woken(), woken())
    ports = ["Q0", "Q1", "D0", "D1", "KI", "SLEEP", "VDD", "VSS"]
    prefix, planned = sleep_check.runs(ports)
    assert prefix == "q" and [run.data for run in planned] == [("d0", "ki"), ("d1", "ki")]
    text = sleep_check.deck(netlist, "ncl_dregs_1", spice.corner("typ_1p20V_25C"), ports, planned[1]).splitlines()
    assert "vd0 d0 0 0" in text and "vd1 d1 0 pwl(0 0 2n 0 2.05n 1.2)" in text and "vki ki 0 pwl(0 0 2n 0 2.05n 1.2)" in text
    assert "meas tran awake min v(q1) from=4.025n to=6n" in text
    assert "meas tran asleep_q0 max v(q0) from=8.025n to=58n" in text and "meas tran asleep_q1 max v(q1) from=8.025n to=58n" in text
    assert "meas tran held_0 min v(xdut.n0) from=8.025n to=58n" in text and "meas tran held_1 min v(xdut.n1) from=8.025n to=58n" in text


def test_current_window_is_the_rows_and_ends_before_the_wake():
    start, stop = sleep_check.windows()["supply"]
    assert (start - ASLEEP, stop - ASLEEP) == (20.0, 50.0)
    assert stop < sleep_check.WAKE_AT_NS


# what it prints

def test_gate_prints_exactly_the_figures_of_its_rows(tmp_path, capsys):
    netlist = gate(tmp_path, woken())
    assert sleep_check.main(["ncl_th23s_1", "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == set(GATE_ROWS)
    assert not any(outside(GATE_ROWS[name], value) for name, value in figures.items())
    assert (tmp_path / "work/run0/sleep.log").is_file()


def test_register_prints_exactly_the_figures_of_its_rows(tmp_path, capsys):
    netlist = register(tmp_path, woken(), woken())
    assert sleep_check.main(["ncl_dregs_1", "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == set(REGISTER_ROWS)
    assert not any(outside(REGISTER_ROWS[name], value) for name, value in figures.items())


# the figures against a hand calculation on stand-ins

def test_levels_in_percent_and_current_in_na(tmp_path):
    figures = measure(gate(tmp_path, [(0, 0), (ASLEEP + 0.1, 0.3)], leak_na=12.5), "ncl_th23s_1", tmp_path)
    assert figures["n_asleep_pct"] == pytest.approx(25.0, abs=0.01)
    assert figures["supply_na"] == pytest.approx(12.5, abs=0.05)
    assert figures["x_awake_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["x_asleep_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("late,seen", [(-0.1, False), (0.1, True)])
def test_n_is_judged_from_the_settle_time(tmp_path, late, seen):
    points = [(0, 0), (SLEEP_WINDOW[0] + late, VDD)]
    figures = measure(gate(tmp_path, points), "ncl_th23s_1", tmp_path)
    assert (figures["n_asleep_pct"] < 50) == seen


@pytest.mark.parametrize("first,second", [(0.3, 1.15), (1.15, 0.3)])
def test_deepest_dip_of_n_in_either_order(tmp_path, first, second):
    points = [(0, 0), (ASLEEP + 0.1, VDD), (10, first), (11, VDD), (40, second), (41, VDD)]
    figures = measure(gate(tmp_path, points), "ncl_th23s_1", tmp_path)
    assert figures["n_asleep_pct"] == pytest.approx(25.0, abs=0.1)


@pytest.mark.parametrize("first,second", [(0.6, 0.06), (0.06, 0.6)])
def test_highest_bump_of_x_in_either_order(tmp_path, first, second):
    offset = [(0, 0), (10, first), (11, 0), (40, second), (41, 0)]
    figures = measure(gate(tmp_path, woken(), x_offset=offset), "ncl_th23s_1", tmp_path)
    assert figures["x_asleep_pct"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("first,second", [(0.3, VDD), (VDD, 0.3)])
def test_register_takes_the_worse_rail_in_either_order(tmp_path, first, second):
    n0 = [(0, 0), (ASLEEP + 0.1, first)]
    n1 = [(0, 0), (ASLEEP + 0.1, second)]
    figures = measure(register(tmp_path, n0, n1), "ncl_dregs_1", tmp_path)
    assert figures["n_asleep_pct"] == pytest.approx(25.0, abs=0.01)
    assert figures["q_awake_pct"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_combine_takes_the_worst_run(order):
    runs = [
        {"awake": 1.0, "asleep_q0": 0.2, "asleep_q1": 0.0, "held_0": 1.2, "held_1": 0.9, "supply": -30e-9, "woken": 1.1},
        {"awake": 1.2, "asleep_q0": 0.0, "asleep_q1": 0.1, "held_0": 0.6, "held_1": 1.2, "supply": -10e-9, "woken": 0.3},
    ]
    figures = sleep_check.combine("q", [runs[index] for index in order], 1.2)
    assert figures == pytest.approx({"q_awake_pct": 83.333, "q_asleep_pct": 16.667, "n_asleep_pct": 50.0,
                                     "supply_na": 30.0, "q_woken_pct": 25.0}, abs=0.001)


# a keeper taken out of the schematic

@pytest.mark.parametrize("cell,keeper,rows", [("ncl_th23s_1", "XMP7", GATE_ROWS), ("ncl_dregs_1", "XMP12", REGISTER_ROWS)])
def test_schematic_without_a_keeper_prints_a_failing_n(tmp_path, cell, keeper, rows):
    schematic = f"spice/{cell}.spice"
    assert "SLEEP_B" in next(line for line in (ROOT / schematic).read_text().splitlines() if line.startswith(keeper + " "))
    corner = spice.corner("slow_1p08V_125C")
    clean = sleep_check.measure(ROOT / schematic, cell, corner, tmp_path / "clean")
    broken = sleep_check.measure(without(schematic, keeper, tmp_path), cell, corner, tmp_path / "broken")
    assert not outside(rows["n_asleep_pct"], clean["n_asleep_pct"])
    assert outside(rows["n_asleep_pct"], broken["n_asleep_pct"])
    assert [name for name in rows if outside(rows[name], broken[name])] == ["n_asleep_pct"]
