import pytest

from conftest import built
from ncl import sleep_check, spice

VDD = 1.2
LIMIT_HIGH = (1 - sleep_check.MARGIN) * VDD
LIMIT_LOW = sleep_check.MARGIN * VDD
ASLEEP = sleep_check.SLEEP_AT_NS + sleep_check.EDGE_NS / 2
SAYS = "ncl_th23s_1: N floats in sleep with DATA at the inputs"


def all_good():
    return {"x_awake": VDD, "n_asleep": VDD, "x_asleep": 0.0, "supply_current": 0.0, "x_woken": VDD}


def names(failures):
    return [failure.split(" ")[0] for failure in failures]


def levels(points):
    """A PWL of steps: each (time ns, volts) holds until the next, with 10 ps edges."""
    pieces = [f"0 {points[0][1]:g}"]
    for (_, before), (time, value) in zip(points, points[1:]):
        pieces.append(f"{time:g}n {before:g} {time + 0.01:g}n {value:g}")
    return f"pwl({' '.join(pieces)})"


def fake_cell(folder, n_points, x_offset=((0, 0),), leak_na=0.0):
    """A stand-in for the extracted cell: X is VDD less SLEEP plus an offset, N and the leak are set by the test."""
    path = folder / "fake.spice"
    path.write_text(
        "* stand-in for ncl_th23s_1, written by tests/test_sleep_check.py\n"
        ".subckt ncl_th23s_1 X A B C SLEEP VDD VSS\n"
        "ex x offset vdd sleep 1\n"
        f"voffset offset vss {levels(x_offset)}\n"
        f"vn n vss {levels(n_points)}\n"
        f"ileak vdd vss {leak_na:g}n\n"
        ".ends\n"
    )
    return path


def woken(level=VDD):
    return [(0, 0), (ASLEEP + 0.1, level)]


def run_fake(tmp_path, **options):
    netlist = fake_cell(tmp_path, **options)
    return sleep_check.check(netlist, "ncl_th23s_1", "typ_1p20V_25C", tmp_path / "run")


# the extracted cell

def test_extracted_cell_sleeps_with_data_at_slow(tmp_path):
    netlist = built("build/extracted/ncl_th23s_1.spice")
    measured, failures = sleep_check.check(netlist, "ncl_th23s_1", "slow_1p08V_125C", tmp_path / "slow")
    assert failures == [], failures
    vdd = spice.corner("slow_1p08V_125C").vdd
    assert measured["x_awake"] > 0.95 * vdd and measured["x_woken"] > 0.95 * vdd
    assert measured["n_asleep"] > 0.95 * vdd and measured["x_asleep"] < 0.01 * vdd
    assert 0 < measured["supply_current"] < sleep_check.SUPPLY_BOUND_NA / 2


# limits

def test_judge_passes_clean_levels():
    assert sleep_check.judge(all_good(), VDD) == []


@pytest.mark.parametrize(
    "name,value",
    [
        ("x_awake", LIMIT_HIGH - 0.001),
        ("n_asleep", LIMIT_HIGH - 0.001),
        ("x_woken", LIMIT_HIGH - 0.001),
        ("x_asleep", LIMIT_LOW + 0.001),
        ("x_asleep", LIMIT_LOW),
        ("supply_current", sleep_check.SUPPLY_BOUND_NA + 0.01),
        ("supply_current", sleep_check.SUPPLY_BOUND_NA),
    ],
)
def test_judge_just_past_each_limit(name, value):
    measured = all_good()
    measured[name] = value
    assert names(sleep_check.judge(measured, VDD)) == [name]


@pytest.mark.parametrize(
    "name,value",
    [
        ("x_awake", LIMIT_HIGH + 0.001),
        ("n_asleep", LIMIT_HIGH + 0.001),
        ("n_asleep", LIMIT_HIGH),
        ("x_woken", LIMIT_HIGH + 0.001),
        ("x_asleep", LIMIT_LOW - 0.001),
        ("supply_current", sleep_check.SUPPLY_BOUND_NA - 0.01),
    ],
)
def test_judge_just_inside_each_limit(name, value):
    measured = all_good()
    measured[name] = value
    assert sleep_check.judge(measured, VDD) == []


def test_judge_lists_failures_in_probe_order():
    measured = all_good()
    measured.update(x_woken=0.0, n_asleep=0.0, x_awake=0.0)
    assert names(sleep_check.judge(measured, VDD)) == ["x_awake", "n_asleep", "x_woken"]


# windows on a stand-in cell

def test_stand_in_cell_passes(tmp_path):
    measured, failures = run_fake(tmp_path, n_points=woken())
    assert failures == []
    assert measured["n_asleep"] == pytest.approx(VDD, abs=1e-3)
    assert measured["supply_current"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("late,fails", [(-0.1, False), (0.1, True)])
def test_n_must_be_high_within_the_settle_time(tmp_path, late, fails):
    points = [(0, 0), (ASLEEP + sleep_check.SETTLE_NS + late, VDD)]
    _, failures = run_fake(tmp_path, n_points=points)
    assert names(failures) == (["n_asleep"] if fails else [])


@pytest.mark.parametrize("late,fails", [(-0.1, False), (0.1, True)])
def test_x_must_be_low_within_the_settle_time(tmp_path, late, fails):
    offset = [(0, 0), (ASLEEP, VDD), (ASLEEP + sleep_check.SETTLE_NS + late, 0)]
    _, failures = run_fake(tmp_path, n_points=woken(), x_offset=offset)
    assert names(failures) == (["x_asleep"] if fails else [])


@pytest.mark.parametrize("first,second", [(0.3, 1.15), (1.15, 0.3)])
def test_deepest_dip_of_n_in_either_order(tmp_path, first, second):
    points = [(0, 0), (ASLEEP + 0.1, VDD), (10, first), (11, VDD), (40, second), (41, VDD)]
    measured, failures = run_fake(tmp_path, n_points=points)
    assert measured["n_asleep"] == pytest.approx(0.3, abs=1e-3)
    assert names(failures) == ["n_asleep"]


@pytest.mark.parametrize("first,second", [(0.5, 0.05), (0.05, 0.5)])
def test_highest_bump_of_x_in_either_order(tmp_path, first, second):
    offset = [(0, 0), (10, first), (11, 0), (40, second), (41, 0)]
    measured, failures = run_fake(tmp_path, n_points=woken(), x_offset=offset)
    assert measured["x_asleep"] == pytest.approx(0.5, abs=1e-3)
    assert names(failures) == ["x_asleep"]


@pytest.mark.parametrize("first,second", [(0.2, 1.2), (1.2, 0.2)])
def test_lowest_x_after_waking_in_either_order(tmp_path, first, second):
    wake = sleep_check.WAKE_AT_NS + sleep_check.EDGE_NS / 2 + sleep_check.SETTLE_NS
    offset = [(0, 0), (wake + 0.3, first - VDD), (wake + 0.5, 0), (wake + 1.3, second - VDD), (wake + 1.5, 0)]
    measured, failures = run_fake(tmp_path, n_points=woken(), x_offset=offset)
    assert measured["x_woken"] == pytest.approx(0.2, abs=1e-3)
    assert names(failures) == ["x_woken"]


@pytest.mark.parametrize("leak,fails", [(sleep_check.SUPPLY_BOUND_NA - 0.5, False), (sleep_check.SUPPLY_BOUND_NA + 0.5, True)])
def test_supply_current_bound(tmp_path, leak, fails):
    measured, failures = run_fake(tmp_path, n_points=woken(), leak_na=leak)
    assert measured["supply_current"] == pytest.approx(leak, abs=0.05)
    assert names(failures) == (["supply_current"] if fails else [])


# the command line

def test_command_passes_and_prints_figures(tmp_path, capsys):
    netlist = fake_cell(tmp_path, woken())
    assert sleep_check.main(["ncl_th23s_1", "--corner", "typ_1p20V_25C", "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("ncl_th23s_1 typ_1p20V_25C: pass (x_awake ")
    assert (tmp_path / "work/ncl_th23s_1/typ_1p20V_25C/sleep.log").is_file()


def test_command_says_n_floats_first(tmp_path, capsys):
    netlist = fake_cell(tmp_path, [(0, 0), (ASLEEP, -0.2)])
    assert sleep_check.main(["ncl_th23s_1", "--corner", "typ_1p20V_25C", "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith(SAYS + " (n_asleep = -0.200 V")
    assert printed[1].startswith("ncl_th23s_1 typ_1p20V_25C: fail")


# what cannot run fails

def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        sleep_check.check(tmp_path / "none.spice", "ncl_th23s_1", "typ_1p20V_25C", tmp_path / "run")
    assert sleep_check.main(["ncl_th23s_1", "--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path / "work")]) == 1
    assert "cannot run: no extracted netlist" in capsys.readouterr().out


@pytest.mark.parametrize(
    "text,message",
    [
        (".subckt ncl_th23_1 X A B C VDD VSS\n.ends\n", "no subckt ncl_th23s_1"),
        (".subckt ncl_th23s_1 X A B C VDD VSS\n.ends\n", "no port SLEEP"),
        ("+ X A B\n", "continuation line"),
    ],
)
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        sleep_check.check(netlist, "ncl_th23s_1", "typ_1p20V_25C", tmp_path / "run")


def test_netlist_without_node_n_fails(tmp_path):
    netlist = tmp_path / "no_n.spice"
    netlist.write_text(".subckt ncl_th23s_1 X A B C SLEEP VDD VSS\nex x vss vdd sleep 1\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no such vector"):
        sleep_check.check(netlist, "ncl_th23s_1", "typ_1p20V_25C", tmp_path / "run")


@pytest.mark.parametrize(
    "output,message",
    [
        ("x_awake = 1.2\nn_asleep = 1.2\nx_asleep = 0\nx_woken = 1.2\n", "missing from the run: supply_current"),
        ("x_awake = 1.2\nn_asleep = failed\nx_asleep = 0\nsupply_current = -1e-9\nx_woken = 1.2\n", "missing from the run: n_asleep"),
        ("x_awake = 1.2\nn_asleep = 1.2\nn_asleep = 1.2\nx_asleep = 0\nsupply_current = -1e-9\nx_woken = 1.2\n", "printed twice"),
    ],
)
def test_missing_or_garbled_measure_fails(tmp_path, monkeypatch, output, message):
    netlist = fake_cell(tmp_path, woken())
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: output)
    with pytest.raises(spice.SpiceError, match=message):
        sleep_check.check(netlist, "ncl_th23s_1", "typ_1p20V_25C", tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    netlist = fake_cell(tmp_path, woken())
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        sleep_check.check(netlist, "ncl_th23s_1", "nokit_corner", tmp_path / "run")
