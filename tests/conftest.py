import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROJECT_PARTS = ("ncl", "cells.toml", "signoff", "spice", "lef", "verilog", "lib", "tests/faults")


def copy_project(target):
    """The project's sources in a fresh folder, without its build."""
    for part in PROJECT_PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, target / part, ignore=shutil.ignore_patterns("__pycache__"))
        elif source.is_file():
            (target / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / part)
    return target


def apply_patch(folder, patch):
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture
def project_copy(tmp_path):
    return copy_project(tmp_path / "project")


def built(path):
    """A file that an earlier build step must have made; a missing one fails the test."""
    full = ROOT / path
    if not full.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return full


def locked_rows(bench, limits="signoff/ncl_core.limits.toml"):
    """The locked spec rows of one bench, by the figure that each names."""
    rows = tomllib.loads((ROOT / limits).read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].split(".", 1)[0] == bench}


def outside(row, value):
    """Whether a figure lies outside its row's bounds."""
    return value < row.get("min", -math.inf) or value > row.get("max", math.inf)


def printed_figures(text):
    """name = value lines, as a bench prints them; any other line fails."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in figures, line
        figures[name] = float(value)
    return figures


def levels(points):
    """A PWL of steps for a stand-in cell: each (time ns, volts) holds until the next, with 10 ps edges."""
    pieces = [f"0 {points[0][1]:g}"]
    for (_, before), (time, value) in zip(points, points[1:]):
        pieces.append(f"{time:g}n {before:g} {time + 0.01:g}n {value:g}")
    return f"pwl({' '.join(pieces)})"


def library_cells(config):
    """The [library] cells of a signoff configuration."""
    return tomllib.loads((ROOT / config).read_text())["library"]["cells"]


CORE_CELLS = library_cells("signoff/ncl_core.toml")
RELEASE_CELLS = [cell for cell in library_cells("signoff/ncl_sg13g2.toml") if cell not in CORE_CELLS]


def by_stage(values, name=lambda value: value):
    """Test parameters by cell; those of a cell outside the first five are marked release, for CI stage 2."""
    return [pytest.param(value, marks=() if name(value) in CORE_CELLS else pytest.mark.release, id=name(value))
            for value in values]
