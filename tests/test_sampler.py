import re

import pytest

from conftest import CORE_CELLS, RELEASE_CELLS, ROOT, built
from ncl.blocks import sampler

TRACK_PITCH = 0.42


def placements(block):
    """Each instance's cell, orientation and Metal2 track residue, from the block's floorplan log."""
    log = built(f"build/blocks/{block}/logs/2_1_floorplan.log").read_text()
    placed = re.findall(r"^sampler: (\w+)_(r0|mx)_\d+ (\w+) at ([\d.]+) ([\d.]+)$", log, re.M)
    assert placed, "no placement lines in the floorplan log"
    residues = {}
    for cell, _, orientation, x, _ in placed:
        residue = round(float(x) % TRACK_PITCH, 3) % TRACK_PITCH
        residues.setdefault((cell, orientation), []).append(round(residue, 3))
    return residues


def test_routed_block_meets_every_track_offset():
    residues = placements("sampler_core")
    for cell in CORE_CELLS:
        for orientation in ("R0", "MX"):
            assert len(set(residues.get((cell, orientation), ()))) == sampler.TRACK_OFFSETS, (cell, orientation)


@pytest.mark.release
def test_full_block_holds_the_release_at_every_offset_and_the_first_five_once():
    residues = placements("sampler_full")
    for orientation in ("R0", "MX"):
        for cell in RELEASE_CELLS:
            assert len(set(residues.get((cell, orientation), ()))) == sampler.TRACK_OFFSETS, (cell, orientation)
        for cell in CORE_CELLS:
            assert len(residues.get((cell, orientation), ())) == 1, (cell, orientation)
    assert {cell for cell, _ in residues} == set(CORE_CELLS + RELEASE_CELLS)


def test_cells_placed_once_follow_the_copies_as_a_group_of_their_own():
    cells = [("ncl_a_1", ["A"], ["X"]), ("ncl_b_1", ["A"], ["X"]), ("ncl_c_1", ["A"], ["X"])]
    chosen = sampler.instances(cells, 3, once={"ncl_b_1"})
    for orientation in ("r0", "mx"):
        mine = [item for item in chosen if item[0].split("_")[-2] == orientation]
        assert [name for name, *_ in mine] == [f"ncl_{cell}_1_{orientation}_{copy}" for copy in range(3) for cell in "ac"] + [
            f"ncl_b_1_{orientation}_0"]
        assert [item[3] for item in mine] == [0, 0, 1, 1, 2, 2, 3]


def test_once_must_leave_a_cell_at_every_offset(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert sampler.main(["--config", "signoff/ncl_core.toml", "--once", "signoff/ncl_core.toml", "--name", "sampler_test",
                         "--out", str(out)]) == 2
    assert "holds every cell of signoff/ncl_core.toml" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("group,least,expected", [(21, 4, 8), (21, 8, 8), (21, 9, 15), (6, 0, 2), (7, 0, 1)])
def test_gap_moves_each_copy_by_one_offset(group, least, expected):
    gap = sampler.gaps(group, least)
    assert gap == expected
    assert (group + gap) % sampler.TRACK_OFFSETS == 1


def test_offsets_cover_every_residue():
    found = sampler.offsets({"first": 9, "second": 12}, 7, 4)
    for starts in found.values():
        assert sorted(start % sampler.TRACK_OFFSETS for start in starts) == list(range(7))


def write_lef(folder, size):
    path = folder / "cell.lef"
    path.write_text(f"MACRO ncl_test_1\n  SIZE {size} BY 3.78 ;\nEND ncl_test_1\n")
    return [path]


def test_whole_sites_are_read(tmp_path):
    assert sampler.lef_sites(write_lef(tmp_path, "4.32"), "ncl_test_1", 0.48) == 9


@pytest.mark.parametrize("size", ["4.3", "4.33"])
def test_width_off_the_site_grid_fails(tmp_path, size):
    with pytest.raises(sampler.SamplerError, match="not a whole number"):
        sampler.lef_sites(write_lef(tmp_path, size), "ncl_test_1", 0.48)


def test_missing_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO ncl_test_1\nEND ncl_test_1\n")
    with pytest.raises(sampler.SamplerError, match="no SIZE"):
        sampler.lef_sites([path], "ncl_test_1", 0.48)


def test_missing_macro_fails(tmp_path):
    with pytest.raises(sampler.SamplerError, match="no MACRO nokit_cell"):
        sampler.lef_sites(write_lef(tmp_path, "4.32"), "nokit_cell", 0.48)


def test_bad_configuration_stops_the_generator(tmp_path, capsys):
    config = tmp_path / "bad.toml"
    config.write_text("[library]\ncells = []\n")
    assert sampler.main(["--config", str(config), "--name", "sampler_test", "--out", str(tmp_path / "out")]) == 2
    assert "cells is missing or empty" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
