import shutil
import subprocess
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
