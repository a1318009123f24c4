import argparse
import math

import pytest

from conftest import ROOT, printed_figures
from ncl import register_check, reset_check, sleep_check, spice

SCHEMATIC = ROOT / "spice/ncl_th23s_1.spice"


def options(*arguments):
    parser = argparse.ArgumentParser()
    spice.add_bench_options(parser, "build/bench/test")
    return parser.parse_args(arguments)


# the bench options

def test_own_corner_and_default_folder():
    corner, netlist, folder = spice.bench_setting(options("--corner", "slow_1p08V_125C", "--netlist", str(SCHEMATIC)), "ncl_th23s_1")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, 125.0)
    assert netlist == SCHEMATIC and str(folder) == "build/bench/test/ncl_th23s_1/slow_1p08V_125C"
    assert spice.header(corner).startswith(".lib ") and ".temp 125\n" in spice.header(corner)


def test_signoff_header_is_included_as_it_is(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* given\n")
    arguments = ("--corner", "nokit_corner", "--vdd", "1.1", "--header", str(header), "--netlist", str(SCHEMATIC), "--work", str(tmp_path / "run"))
    corner, _, folder = spice.bench_setting(options(*arguments), "ncl_th23s_1")
    assert corner.name == "nokit_corner" and corner.vdd == 1.1 and math.isnan(corner.temp)
    assert spice.header(corner) == f'.include "{header.resolve()}"\n'
    assert folder == tmp_path / "run"


@pytest.mark.parametrize(
    "arguments,message",
    [
        (("--header", "HEADER"), "--header needs --vdd"),
        (("--vdd", "1.2"), "--vdd goes only with --header"),
        (("--header", "none.spice", "--vdd", "1.2"), "no header none.spice"),
        (("--header", "HEADER", "--vdd", "0"), "not a positive number"),
        (("--header", "HEADER", "--vdd", "nan"), "not a positive number"),
        (("--corner", "nokit_corner"), "unknown corner nokit_corner"),
        (("--netlist", "none.spice"), "no netlist none.spice"),
    ],
)
def test_bad_options_fail(tmp_path, arguments, message):
    header = tmp_path / "header.spice"
    header.write_text("* given\n")
    arguments = tuple(str(header) if argument == "HEADER" else argument for argument in arguments)
    if "--netlist" not in arguments:
        arguments += ("--netlist", str(SCHEMATIC))
    with pytest.raises(spice.SpiceError, match=message):
        spice.bench_setting(options(*arguments), "ncl_th23s_1")


def test_header_run_gives_the_corner_runs_figures(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner("typ_1p20V_25C")))
    common = ["ncl_th23s_1", "--netlist", str(SCHEMATIC)]
    assert sleep_check.main(common + ["--work", str(tmp_path / "own")]) == 0
    own = printed_figures(capsys.readouterr().out)
    assert sleep_check.main(common + ["--header", str(header), "--vdd", "1.2", "--work", str(tmp_path / "given")]) == 0
    given = printed_figures(capsys.readouterr().out)
    assert given == own
    assert f'.include "{header}"' in (tmp_path / "given/run0/sleep.sp").read_text()


def test_failed_simulation_exits_non_zero(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nokit/models.lib mos_tt\n")
    arguments = ["ncl_th23s_1", "--netlist", str(SCHEMATIC), "--header", str(header), "--vdd", "1.2", "--work", str(tmp_path / "run")]
    assert sleep_check.main(arguments) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "ncl_th23s_1: cannot run: ngspice" in printed.err


# steps and windows

def test_steps_hold_each_level_until_the_next():
    assert spice.steps([(0, 0), (2, 1), (5, 0)], 1.2, 0.05) == "pwl(0 0 2n 0 2.05n 1.2 5n 1.2 5.05n 0)"


@pytest.mark.parametrize("values,least,greatest", [((0.2, 0.7), 0.2, 0.7), ((0.7, 0.2), 0.2, 0.7)])
def test_over_windows_in_either_order(values, least, greatest):
    measured = {f"x_{index}": value for index, value in enumerate(values)}
    assert spice.over_windows(measured, "x", 2, min) == least
    assert spice.over_windows(measured, "x", 2, max) == greatest


def test_over_windows_needs_every_window():
    with pytest.raises(KeyError):
        spice.over_windows({"x_0": 1.0}, "x", 2, min)


# what a bench cannot run fails

GATE = ".subckt ncl_th23s_1 X A B C SLEEP VDD VSS\n"
REGISTER = ".subckt ncl_dregs_1 Q0 Q1 D0 D1 KI SLEEP VDD VSS\n"
RESET = ".subckt ncl_th22r_1 X A B RESET_B VDD VSS\n"


@pytest.mark.parametrize(
    "bench,cell,text,message",
    [
        (reset_check, "ncl_th22r_1", None, "no netlist"),
        (reset_check, "ncl_th22r_1", ".subckt ncl_th22_1 X A B RESET_B VDD VSS\n.ends\n", "no subckt ncl_th22r_1"),
        (reset_check, "ncl_th22r_1", ".subckt ncl_th22r_1 X A B VDD VSS\n.ends\n", "no port RESET_B"),
        (reset_check, "ncl_th22r_1", "+ X A B\n", "continuation line"),
        (reset_check, "ncl_th22r_1", RESET + "bx x vss v = v(a)\n.ends\n", "no such vector"),
        (sleep_check, "ncl_th23s_1", None, "no netlist"),
        (sleep_check, "ncl_th23s_1", ".subckt ncl_th23_1 X A B C VDD VSS\n.ends\n", "no subckt ncl_th23s_1"),
        (sleep_check, "ncl_th23s_1", ".subckt ncl_th23s_1 X A B C VDD VSS\n.ends\n", "no port SLEEP"),
        (sleep_check, "ncl_th23s_1", ".subckt ncl_th23s_1 Y A B C SLEEP VDD VSS\n.ends\n", "neither a sleep gate's nor the register bit's"),
        (sleep_check, "ncl_th23s_1", GATE + "ex x vss vdd sleep 1\n.ends\n", "no such vector"),
        (sleep_check, "ncl_dregs_1", REGISTER + "vn0 n0 vss 1.2\n.ends\n", "no such vector"),
        (register_check, "ncl_dregs_1", None, "no netlist"),
        (register_check, "ncl_dregs_1", REGISTER.replace("ncl_dregs_1", "ncl_dregs_2") + ".ends\n", "no subckt ncl_dregs_1"),
        (register_check, "ncl_dregs_1", REGISTER.replace(" KI", "") + ".ends\n", "no port KI"),
        (register_check, "ncl_dregs_1", (REGISTER + ".ends\n") * 2, "more than one subckt"),
    ],
)
def test_bench_refuses_a_missing_or_garbled_netlist(tmp_path, capsys, bench, cell, text, message):
    netlist = tmp_path / "netlist.spice"
    if text is not None:
        netlist.write_text(text)
    assert bench.main([cell, "--netlist", str(netlist), "--work", str(tmp_path / "work")]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and f"{cell}: cannot run: " in printed.err and message in printed.err


RESET_RUN = "x_reset_0 = 0\nx_reset_1 = 0\nn_reset_0 = 1.2\nn_reset_1 = 1.2\nx_released_0 = 1.2\n"
SLEEP_RUN = "awake = 1.2\nasleep_x = 0\nheld_0 = 1.2\nsupply = -1e-9\nwoken = 1.2\n"
HOLD_RUN = "held = 1.2\nother = 0\nsupply = -1e-9\n"


@pytest.mark.parametrize(
    "bench,text,output,message",
    [
        (reset_check, RESET, RESET_RUN, None),
        (reset_check, RESET, RESET_RUN.replace("n_reset_1 = 1.2\n", ""), "missing from the run: n_reset_1"),
        (reset_check, RESET, RESET_RUN.replace("x_released_0 = 1.2", "x_released_0 = failed"), "missing from the run: x_released_0"),
        (reset_check, RESET, RESET_RUN + "x_reset_0 = 0\n", "printed twice"),
        (sleep_check, GATE, SLEEP_RUN, None),
        (sleep_check, GATE, SLEEP_RUN.replace("supply = -1e-9\n", ""), "missing from the run: supply"),
        (sleep_check, GATE, SLEEP_RUN.replace("held_0 = 1.2", "held_0 = failed"), "missing from the run: held_0"),
        (sleep_check, GATE, SLEEP_RUN + "held_0 = 1.2\n", "printed twice"),
        (sleep_check, GATE, SLEEP_RUN.replace("held_0 = 1.2", "held_0 = inf"), "missing from the run: held_0"),
        (register_check, REGISTER, HOLD_RUN, None),
        (register_check, REGISTER, HOLD_RUN.replace("supply = -1e-9\n", ""), "missing from the run: supply"),
        (register_check, REGISTER, HOLD_RUN.replace("held = 1.2", "held = failed"), "missing from the run: held"),
        (register_check, REGISTER, HOLD_RUN + "other = 0\n", "printed twice"),
    ],
)
def test_bench_refuses_a_missing_or_garbled_measure(tmp_path, monkeypatch, bench, text, output, message):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text + ".ends\n")
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: output)
    cell = text.split()[1]
    if message is None:
        assert bench.measure(netlist, cell, spice.corner("typ_1p20V_25C"), tmp_path / "run")
        return
    with pytest.raises(spice.SpiceError, match=message):
        bench.measure(netlist, cell, spice.corner("typ_1p20V_25C"), tmp_path / "run")
