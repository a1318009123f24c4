import subprocess
import sys

import pytest

from conftest import apply_patch, built
from ncl import reset_check, spice

VDD = 1.2


def all_good():
    return {name: (VDD if high else 0.0) for name, _, _, high in reset_check.PROBES}


def test_extracted_cell_resets_and_releases(tmp_path):
    netlist = built("build/extracted/ncl_th22r_1.spice")
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        measured, failures = reset_check.check(netlist, "ncl_th22r_1", corner, tmp_path / corner)
        assert failures == [], failures
        assert measured["n_reset_with_data"] > 0.9 * spice.corner(corner).vdd


def test_swapped_reset_devices_fail(project_copy, tmp_path):
    apply_patch(project_copy, "tests/faults/th22r_reset_swapped.patch")
    run = lambda *command: subprocess.run(command, cwd=project_copy, capture_output=True, text=True)
    made = run(sys.executable, "-m", "ncl.generate", "--out", "build", "ncl_th22r_1")
    assert made.returncode == 0, made.stderr
    (project_copy / "spice" / "ncl_th22r_1.spice").write_text((project_copy / "build/spice/ncl_th22r_1.spice").read_text())
    extracted = run("signoff", "extract", "signoff/ncl_core.toml", "ncl_th22r_1")
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    _, failures = reset_check.check(project_copy / "build/extracted/ncl_th22r_1.spice", "ncl_th22r_1", "typ_1p20V_25C", tmp_path / "run")
    assert any(failure.startswith("x_reset_with_data") for failure in failures), failures


def test_judge_passes_clean_levels():
    assert reset_check.judge(all_good(), VDD) == []


@pytest.mark.parametrize("name,value", [("x_reset_with_data", 0.1 * VDD + 0.001), ("n_reset_with_data", 0.9 * VDD - 0.001)])
def test_judge_just_past_each_limit(name, value):
    measured = all_good()
    measured[name] = value
    assert [failure.split(" ")[0] for failure in reset_check.judge(measured, VDD)] == [name]


@pytest.mark.parametrize("name,value", [("x_reset_with_data", 0.1 * VDD - 0.001), ("n_reset_with_data", 0.9 * VDD + 0.001)])
def test_judge_just_inside_each_limit(name, value):
    measured = all_good()
    measured[name] = value
    assert reset_check.judge(measured, VDD) == []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        reset_check.check(tmp_path / "none.spice", "ncl_th22r_1", "typ_1p20V_25C", tmp_path / "run")


def test_missing_figure_fails():
    text = "x_reset_with_data = 0.0\n"
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.figures(text, ["x_reset_with_data", "n_reset_with_data"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.figures("a = failed\n", ["a"])


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.corner("nokit_corner")
