import re
import shutil

import klayout.db as db
import pytest

from conftest import ROOT, built, by_stage
from ncl import entries, template

KIT = template.kit_root()


def micron_box(left, bottom, right, top):
    return db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000))


def drawn(cell_name):
    layout = db.Layout()
    layout.read(str(built(f"build/gds/{cell_name}.gds")))
    top = layout.cell(cell_name)
    assert top is not None, f"{cell_name} is not the top cell"
    return lambda key: template.drawn_region(layout, top, key)


def test_document_matches_the_kit():
    text = (ROOT / "doc" / "template.rst").read_text()
    rows = re.findall(r"^   \* - (.+)\n     - (.+)$", text, re.M)
    table = dict(rows[1 : 1 + len(template.read().rows())])
    assert table == dict(template.read().rows())


@pytest.mark.parametrize("entry", by_stage(entries.load(ROOT / "cells.toml"), lambda entry: entry.name))
def test_drawn_frame_matches_the_kit(entry):
    kit = template.read()
    region = drawn(entry.name)
    boundary = region("boundary")
    assert boundary.count() == 1
    width = boundary.bbox().width() / 1000
    assert boundary.bbox() == micron_box(0, 0, width, kit.row_height)
    assert round(width / kit.site_width, 6) == round(width / kit.site_width)

    metal = region("metal1")
    for rail in (kit.vss_rail, kit.vdd_rail):
        rail_box = micron_box(0, rail[0], width, rail[1])
        assert (db.Region(rail_box) - metal).is_empty(), f"rail {rail} is not fully drawn"
    assert metal.bbox().bottom == micron_box(0, kit.vss_rail[0], 0, 0).bottom
    assert metal.bbox().top == micron_box(0, 0, 0, kit.vdd_rail[1]).top
    assert metal.bbox().left >= 0 and metal.bbox().right <= round(width * 1000)

    overhang = kit.nwell_overhang
    assert (region("nwell") ^ db.Region(micron_box(-overhang, kit.nwell_y[0], width + overhang, kit.nwell_y[1]))).is_empty()
    overhang = kit.psd_overhang
    implants = db.Region(micron_box(-overhang, kit.psd_pmos_y[0], width + overhang, kit.psd_pmos_y[1]))
    implants.insert(micron_box(-overhang, kit.psd_tap_y[0], width + overhang, kit.psd_tap_y[1]))
    assert (region("psd") ^ implants).is_empty()

    activ = region("activ")
    for strip in (kit.ptap_activ_y, kit.ntap_activ_y):
        assert (db.Region(micron_box(0, strip[0], width, strip[1])) - activ).is_empty()


def fake_kit(tmp_path, change=None, drop_macro=None):
    """A copy of the kit's template files, with one figure changed."""
    root = tmp_path / "kit"
    kit = root / "ihp-sg13g2"
    for part in ("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "libs.tech/klayout/tech/sg13g2.lyp"):
        (kit / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / part, kit / part)
    if change:
        path = kit / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(change)
        index = layout.find_layer(31, 0)
        shapes = list(cell.shapes(index).each())
        box = shapes[0].bbox()
        cell.shapes(index).clear()
        cell.shapes(index).insert(db.Box(box.left, box.bottom + 10, box.right, box.top))
        layout.write(str(path))
    if drop_macro:
        path = kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
        path.write_text(path.read_text().replace(f"MACRO {drop_macro}", "MACRO nokit_cell"))
    return kit


def test_clean_copy_reads(tmp_path):
    assert template.read(str(fake_kit(tmp_path))) == template.read()


@pytest.mark.parametrize("cell_name", ["sg13g2_inv_1", "sg13g2_nand2_1"])
def test_cells_that_disagree_fail(tmp_path, cell_name):
    with pytest.raises(template.TemplateError, match="nwell_y differs"):
        template.read(str(fake_kit(tmp_path, change=cell_name)))


def test_missing_macro_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="no MACRO sg13g2_fill_1"):
        template.read(str(fake_kit(tmp_path, drop_macro="sg13g2_fill_1")))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(template.TemplateError, match="no ihp-sg13g2 kit"):
        template.kit_root()
