"""The build cache of ncl.generate: a cell drawn from the same sources is copied, anything else is drawn."""
import json

import pytest

from ncl import generate
from ncl.entries import load_one

CELLS = "cells.toml"


@pytest.fixture
def drawn(monkeypatch):
    """build_one replaced by a stand-in that writes the four files and counts its calls."""
    calls = []

    def fake_build(entry, out):
        calls.append(entry.name)
        for folder, suffix in generate.WRITTEN.items():
            (out / folder).mkdir(parents=True, exist_ok=True)
            text = json.dumps({"cell": entry.name, "width_um": 1, "area_um2": 1, "devices": 1, "route_tries": 1,
                               "route_rounds": 1, "cpu_s": 1.0}) if folder == "layout" else f"{folder} {len(calls)}\n"
            (out / folder / f"{entry.name}{suffix}").write_text(text)

    monkeypatch.setattr(generate, "build_one", fake_build)
    return calls


def test_the_same_sources_are_drawn_once(tmp_path, drawn):
    entry = load_one("ncl_th22r_1", CELLS)
    first = generate.build_cached(entry, tmp_path / "a", tmp_path / "cache", CELLS)
    second = generate.build_cached(entry, tmp_path / "b", tmp_path / "cache", CELLS)
    assert drawn == ["ncl_th22r_1"]
    assert (first["cached"], second["cached"]) == (False, True)
    assert (tmp_path / "b" / "lef" / "ncl_th22r_1.lef").read_text() == "lef 1\n"


def test_changed_entries_or_another_cell_are_drawn_again(tmp_path, drawn):
    other = tmp_path / "cells.toml"
    other.write_text(open(CELLS).read() + "\n# changed\n")
    generate.build_cached(load_one("ncl_th22r_1", CELLS), tmp_path / "a", tmp_path / "cache", CELLS)
    generate.build_cached(load_one("ncl_th22r_1", CELLS), tmp_path / "b", tmp_path / "cache", other)
    generate.build_cached(load_one("ncl_th23_1", CELLS), tmp_path / "c", tmp_path / "cache", CELLS)
    assert drawn == ["ncl_th22r_1", "ncl_th22r_1", "ncl_th23_1"]


def test_the_key_changes_with_a_source():
    assert generate.source_key(CELLS, "ncl_th22r_1") != generate.source_key(CELLS, "ncl_th23_1")
    assert generate.source_key(CELLS, "ncl_th22r_1") == generate.source_key(CELLS, "ncl_th22r_1")


def test_an_incomplete_build_in_the_cache_is_drawn_again(tmp_path, drawn):
    entry = load_one("ncl_th22r_1", CELLS)
    generate.build_cached(entry, tmp_path / "a", tmp_path / "cache", CELLS)
    key = generate.source_key(CELLS, entry.name)
    (tmp_path / "cache" / key / "lef" / "ncl_th22r_1.lef").unlink()
    again = generate.build_cached(entry, tmp_path / "b", tmp_path / "cache", CELLS)
    assert drawn == ["ncl_th22r_1", "ncl_th22r_1"] and not again["cached"]


def test_a_missing_file_of_entries_fails(tmp_path, drawn):
    with pytest.raises(OSError):
        generate.build_cached(load_one("ncl_th22r_1", CELLS), tmp_path / "a", tmp_path / "cache", tmp_path / "none.toml")
