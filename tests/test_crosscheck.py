import json
import shutil
import tomllib

import pytest

from conftest import ROOT, built
from ncl import crosscheck

CASES = ROOT / "tests" / "cases" / "crosscheck"
CELLS = ("ncl_th23_1", "ncl_th22r_1")
JSON_KEYS = {"delay": "delay_ns", "transition": "transition_ns", "current": "current_na", "power": "power_pw"}


def built_json(cell):
    return built(f"build/characterise/{cell}.{crosscheck.CORNER}.json")


def built_inputs():
    for cell in CELLS:
        built_json(cell)
        built(f"build/extracted/{cell}.spice")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    built_inputs()
    return crosscheck.measure(tmp_path_factory.mktemp("crosscheck"))


@pytest.fixture
def characterised_copy(tmp_path):
    folder = tmp_path / "characterise"
    folder.mkdir()
    for cell in CELLS:
        shutil.copy(built_json(cell), folder)
    return folder


def test_built_files_pass(tmp_path, capsys):
    built_inputs()
    code = crosscheck.main(["--characterised", str(ROOT / "build" / "characterise"), "--work", str(tmp_path)])
    output = capsys.readouterr().out
    assert code == 0, output
    assert output.count("pass  ") == 6
    assert "6 of 6 comparisons pass" in output


# edits of the built tables

def timing_entry(data, measured, cell):
    (bench,) = [bench for bench in crosscheck.TIMING_BENCHES if bench.cell == cell]
    figures = measured.timing[bench]
    row = crosscheck.grid_index(data["slews_ns"], figures["slew_ns"], "slew")
    column = crosscheck.grid_index(data["loads_pf"], figures["load_pf"], "load")
    (arc,) = [arc for arc in data["arcs"] if (arc["pin"], arc["input_edge"]) == (bench.pin, bench.input_edge)]
    return figures, arc, row, column


def leakage_entry(data):
    vector, state = crosscheck.LEAKAGE_STATE
    (entry,) = [entry for entry in data["leakage"] if entry["inputs"] == vector and entry["state"] == state]
    return entry


def pin_arcs(data, pin):
    rise, fall = (next(arc for arc in data["arcs"] if arc["pin"] == pin and arc["input_edge"] == edge) for edge in ("rise", "fall"))
    return rise, fall


def apply(case, characterised, measured):
    data = characterised[case["cell"]]
    edit = case["edit"]
    figure = case.get("figure")
    if edit in ("shift", "scale") and figure in ("current", "power"):
        entry = leakage_entry(data)
        hand = crosscheck.hand_leakage(measured) * (1e9 if figure == "current" else measured.supply * 1e12)
        key = JSON_KEYS[figure]
        entry[key] = hand * (1 + case["by"] * crosscheck.LEAKAGE_TOLERANCE) if edit == "shift" else entry[key] * case["by"]
    elif edit == "shift":
        figures, arc, row, column = timing_entry(data, measured, case["cell"])
        key = JSON_KEYS[figure]
        arc[key][row][column] = figures[key] * (1 + case["by"] * crosscheck.TIMING_TOLERANCE)
    elif edit == "swap_tables":
        rise, fall = pin_arcs(data, "A")
        for key in ("delay_ns", "transition_ns"):
            rise[key], fall[key] = fall[key], rise[key]
    elif edit == "swap_labels":
        rise, fall = pin_arcs(data, "A")
        for key in ("input_edge", "output_edge"):
            rise[key], fall[key] = fall[key], rise[key]
    else:
        raise AssertionError(f"unknown edit {edit}")


def cases():
    with open(CASES / "cases.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


def reloaded(characterised, folder):
    """The records written out and read back, as the command line reads them."""
    folder.mkdir(exist_ok=True)
    for cell, data in characterised.items():
        (folder / f"{cell}.{crosscheck.CORNER}.json").write_text(json.dumps(data))
    return crosscheck.load_all(folder)


@pytest.mark.parametrize("case", cases(), ids=lambda case: case["name"])
def test_edited_characterisation(case, measured, tmp_path):
    characterised = {cell: json.loads(built_json(cell).read_text()) for cell in CELLS}
    built_records = reloaded(characterised, tmp_path / "built")
    assert all(comparison.passed for comparison in crosscheck.compare(measured, built_records))
    apply(case, characterised, measured)
    edited = reloaded(characterised, tmp_path / "edited")
    if "error" in case:
        with pytest.raises(crosscheck.CrosscheckError, match=case["error"]):
            crosscheck.compare(measured, edited)
        return
    comparisons = crosscheck.compare(measured, edited)
    failed = sorted(comparison.label.rsplit(", ", 1)[1] for comparison in comparisons if not comparison.passed)
    assert failed == sorted(case["failing"]), [comparison.line() for comparison in comparisons]
    if failed:
        assert all(case["cell"] in comparison.label for comparison in comparisons if not comparison.passed)


# missing and garbled inputs

def test_missing_json_fails(characterised_copy, tmp_path, capsys):
    (characterised_copy / f"ncl_th22r_1.{crosscheck.CORNER}.json").unlink()
    code = crosscheck.main(["--characterised", str(characterised_copy), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "ncl_th22r_1.typ_1p20V_25C.json" in capsys.readouterr().err


def test_truncated_json_fails(characterised_copy, tmp_path, capsys):
    shutil.copy(CASES / "truncated.json", characterised_copy / f"ncl_th23_1.{crosscheck.CORNER}.json")
    code = crosscheck.main(["--characterised", str(characterised_copy), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_missing_extracted_netlist_fails(tmp_path):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    with pytest.raises(crosscheck.CrosscheckError, match="ncl_th23_1.spice is missing"):
        crosscheck.measure(tmp_path / "work", benches=tmp_path / "benches")


def test_deck_at_another_corner_fails(tmp_path):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    deck = tmp_path / "benches" / "leakage_paths.sp"
    deck.write_text(deck.read_text().replace(".temp 25", ".temp 125"))
    with pytest.raises(crosscheck.CrosscheckError, match="not at typ_1p20V_25C"):
        crosscheck.prepare(deck, crosscheck.spice.corner(crosscheck.CORNER))


# the decks' own stimulus

RISE = crosscheck.TIMING_BENCHES[0]


def settled(input_slew_ns):
    return {"input_slew": input_slew_ns * 1e-9, "x_before": 0.0, "x_after": 1.2}


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_input_slew_off_the_grid_point_fails(factor):
    with pytest.raises(crosscheck.CrosscheckError, match="input slew"):
        crosscheck.check_stimulus(RISE, settled(0.3294 * factor), 0.3294, 1.2)


@pytest.mark.parametrize("factor", [1.009, 0.991])
def test_input_slew_near_the_grid_point_passes(factor):
    crosscheck.check_stimulus(RISE, settled(0.3294 * factor), 0.3294, 1.2)


@pytest.mark.parametrize("name,level", [("x_before", 0.121), ("x_after", 1.079)])
def test_output_not_settled_fails(name, level):
    figures = dict(settled(0.3294), **{name: level})
    with pytest.raises(crosscheck.CrosscheckError, match=name):
        crosscheck.check_stimulus(RISE, figures, 0.3294, 1.2)


# leakage paths against the schematic

def test_paths_cover_the_schematic():
    crosscheck.check_paths((ROOT / "spice" / "ncl_th23_1.spice").read_text(), (ROOT / "benches" / "leakage_paths.sp").read_text())


def test_unlisted_schematic_device_fails():
    schematic = (ROOT / "spice" / "ncl_th23_1.spice").read_text().replace(".ends", "XMP10 X N VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends")
    with pytest.raises(crosscheck.CrosscheckError, match="unlisted \\['XMP10'\\]"):
        crosscheck.check_paths(schematic, (ROOT / "benches" / "leakage_paths.sp").read_text())


def test_bench_width_unlike_the_schematic_fails():
    bench = (ROOT / "benches" / "leakage_paths.sp").read_text().replace("w=1.12u", "w=0.56u")
    with pytest.raises(crosscheck.CrosscheckError, match="output_pmos"):
        crosscheck.check_paths((ROOT / "spice" / "ncl_th23_1.spice").read_text(), bench)
