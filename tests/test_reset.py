import subprocess
import sys

import pytest

from conftest import apply_patch, levels, locked_rows, outside, printed_figures
from ncl import reset_check, spice

VDD = 1.2
ROWS = locked_rows("reset_th22r")
PORTS = ["X", "A", "B", "RESET_B", "VDD", "VSS"]


def stand_in(folder, x_offset=((0, 0),), n_offset=((0, 0),)):
    """A stand-in for ncl_th22r_1: X is A with RESET_B, N is its complement, each with an offset from the test."""
    path = folder / "stand_in.spice"
    path.write_text(
        "* stand-in for ncl_th22r_1, written by tests/test_reset.py\n"
        ".subckt ncl_th22r_1 X A B RESET_B VDD VSS\n"
        "bx x vss v = v(a) * v(reset_b) / v(vdd) + v(xoffset)\n"
        "bn n vss v = v(vdd) - v(a) * v(reset_b) / v(vdd) + v(noffset)\n"
        f"vxoffset xoffset vss {levels(x_offset)}\n"
        f"vnoffset noffset vss {levels(n_offset)}\n"
        ".ends\n"
    )
    return path


def measure(netlist, tmp_path, cell="ncl_th22r_1", corner="typ_1p20V_25C"):
    return reset_check.measure(netlist, cell, spice.corner(corner), tmp_path / "run")


# the deck

def test_deck_raises_data_under_reset_and_releases_it(tmp_path):
    text = reset_check.deck(stand_in(tmp_path), "ncl_th22r_1", spice.corner("typ_1p20V_25C"), PORTS).splitlines()
    assert "xdut x a b reset_b vdd vss ncl_th22r_1" in text
    assert "va a 0 pwl(0 0 2n 0 2.05n 1.2 5n 1.2 5.05n 1.2 9n 1.2 9.05n 1.2)" in text
    assert "vreset_b reset_b 0 pwl(0 0 2n 0 2.05n 0 5n 0 5.05n 1.2 9n 1.2 9.05n 0)" in text
    assert "cx x 0 5f" in text and "tran 10p 13n" in text
    assert "meas tran x_reset_0 max v(x) from=4n to=5n" in text and "meas tran x_reset_1 max v(x) from=11n to=13n" in text
    assert "meas tran n_reset_1 min v(xdut.n) from=11n to=13n" in text
    assert "meas tran x_released_0 min v(x) from=7n to=9n" in text


# what it prints

def test_prints_exactly_the_figures_of_its_rows(tmp_path, capsys):
    assert reset_check.main(["ncl_th22r_1", "--netlist", str(stand_in(tmp_path)), "--work", str(tmp_path / "work")]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == set(ROWS)
    assert not any(outside(ROWS[name], value) for name, value in figures.items())
    assert figures["x_reset_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["n_reset_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["x_released_pct"] == pytest.approx(100.0, abs=0.01)


# windows and the worst of two, in both orders

@pytest.mark.parametrize("first,second", [(0.3, 0.06), (0.06, 0.3)])
def test_highest_x_of_the_two_reset_windows(tmp_path, first, second):
    offset = [(0, 0), (4.5, first), (4.7, 0), (12, second), (12.2, 0)]
    figures = measure(stand_in(tmp_path, x_offset=offset), tmp_path)
    assert figures["x_reset_pct"] == pytest.approx(25.0, abs=0.1)


@pytest.mark.parametrize("first,second", [(-0.6, -0.06), (-0.06, -0.6)])
def test_lowest_n_of_the_two_reset_windows(tmp_path, first, second):
    offset = [(0, 0), (4.5, first), (4.7, 0), (12, second), (12.2, 0)]
    figures = measure(stand_in(tmp_path, n_offset=offset), tmp_path)
    assert figures["n_reset_pct"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("at,seen", [(3.8, False), (4.2, True), (10.8, False), (11.2, True)])
def test_x_is_judged_from_the_settle_time(tmp_path, at, seen):
    figures = measure(stand_in(tmp_path, x_offset=[(0, 0), (at - 0.1, 0.6), (at, 0)]), tmp_path)
    assert (figures["x_reset_pct"] > 25) == seen


# the reset devices swapped in a rebuilt cell

def swapped_and_extracted(project_copy, cell, config):
    """The cell drawn with its reset devices swapped, and its netlist as signoff extracts it."""
    apply_patch(project_copy, "tests/faults/th22r_reset_swapped.patch")
    run = lambda *command: subprocess.run(command, cwd=project_copy, capture_output=True, text=True)
    made = run(sys.executable, "-m", "ncl.generate", "--out", "build", cell)
    assert made.returncode == 0, made.stderr
    (project_copy / "spice" / f"{cell}.spice").write_text((project_copy / f"build/spice/{cell}.spice").read_text())
    extracted = run("signoff", "extract", config, cell)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    return project_copy / f"build/extracted/{cell}.spice"


def test_swapped_reset_devices_print_a_failing_x(project_copy, tmp_path):
    figures = measure(swapped_and_extracted(project_copy, "ncl_th22r_1", "signoff/ncl_core.toml"), tmp_path)
    assert outside(ROWS["x_reset_pct"], figures["x_reset_pct"])
    assert outside(ROWS["n_reset_pct"], figures["n_reset_pct"])


# an inverting cell, whose NULL is Y high

Y_ROWS = locked_rows("reset_th22ri", "signoff/ncl_sg13g2.limits.toml")


def inverting_stand_in(folder, y_offset=((0, 0),)):
    """A stand-in for ncl_th22ri_1: Y is the complement of A with RESET_B, with an offset from the test."""
    path = folder / "inverting.spice"
    path.write_text(
        "* stand-in for ncl_th22ri_1, written by tests/test_reset.py\n"
        ".subckt ncl_th22ri_1 Y A B RESET_B VDD VSS\n"
        "by y vss v = v(vdd) - v(a) * v(reset_b) / v(vdd) + v(yoffset)\n"
        f"vyoffset yoffset vss {levels(y_offset)}\n"
        ".ends\n"
    )
    return path


@pytest.mark.release
def test_inverting_deck_loads_and_measures_y(tmp_path):
    ports = ["Y", "A", "B", "RESET_B", "VDD", "VSS"]
    text = reset_check.deck(inverting_stand_in(tmp_path), "ncl_th22ri_1", spice.corner("typ_1p20V_25C"), ports).splitlines()
    assert "cy y 0 5f" in text and not any(line.startswith("cx ") for line in text)
    assert "meas tran y_reset_0 min v(y) from=4n to=5n" in text and "meas tran y_reset_1 min v(y) from=11n to=13n" in text
    assert "meas tran y_released_0 max v(y) from=7n to=9n" in text
    assert not any("xdut.n" in line for line in text)


@pytest.mark.release
def test_inverting_cell_prints_exactly_the_figures_of_its_rows(tmp_path, capsys):
    netlist = inverting_stand_in(tmp_path)
    assert reset_check.main(["ncl_th22ri_1", "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == set(Y_ROWS)
    assert figures["y_reset_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["y_released_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.release
@pytest.mark.parametrize("first,second", [(-0.3, -0.06), (-0.06, -0.3)])
def test_lowest_y_of_the_two_reset_windows(tmp_path, first, second):
    offset = [(0, 0), (4.5, first), (4.7, 0), (12, second), (12.2, 0)]
    figures = measure(inverting_stand_in(tmp_path, offset), tmp_path, cell="ncl_th22ri_1")
    assert figures["y_reset_pct"] == pytest.approx(75.0, abs=0.1)


@pytest.mark.release
@pytest.mark.parametrize("ports,message", [
    ("X Y A B RESET_B VDD VSS", "more than one output X or Y"),
    ("Q A B RESET_B VDD VSS", "no output X or Y"),
])
def test_output_must_be_x_or_y(tmp_path, ports, message):
    netlist = tmp_path / "ports.spice"
    netlist.write_text(f".subckt ncl_th22ri_1 {ports}\n.ends\n")
    with pytest.raises(spice.SpiceError, match=message):
        measure(netlist, tmp_path, cell="ncl_th22ri_1")


@pytest.mark.release
def test_swapped_reset_devices_print_a_failing_y(project_copy, tmp_path):
    netlist = swapped_and_extracted(project_copy, "ncl_th22ri_1", "signoff/ncl_sg13g2.toml")
    figures = measure(netlist, tmp_path, cell="ncl_th22ri_1")
    assert outside(Y_ROWS["y_reset_pct"], figures["y_reset_pct"])
