import shutil
import subprocess
import sys
import time

import klayout.db as db
import pytest

from conftest import CORE_CELLS, RELEASE_CELLS, ROOT, built, by_stage
from ncl import entries, pcell, schematic, sweep
from ncl.generate import build_one
from ncl.layout import cell, route
from ncl.layout.geometry import Rect, Shape
from ncl.networks import NetworkError

LEGAL = dict(m=2, n=3, weights="", drive=1, variant="static", reset="none", inverted=False, entry_name="")


def gate(**changes):
    return {**LEGAL, **changes}


def toml_entry(name, **changes):
    """The same parameters as a table of cells.toml."""
    raw = dict(name=name, kind="thmn", m=2, n=3, weights=[1, 1, 1], variant="static", reset="none", inverted=False, drive=1)
    raw.update(changes)
    return raw


def cells():
    return entries.load(ROOT / "cells.toml")


def instance(kind, parameters):
    pcell.register()
    layout = db.Layout()
    variant = layout.create_cell(pcell.PCELLS[kind], pcell.LIBRARY, parameters)
    assert variant is not None
    return layout, variant


def draws_nothing(layout, variant):
    return all(variant.shapes(index).is_empty() for index in layout.layer_indexes() if index != layout.error_layer())


def differences(layout, top, reference, reference_top):
    """Layers whose shapes or labels differ between two cells, each taken flat."""
    found = []
    infos = {str(info): info for info in list(layout.layer_infos()) + list(reference.layer_infos())}
    for key, info in sorted(infos.items()):
        pair = []
        for each, each_top in ((layout, top), (reference, reference_top)):
            index = each.find_layer(info)
            region, texts = db.Region(), []
            if index is not None:
                polygons = each_top.begin_shapes_rec(index)
                polygons.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
                region = db.Region(polygons)
                shapes = each_top.begin_shapes_rec(index)
                while not shapes.at_end():
                    if shapes.shape().is_text():
                        texts.append((shapes.shape().text.string, str(shapes.trans() * shapes.shape().text.trans)))
                    shapes.next()
            pair.append((region, sorted(texts)))
        if not (pair[0][0] ^ pair[1][0]).is_empty():
            found.append(f"{key} shapes")
        if pair[0][1] != pair[1][1]:
            found.append(f"{key} labels")
    return found


def one_box(box, label=None):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.Box(*box))
    if label:
        top.shapes(layout.layer(8, 25)).insert(db.Text(label[0], db.Trans(label[1], label[2])))
    return layout, top


@pytest.mark.parametrize("first,second,found", [
    (((0, 0, 100, 100), ("A", 50, 50)), ((0, 0, 100, 100), ("A", 50, 50)), []),
    (((0, 0, 100, 100), ("A", 50, 50)), ((0, 0, 105, 100), ("A", 50, 50)), ["8/0 shapes"]),
    (((0, 0, 100, 100), ("A", 50, 50)), ((0, 0, 100, 100), ("A", 55, 50)), ["8/25 labels"]),
    (((0, 0, 100, 100), ("A", 50, 50)), ((0, 0, 100, 100), None), ["8/25 labels"]),
])
def test_differences_are_found_both_ways(first, second, found):
    one, other = one_box(*first), one_box(*second)
    assert differences(*one, *other) == found
    assert differences(*other, *one) == found


# library and parameters

def test_library_is_registered_once():
    first = pcell.register()
    assert pcell.register() is first
    library = db.Library.library_by_name("ncl_sg13g2")
    assert library is not None
    assert sorted(library.layout().pcell_names()) == ["DREG", "MUTEX", "THmn"]


def test_gate_parameters():
    declared = {parameter.name: parameter for parameter in pcell.Gate().get_parameters()}
    assert tuple(declared) == ("m", "n", "weights", "drive", "variant", "reset", "inverted", "entry_name")
    assert [declared[name].default for name in LEGAL] == [2, 2, "", 1, "static", "none", False, ""]
    assert [choice for choice in declared["variant"].choice_values()] == ["static", "smtncl", "smtncl1"]
    assert [choice for choice in declared["reset"].choice_values()] == ["none", "null"]


def test_register_parameters():
    declared = [parameter.name for parameter in pcell.Register().get_parameters()]
    assert declared == ["drive", "entry_name"]


def test_library_names_are_those_of_cells_toml():
    for entry in cells():
        parameters = pcell.parameters_of(entry)
        assert pcell.entry_of(entry.kind, parameters) == entry
        assert pcell.entry_of(entry.kind, {**parameters, "entry_name": ""}) == entry, entry.name


@pytest.mark.parametrize("weights,name", [("2,1,1,1", "ncl_th34w2_1"), ("1,2,1,1", "ncl_th34w1211_1"), ("3,2,2,1", "ncl_th34w322_1")])
def test_weights_that_are_not_first_heaviest_are_spelt_out(weights, name):
    assert pcell.entry_of("thmn", gate(m=3, n=4, weights=weights)).name == name


@pytest.mark.parametrize("changes", [dict(m=5, n=4, weights="2,1,1,1"), dict(m=1), dict(n=4, weights="1,1,1,1"), dict(n=1, m=1), dict(drive=1)])
def test_sets_at_a_limit_are_legal(changes):
    entry = pcell.entry_of("thmn", gate(**changes))
    assert (entry.m, entry.n) == (changes.get("m", 2), changes.get("n", 3))


# illegal parameters, refused with the message of the check of cells.toml

ILLEGAL = [
    (dict(m=0), toml_entry("ncl_th03_1", m=0), "m", "threshold 0 is below 1"),
    (dict(m=4), toml_entry("ncl_th43_1", m=4), "m", "threshold 4 is above the weight sum 3"),
    (dict(m=6, n=4, weights="2,1,1,1"), toml_entry("ncl_th64w2_1", m=6, n=4, weights=[2, 1, 1, 1]), "m", "threshold 6 is above the weight sum 5"),
    (dict(weights="1,0,1"), toml_entry("ncl_th23w101_1", weights=[1, 0, 1]), "weights", "weight 0 is below 1"),
    (dict(n=5), toml_entry("ncl_th25_1", n=5, weights=[1, 1, 1, 1, 1]), "n", "5 inputs, the limit is 1 to 4"),
    (dict(variant="smtncl2"), toml_entry("ncl_th23_1", variant="smtncl2"), "variant", "unknown variant 'smtncl2' (known: static, smtncl, smtncl1)"),
    (dict(drive=0), toml_entry("ncl_th23_0", drive=0), "drive", "drive 0 is below 1"),
]


@pytest.mark.parametrize("changes,raw,field,message", ILLEGAL, ids=[f"{case[2]}-{case[1]['name']}" for case in ILLEGAL])
def test_illegal_set_is_refused_with_the_entry_message(changes, raw, field, message):
    with pytest.raises(entries.EntryError) as refused:
        pcell.entry_of("thmn", gate(**changes))
    assert str(refused.value) == f"ncl_sg13g2.THmn: entry '{pcell.described('thmn', gate(**changes))}', field '{field}': {message}"
    with pytest.raises(entries.EntryError) as checked:
        entries.check_entry(raw, 0)
    assert str(checked.value) == f"cells.toml: entry '{raw['name']}', field '{field}': {message}"


@pytest.mark.parametrize("changes,raw,field,message", ILLEGAL, ids=[f"{case[2]}-{case[1]['name']}" for case in ILLEGAL])
def test_library_draws_nothing_for_an_illegal_set(changes, raw, field, message):
    layout, variant = instance("thmn", gate(**changes))
    assert draws_nothing(layout, variant)
    (text,) = pcell.refusals(layout, variant)
    assert text == f"ncl_sg13g2.THmn: entry '{pcell.described('thmn', gate(**changes))}', field '{field}': {message}"


def test_register_bit_below_drive_one_is_refused():
    with pytest.raises(entries.EntryError, match=r"^ncl_sg13g2\.DREG: entry 'drive=0', field 'drive': drive 0 is below 1$"):
        pcell.entry_of("dreg", {"drive": 0, "entry_name": ""})
    layout, variant = instance("dreg", {"drive": 0, "entry_name": ""})
    assert draws_nothing(layout, variant)
    assert pcell.refusals(layout, variant) == ["ncl_sg13g2.DREG: entry 'drive=0', field 'drive': drive 0 is below 1"]


def test_refusal_names_the_parameters_not_a_made_up_cell():
    parameters = gate(m=0, n=4, weights="2,1,1,1")
    layout, variant = instance("thmn", parameters)
    (text,) = pcell.refusals(layout, variant)
    assert text == ("ncl_sg13g2.THmn: entry 'm=0, n=4, weights=2,1,1,1, drive=1, variant=static, reset=none, inverted=False', "
                    "field 'm': threshold 0 is below 1")
    assert "ncl_th04" not in text and "\n" not in text and "/" not in text


def test_named_refusal_keeps_the_name():
    layout, variant = instance("thmn", gate(m=0, entry_name="my_gate"))
    assert pcell.refusals(layout, variant) == ["ncl_sg13g2.THmn: entry 'my_gate', field 'm': threshold 0 is below 1"]


GARBLED = [
    (dict(weights="2,x,1"), "weights", "must be list, not '2,x,1'"),
    (dict(weights="2,,1"), "weights", "must be list, not '2,,1'"),
    (dict(weights="2 1 1"), "weights", "must be list, not '2 1 1'"),
    (dict(weights="[2,1,1]"), "weights", "1 weights for 3 inputs"),
    (dict(weights="2.0,1,1"), "weights", "weight 2.0 is not an integer"),
    (dict(weights="02,1,1"), "weights", "must be list, not '02,1,1'"),
    (dict(weights="\u0662,\u0661,\u0661"), "weights", "must be list, not '\u0662,\u0661,\u0661'"),
    (dict(weights=7), "weights", "must be list, not 7"),
    (dict(m="2"), "m", "must be an integer, not '2'"),
    (dict(inverted="no"), "inverted", "must be bool, not 'no'"),
    (dict(entry_name="2fast"), "name", "'2fast' is not a cell name (a letter, then letters, digits or _)"),
    (dict(variant="smtncl", reset="null"), "reset", "a smtncl gate has no reset input"),
]


@pytest.mark.parametrize("text,weights", [("2,1,1,", [2, 1, 1]), ("1_0,1,1", [10, 1, 1]), (" 2 , 1 ,1", [2, 1, 1])])
def test_weights_read_as_a_cells_toml_array(text, weights):
    assert list(pcell.entry_of("thmn", gate(weights=text)).weights) == weights


@pytest.mark.parametrize("kind,parameters,field", [
    ("thmn", dict(LEGAL, bogus=1), "bogus"),
    ("dreg", dict(drive=1, entry_name="", inverted=True), "inverted"),
    ("dreg", dict(drive=1, entry_name="", reset="null"), "reset"),
])
def test_unknown_parameter_is_refused(kind, parameters, field):
    with pytest.raises(entries.EntryError, match=rf"field '{field}': unknown parameter"):
        pcell.entry_of(kind, parameters)


@pytest.mark.parametrize("first,second", [("12,1", "1,2"), ("11,2,1", "1,1,2")])
def test_weights_of_two_digits_keep_names_apart(first, second):
    m = 2 if first.count(",") == 1 else 3
    one = pcell.entry_of("thmn", gate(m=m, n=first.count(",") + 1, weights=first)).name
    other = pcell.entry_of("thmn", gate(m=m, n=second.count(",") + 1, weights=second)).name
    assert one != other


def test_an_entry_may_bear_the_name_of_a_pcell():
    entry = pcell.entry_of("thmn", gate(m=2, n=2, reset="null", entry_name="THmn"))
    layout, drawn = pcell.instantiate(entry)
    assert [each.name for each in layout.each_cell()] == ["THmn"] and len(drawn.circuit.devices) == 14


@pytest.mark.parametrize("changes,field,message", GARBLED)
def test_garbled_parameter_is_refused(changes, field, message):
    with pytest.raises(entries.EntryError) as refused:
        pcell.entry_of("thmn", gate(**changes))
    assert refused.value.field == field and str(refused.value).endswith(f"field '{field}': {message}")
    layout, variant = instance("thmn", gate(**changes))
    assert draws_nothing(layout, variant) and len(pcell.refusals(layout, variant)) == 1


@pytest.mark.parametrize("field", ["m", "n", "weights", "drive", "variant", "reset", "inverted"])
def test_missing_parameter_is_refused(field):
    parameters = {key: value for key, value in LEGAL.items() if key != field}
    with pytest.raises(entries.EntryError, match=rf"field '{field}': missing$"):
        pcell.entry_of("thmn", parameters)


def test_kind_without_a_pcell_is_refused():
    with pytest.raises(pcell.PCellError, match="no PCell for kind 'nokit'"):
        pcell.entry_of("nokit", LEGAL)
    forged = entries.Entry("ncl_nokit_1", "nokit", 2, 3, (1, 1, 1), "static", "none", False, 1)
    with pytest.raises(pcell.PCellError, match="no PCell for kind 'nokit'"):
        pcell.parameters_of(forged)


def test_entry_made_around_the_check_is_refused():
    forged = entries.Entry("ncl_th03_1", "thmn", 0, 3, (1, 1, 1), "static", "none", False, 1)
    with pytest.raises(entries.EntryError, match="threshold 0 is below 1"):
        pcell.instantiate(forged)


@pytest.mark.parametrize("changes,message", [
    (dict(variant="smtncl", inverted=True), "ncl_th22is_1: inverted outputs of variant 'smtncl' have no generator yet"),
    (dict(inverted=True, drive=2), "ncl_th22i_2: an inverted output is the node N itself, so drive 2 has no generator yet"),
])
def test_legal_set_the_generator_cannot_draw_is_reported(changes, message):
    entry = pcell.entry_of("thmn", gate(m=2, n=2, weights="", **changes))
    layout, variant = instance("thmn", pcell.parameters_of(entry))
    assert draws_nothing(layout, variant)
    assert pcell.refusals(layout, variant) == [message]
    with pytest.raises(NetworkError, match=message.split(": ", 1)[1]):
        pcell.instantiate(entry)


# drawing through the library

def test_library_cell_equals_the_generator():
    (entry,) = [entry for entry in cells() if entry.name == "ncl_th22r_1"]
    layout, variant = instance("thmn", pcell.parameters_of(entry))
    assert pcell.refusals(layout, variant) == [] and not draws_nothing(layout, variant)
    reference = cell.to_klayout(cell.generate(entry))
    assert differences(layout, variant, reference, reference.top_cell()) == []


def test_build_writes_one_drawing(tmp_path):
    (entry,) = [entry for entry in cells() if entry.name == "ncl_th22r_1"]
    build_one(entry, tmp_path)
    drawn = pcell.drawings[entry]
    written = (tmp_path / "spice" / "ncl_th22r_1.spice").read_text()
    assert written == schematic.write(drawn.circuit) == (ROOT / "spice" / "ncl_th22r_1.spice").read_text()
    assert (tmp_path / "lef" / "ncl_th22r_1.lef").read_text() == (ROOT / "lef" / "ncl_th22r_1.lef").read_text()
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "ncl_th22r_1.gds"))
    assert [each.name for each in layout.each_cell()] == ["ncl_th22r_1"]
    _, again = pcell.instantiate(entry)
    assert again is drawn


# the editor: KLayout's own Python registers the library through klayout/ncl_sg13g2.py and
# places a cell of cells.toml by library and PCell name, one KLayout run per cell; ncl_th34w2_1
# and ncl_dregs_1 take the longest

EDITOR = """
import pya
from ncl import entries, pcell
for entry in entries.load(cells):
    if entry.name not in names.split(","):
        continue
    layout = pya.Layout()
    variant = layout.create_cell(pcell.PCELLS[entry.kind], "ncl_sg13g2", pcell.parameters_of(entry))
    refused = pcell.refusals(layout, variant)
    assert not refused, refused
    top = layout.create_cell(entry.name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out + "/" + entry.name + ".gds", options)
    print(entry.name, top.bbox())
"""


@pytest.mark.parametrize("name", by_stage(CORE_CELLS + RELEASE_CELLS))
def test_cell_places_in_the_editor(name, tmp_path):
    names = [name]
    references = {name: built(f"build/gds/{name}.gds") for name in names}
    klayout = shutil.which("klayout")
    assert klayout, "no klayout on PATH"
    script = tmp_path / "place.py"
    script.write_text(EDITOR)
    started = time.time()
    done = subprocess.run(
        [klayout, "-b", "-rm", str(ROOT / "klayout" / "ncl_sg13g2.py"), "-rd", f"cells={ROOT / 'cells.toml'}",
         "-rd", f"names={','.join(names)}", "-rd", f"out={tmp_path}", "-r", str(script)],
        cwd=tmp_path, capture_output=True, text=True, timeout=1800,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    print(f"editor run: {time.time() - started:.0f} s")
    for name, reference_path in references.items():
        placed, reference = db.Layout(), db.Layout()
        placed.read(str(tmp_path / f"{name}.gds"))
        reference.read(str(reference_path))
        (top,) = [each for each in placed.each_cell() if each.name == name]
        assert differences(placed, top, reference, reference.top_cell()) == [], name


# sweep

@pytest.mark.parametrize("name,m,n,weights,variant", [("TH12", 1, 2, "1,1", "static"), ("TH54w322", 5, 4, "3,2,2,1", "static"),
                                                      ("TH24w22", 2, 4, "2,2,1,1", "static"), ("TH33w2", 3, 3, "2,1,1", "static"),
                                                      ("TH23s1", 2, 3, "1,1,1", "smtncl1"), ("TH54w322s1", 5, 4, "3,2,2,1", "smtncl1")])
def test_gate_names(name, m, n, weights, variant):
    parameters = sweep.gate_parameters(name)
    assert (parameters["m"], parameters["n"], parameters["weights"], parameters["variant"]) == (m, n, weights, variant)
    assert pcell.entry_of("thmn", parameters).name == f"ncl_{name.lower()}_1"


@pytest.mark.parametrize("name", ["TH5", "th23", "TH23w", "TH23w2222", "TH23w21", "TH23x2", "TH23s", "TH23s2", "TH23S1", ""])
def test_garbled_gate_name_is_refused(name):
    with pytest.raises(sweep.SweepError):
        sweep.gate_parameters(name)


def test_every_gate_of_the_set_is_legal():
    names = [pcell.entry_of("thmn", sweep.gate_parameters(name)).name for name in sweep.GATES]
    assert len(set(names)) == len(sweep.GATES) == 48


def test_sweep_row_of_a_gate_that_routes():
    row = sweep.sweep_one("TH12")
    assert row["routed"] and row["stop"] == row["message"] == "" and row["cell"] == "ncl_th12_1"
    assert row["width_um"] > 0 and row["tries"] >= 1 and row["rounds"] >= 1


STOP = "ncl_th24_1: no placement routed after {tries} tries and {rounds} router rounds (budget 700), widths 9.12 to 12 um; last errors: []"


@pytest.mark.parametrize("tries,rounds,stop", [(56, 699, "every try"), (47, 700, "round budget"), (31, 701, "round budget")])
def test_stop_is_told_by_its_counts(monkeypatch, tries, rounds, stop):
    def stopped(entry):
        raise cell.LayoutError(STOP.format(tries=tries, rounds=rounds))
    monkeypatch.setattr(pcell, "instantiate", stopped)
    row = sweep.sweep_one("TH24")
    assert (row["routed"], row["tries"], row["rounds"], row["stop"]) == (False, tries, rounds, stop)
    assert row["message"] == "LayoutError: " + STOP.format(tries=tries, rounds=rounds)


def test_stop_without_counts_is_an_error(monkeypatch):
    def broken(entry):
        raise cell.LayoutError("ncl_th24_1: a 900 nm n-device does not fit its row")
    monkeypatch.setattr(pcell, "instantiate", broken)
    row = sweep.sweep_one("TH24")
    assert (row["routed"], row["tries"], row["rounds"], row["stop"]) == (False, None, None, "error")


ROUTED = dict(gate="TH12", cell="ncl_th12_1", routed=True, width_um=3.84, area_um2=14.5152, tries=1, rounds=9, metal2=False, cpu_s=0.9,
              stop="", message="")
STOPPED = dict(gate="TH24", cell="ncl_th24_1", routed=False, width_um=None, area_um2=None, tries=56, rounds=560, metal2=None,
               cpu_s=300.0, stop="every try", message="LayoutError: ncl_th24_1: no placement routed")


def test_table_lists_a_stopped_gate_as_it_is():
    text = sweep.table([ROUTED, STOPPED], 4, 100.0)
    assert text.startswith(".. generated by python3 -m ncl.sweep --out doc/pcell_sweep.rst --jobs 4 TH12 TH24; do not edit\n")
    assert "1 of 2 gates routed" in text and "100 s of wall time and 301 CPU s with 4 workers" in text
    assert "   * - TH24\n     - ncl_th24_1\n     - no\n     -\n     -\n     - 56\n     - 560\n     -\n     - 300\n     - every try\n     - LayoutError" in text
    assert "   * - TH12\n     - ncl_th12_1\n     - yes\n     - 3.84\n     - 14.5152\n     - 1\n     - 9\n     - no\n     - 0.9\n     -\n     -\n" in text


def test_table_of_the_whole_set_names_no_gates():
    rows = [{**ROUTED, "gate": gate} for gate in sweep.GATES]
    assert sweep.table(rows, 4, 1.0).startswith(".. generated by python3 -m ncl.sweep --out doc/pcell_sweep.rst --jobs 4; do not edit\n")
    assert sweep.table(rows, 2, 1.0, "build/sweep.rst").startswith(".. generated by python3 -m ncl.sweep --out build/sweep.rst --jobs 2;")


@pytest.mark.parametrize("row", [
    {key: value for key, value in ROUTED.items() if key != "rounds"},
    {key: value for key, value in STOPPED.items() if key != "message"},
    {**ROUTED, "stop": "every try"},
    {**STOPPED, "stop": ""},
    {**STOPPED, "message": ""},
    {**ROUTED, "routed": "yes"},
    {**ROUTED, "metal2": None},
    {**STOPPED, "metal2": False},
])
def test_table_refuses_a_garbled_row(row):
    with pytest.raises(sweep.SweepError):
        sweep.table([ROUTED, row], 4, 1.0)


# router fixes that the drive-2 cells called for

def metal(net, rect):
    return Shape("metal1", net, rect)


def test_fill_inside_a_shape_of_its_net_is_kept():
    squares = [metal("a", Rect.around(x, 0, 80)) for x in (0, 85, 170)]
    added, failed = route.gap_fills(squares, "metal1", 180)
    assert failed == [] and [shape.rect for shape in added] == [Rect(80, -80, 90, 80)]


def test_fill_one_nm_out_of_its_shape_is_not_covered():
    shape = Rect(0, 0, 100, 100)
    assert route.covered([shape], [Rect(0, 0, 100, 100)])
    assert not route.covered([shape], [Rect(0, 0, 101, 100)])
    assert not route.covered([shape], [Rect(-1, 0, 100, 100)])
    assert not route.covered([shape, Rect(200, 0, 300, 100)], [Rect(10, 10, 20, 20), Rect(150, 10, 160, 20)])


@pytest.mark.parametrize("rect,snapped", [
    ((2915, 2001, 3065, 2130), (2915, 2000, 3065, 2130)),
    ((1, 1, 4, 4), (0, 0, 5, 5)),
    ((-3, -7, -1, 2), (-5, -10, 0, 5)),
    ((0, 5, 10, 15), (0, 5, 10, 15)),
])
def test_notch_box_grows_out_to_the_grid(rect, snapped):
    assert route.on_grid(Rect(*rect)) == Rect(*snapped)


# KLayout keeps one variant for parameter values that compare equal (design review P1)

VARIANTS = """
import sys
import klayout.db as db
from ncl import pcell
pcell.register()
layout = db.Layout()
for m in ({first}, {second}):
    variant = layout.create_cell("THmn", "ncl_sg13g2", dict(m=m, n=2, weights="", drive=1, variant="static", reset="none",
                                                          inverted=False, entry_name=""))
    area = sum(polygon.area() for index in layout.layer_indexes() if index != layout.error_layer()
               for polygon in variant.each_shape(index))
    print(repr(m), pcell.refusals(layout, variant), area)
"""


@pytest.mark.parametrize("first,second", [("2", "2.0"), ("2.0", "2")])
def test_whole_float_draws_the_cell_of_its_integer_in_either_order(first, second):
    done = subprocess.run([sys.executable, "-c", VARIANTS.format(first=first, second=second)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    lines = [line.split(" ", 1) for line in done.stdout.splitlines()]
    assert [value for value, _ in lines] == [first, second]
    assert lines[0][1] == lines[1][1] and lines[0][1].startswith("[] ") and not lines[0][1].endswith(" 0")


def test_a_float_that_is_no_whole_number_is_refused():
    with pytest.raises(entries.EntryError, match="field 'm': must be an integer, not 2.5"):
        pcell.entry_of("thmn", gate(m=2.5, n=2))
