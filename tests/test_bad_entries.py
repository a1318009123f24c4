import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases/entries"
TWO_BAD = CASES / "two_bad.toml"
GARBLED = CASES / "garbled.toml"
MUTEX = ROOT / "tests/cases/function/bad_mutex.toml"

# each command that reads a file of entries, with what it needs besides: OUT is its output folder
TOOLS = {
    "ncl.generate": ["--cells", "CELLS", "--out", "OUT"],
    "ncl.verilog": ["--cells", "CELLS", "--out", "OUT"],
    "ncl.liberty": ["--cells", "CELLS", "--corner", "typ_1p20V_25C", "--lef", str(ROOT / "lef"), "--out", "OUT/ncl.lib"],
    "ncl.datasheet": ["--cells", "CELLS", "--characterised", str(ROOT / "tests/cases/datasheet/runs"), "--out", "OUT"],
    "ncl.orders": ["--entries", "CELLS", "--out", "OUT"],
}


def run(tool, cells, out):
    arguments = [str(cells) if item == "CELLS" else item.replace("OUT", str(out)) for item in TOOLS[tool]]
    return subprocess.run([sys.executable, "-m", tool, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=300)


def refused(result, tool, out):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1] == f"python3 -m {tool}: nothing written"
    assert not out.exists() or not any(out.iterdir())
    return result.stderr.splitlines()[:-1]


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_every_bad_entry_is_listed_and_nothing_written(tool, tmp_path):
    lines = refused(run(tool, TWO_BAD, tmp_path / "out"), tool, tmp_path / "out")
    assert lines == [f"{TWO_BAD}: entry 'ncl_test_2', field 'm': threshold 0 is below 1",
                     f"{TWO_BAD}: entry 'ncl_test_3', field 'drive': drive 0 is below 1"]


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_garbled_file_is_named_with_its_line(tool, tmp_path):
    lines = refused(run(tool, GARBLED, tmp_path / "out"), tool, tmp_path / "out")
    assert lines == [f"{GARBLED}, line 3, column 7: not valid TOML: Expected ']]' at the end of an array declaration"]


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_missing_file_is_named(tool, tmp_path):
    lines = refused(run(tool, tmp_path / "nokit.toml", tmp_path / "out"), tool, tmp_path / "out")
    assert lines == [f"{tmp_path / 'nokit.toml'}: cannot be read (No such file or directory)"]


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_a_bad_mutex_entry_stops_every_cell(tool, tmp_path):
    lines = refused(run(tool, MUTEX, tmp_path / "out"), tool, tmp_path / "out")
    assert lines == [f"{MUTEX}: entry 'ncl_mutex_1', field 'm': a mutex cell takes m = 1, n = 2, weights = [1, 1], variant static, reset none and inverted false, not m = 2"]


def test_generate_names_a_cell_once_when_it_cannot_be_drawn(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text((CASES / "m_one.toml").read_text().replace("inverted = false", "inverted = true")
                     .replace('variant = "static"', 'variant = "smtncl"'))
    result = subprocess.run([sys.executable, "-m", "ncl.generate", "--cells", str(cells), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert result.stderr.splitlines() == ["ncl_test_1: inverted outputs of variant 'smtncl' have no generator yet"]


@pytest.mark.parametrize("tool", sorted(TOOLS) + ["ncl.characterise", "ncl.hysteresis", "ncl.prelayout", "ncl.leakage", "ncl.sweep",
                                                   "ncl.standin", "ncl.crosscheck", "ncl.blocks.sampler", "ncl.reset_check",
                                                   "ncl.sleep_check", "ncl.register_check"])
def test_help_describes_every_option(tool):
    import importlib
    import argparse

    module = importlib.import_module(tool)
    captured = {}

    def parse(parser, *arguments, **options):
        captured["parser"] = parser
        raise SystemExit(0)

    original = argparse.ArgumentParser.parse_args
    argparse.ArgumentParser.parse_args = parse
    try:
        with pytest.raises(SystemExit):
            module.main([])
    finally:
        argparse.ArgumentParser.parse_args = original
    parser = captured["parser"]
    assert parser.description
    for action in parser._actions:
        assert action.help, f"{tool}: {action.option_strings or action.dest} has no help"
