import json
import re
import shutil
from pathlib import Path

import pytest

from ncl import characterise, records

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "liberty"
DATASHEET = CASES / "datasheet"
CELLS = ROOT / "cells.toml"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"


def good(cell="ncl_th23_1"):
    return json.loads((LIBERTY / "good" / f"{cell}.{TYP}.json").read_text())


def written(folder, record, cell="ncl_th23_1", corner=TYP):
    path = folder / f"{cell}.{corner}.json"
    if isinstance(record, bytes):
        path.write_bytes(record)
    else:
        path.write_text(record if isinstance(record, str) else json.dumps(record))
    return folder


def fails(folder, message, cell="ncl_th23_1", corner=TYP):
    path = folder / f"{cell}.{corner}.json"
    with pytest.raises(records.RecordError, match=re.escape(f"{path}: {message}")):
        records.load(folder, cell, corner, CELLS)


# good records

@pytest.mark.parametrize("cell", ["ncl_th23_1", "ncl_th22r_1"])
def test_good_record_reads(cell):
    record = records.load(LIBERTY / "good", cell, TYP, CELLS)
    raw = good(cell)
    assert record.path == LIBERTY / "good" / f"{cell}.{TYP}.json"
    assert (record.cell, record.corner, record.output) == (cell, TYP, "X")
    assert record.slews_ns == (0.0186, 0.0966, 0.6408) and record.loads_pf == (0.001, 0.0234, 0.108)
    assert [(arc.pin, arc.input_edge, arc.side, arc.state) for arc in record.arcs] == [
        (arc["pin"], arc["input_edge"], arc["from"], arc["state"]) for arc in raw["arcs"]]
    assert [list(map(list, arc.energy_pj)) for arc in record.arcs] == [arc["energy_pj"] for arc in raw["arcs"]]
    assert sorted(record.capacitance_pf) == sorted(raw["capacitance_pf"])
    assert record.capacitance_pf["A"] == records.Capacitance(0.003, 0.0031, 0.0029, 0.0025, 0.0036)


def test_leakage_follows_the_function_path():
    states = characterise.stable_states(characterise.behaviour("ncl_th23_1", CELLS))
    assert len(states) == 11
    assert ({"A": 0, "B": 0, "C": 0}, 1) not in states and ({"A": 1, "B": 1, "C": 0}, 0) not in states
    assert ({"A": 1, "B": 0, "C": 0}, 0) in states and ({"A": 1, "B": 0, "C": 0}, 1) in states
    record = records.load(LIBERTY / "good", "ncl_th23_1", TYP, CELLS)
    assert [(item.inputs, item.state) for item in record.leakage] == states
    assert all(item.output == item.state for item in record.leakage)


def test_leakage_comes_in_stable_state_order(tmp_path):
    record = good()
    record["leakage"].reverse()
    read = records.load(written(tmp_path, record), "ncl_th23_1", TYP, CELLS)
    assert [item.power_pw for item in read.leakage] == [item["power_pw"] for item in reversed(record["leakage"])]


@pytest.mark.parametrize("cell", ["sg13g2_and2_1", "sg13g2_or2_1"])
@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_kit_cells_read_without_an_entry(cell, corner):
    record = records.load(DATASHEET / "runs", cell, corner, CELLS)
    assert record.pins == ("A", "B") and len(record.arcs) == 4 and len(record.leakage) == 4


def test_negative_energy_is_kept(tmp_path):
    record = good()
    record["arcs"][0]["energy_pj"][0][0] = -0.002
    read = records.load(written(tmp_path, record), "ncl_th23_1", TYP, CELLS)
    assert read.arcs[0].energy_pj[0][0] == -0.002


def test_capacitance_at_the_ends_of_its_range_reads(tmp_path):
    for value in (0.0025, 0.0036):
        record = good()
        record["capacitance_pf"]["A"]["value"] = value
        assert records.load(written(tmp_path, record), "ncl_th23_1", TYP, CELLS).capacitance_pf["A"].value == value


# case files

@pytest.mark.parametrize("folder, cell, corner, message", [
    (LIBERTY / "wrong_corner", "ncl_th23_1", TYP, "corner is 'slow_1p08V_125C', expected typ_1p20V_25C"),
    (DATASHEET / "broken", "ncl_th23_1", SLOW, "corner is 'typ_1p20V_25C', expected slow_1p08V_125C"),
    (LIBERTY / "wrong_cell", "ncl_th23_1", TYP, "cell is 'ncl_th22r_1', expected ncl_th23_1"),
    (LIBERTY / "truncated", "ncl_th23_1", TYP, "not valid JSON (Expecting ',' delimiter"),
    (DATASHEET / "broken", "ncl_th23_1", TYP, "not valid JSON (Unterminated string"),
    (DATASHEET / "broken", "sg13g2_and2_1", TYP, "characterisation missing (run ncl.characterise for sg13g2_and2_1"),
    (LIBERTY / "wrong_grid", "ncl_th23_1", TYP,
     "arc B rise transition_ns has 2 rows of 3 points, the grid is 3 slews by 3 loads"),
    (DATASHEET / "broken", "sg13g2_or2_1", SLOW, "arc A fall delay_ns is nan, not a finite number"),
    (LIBERTY / "leakage_missing", "ncl_th23_1", TYP, "no leakage for stable state A=0 B=0 C=1 state=1"),
    (DATASHEET / "broken", "sg13g2_and2_1", SLOW, "no leakage for stable state A=1 B=1 state=1"),
    (LIBERTY / "leakage_unstable", "ncl_th23_1", TYP, "leakage state A=1 B=1 C=0 state=0 is not stable"),
])
def test_bad_case_file_fails_naming_it(folder, cell, corner, message):
    fails(folder, message, cell, corner)


def test_missing_record_fails(tmp_path):
    fails(tmp_path, "characterisation missing (run ncl.characterise for ncl_th23_1 at typ_1p20V_25C)")


def test_truncated_record_fails(tmp_path):
    shutil.copy(CASES / "crosscheck" / "truncated.json", tmp_path / f"ncl_th23_1.{TYP}.json")
    fails(tmp_path, "not valid JSON (Expecting ',' delimiter")


@pytest.mark.parametrize("content, message", [
    (b"\xff\xfe{\"cell\": 1}", "not valid JSON ('utf-8' codec can't decode"),
    ("", "not valid JSON (Expecting value"),
    ("[1, 2]", "not a JSON object"),
    ("null", "not a JSON object"),
])
def test_garbled_record_fails(content, message, tmp_path):
    fails(written(tmp_path, content), message)


def test_cell_without_an_entry_fails(tmp_path):
    record = dict(good(), cell="ncl_nokit_1")
    fails(written(tmp_path, record, cell="ncl_nokit_1"), "cannot check it against the function path of ncl_nokit_1: "
          f"{CELLS}: no entry named 'ncl_nokit_1'", cell="ncl_nokit_1")


def test_unknown_corner_fails(tmp_path):
    record = dict(good(), corner="nokit")
    fails(written(tmp_path, record, corner="nokit"), "corner nokit is not one of typ_1p20V_25C", corner="nokit")


# edits of a good record

def _set(path, value):
    def change(record):
        target = record
        for key in path[:-1]:
            target = target[key]
        if value is None:
            del target[path[-1]]
        else:
            target[path[-1]] = value
    return change


def _drop(path):
    def change(record):
        target = record
        for key in path[:-1]:
            target = target[key]
        target.pop(path[-1])
    return change


def _repeat(key, index):
    def change(record):
        record[key].append(record[key][index])
    return change


@pytest.mark.parametrize("change, message", [
    # keys and corner
    (_set(["cell"], None), "no cell"),
    (_set(["slews_ns"], None), "no slews_ns"),
    (_set(["netlist"], None), "no netlist"),
    (_set(["netlist"], 5), "netlist is 5, not a path"),
    (_set(["vdd"], 1.21), "vdd is 1.21, corner typ_1p20V_25C needs 1.2"),
    (_set(["vdd"], "1.2"), "vdd is '1.2', not a finite number"),
    (_set(["temperature"], 27.0), "temperature is 27, corner typ_1p20V_25C needs 25"),
    (_set(["process"], "ss"), "process is 'ss', corner typ_1p20V_25C needs tt"),
    # indices
    (_set(["slews_ns", 1], 0.0186), "slews_ns does not increase strictly"),
    (_set(["slews_ns", 1], 0.0185), "slews_ns does not increase strictly"),
    (_set(["loads_pf", 0], 0.0), "loads_pf is 0.0, not above 0"),
    (_set(["loads_pf"], [0.001]), "loads_pf needs a list of at least two points"),
    # tables
    (_set(["arcs", 0, "delay_ns", 1, 2], float("nan")), "arc A fall delay_ns is nan, not a finite number"),
    (_set(["arcs", 1, "transition_ns", 0, 0], 0.0), "arc A rise transition_ns is 0.0, not above 0"),
    (_set(["arcs", 1, "transition_ns", 0, 0], "0.0573"), "arc A rise transition_ns is '0.0573', not a finite number"),
    (_set(["arcs", 2, "energy_pj", 0, 0], "0.1"), "arc B fall energy_pj is '0.1', not a finite number"),
    (_set(["arcs", 2, "energy_pj", 0, 0], float("inf")), "arc B fall energy_pj is inf, not a finite number"),
    (_drop(["arcs", 1, "delay_ns", 2]), "arc A rise delay_ns has 2 rows of 3 points, the grid is 3 slews by 3 loads"),
    (_drop(["arcs", 1, "energy_pj", 0, 2]),
     "arc A rise energy_pj has 3 rows of 2/3 points, the grid is 3 slews by 3 loads"),
    # arcs
    (_drop(["arcs", 5]), "no arc from C rise"),
    (_set(["arcs"], []), "no arc from A fall, A rise, B fall, B rise, C fall, C rise"),
    (_set(["arcs"], {}), "arcs is not a list"),
    (_set(["arcs", 5, "pin"], "D"), "arc D rise: ncl_th23_1 has no input 'D'"),
    (_set(["arcs", 5, "output"], "Y"), "arc C rise drives 'Y', the output is X"),
    (_set(["arcs", 5, "input_edge"], "up"), "arc C up: edges must be rise or fall, not 'up' to 'rise'"),
    (_set(["arcs", 0, "input_edge"], "rise"), "arc A rise: a second arc from A rise"),
    (_set(["arcs", 5, "output_edge"], "fall"), "arc C rise: a second arc to X fall"),
    (_set(["arcs", 4, "output_edge"], "rise"), "arc C rise: a second arc to X rise"),
    (_set(["arcs", 5, "from"], None), "arc 6 has no from"),
    (_set(["arcs", 5, "state"], 2), "arc C rise starts from state 2, not 0 or 1"),
    # capacitance
    (_set(["capacitance_pf", "C"], None), "no capacitance for C"),
    (_set(["capacitance_pf", "D"], {}), "capacitance of unknown pin D"),
    (_set(["capacitance_pf", "C", "fall"], 0.0), "capacitance of C fall is 0.0, not above 0"),
    (_set(["capacitance_pf", "A", "value"], 0.00361), "capacitance of A (0.00361 pF) lies outside its range"),
    (_set(["capacitance_pf", "A", "value"], 0.00249), "capacitance of A (0.00249 pF) lies outside its range"),
    (_set(["capacitance_pf", "A", "range"], [0.0025]), "capacitance range of A is [0.0025], not [low, high]"),
    # leakage
    (_set(["leakage"], {}), "leakage is not a list"),
    (_drop(["leakage", 0]), "no leakage for stable state A=0 B=0 C=0 state=0"),
    (_repeat("leakage", 0), "leakage state A=0 B=0 C=0 state=0 twice"),
    (_set(["leakage", 4, "power_pw"], -1.0), "leakage power of A=0 B=1 C=0 state=1 is -1.0, not above 0"),
    (_set(["leakage", 4, "current_na"], None), "leakage current of A=0 B=1 C=0 state=1 is None, not a finite number"),
    (_set(["leakage", 4, "output"], 0), "leakage state A=0 B=1 C=0 state=1 gives X=0, the function path 1"),
    (_set(["leakage", 4, "state"], 2), "leakage state 5 is not a 0/1 value for each of A, B, C and the state"),
    (_set(["leakage", 4, "inputs", "D"], 0), "leakage state 5 is not a 0/1 value for each of A, B, C and the state"),
])
def test_unusable_record_fails(change, message, tmp_path):
    record = good()
    change(record)
    fails(written(tmp_path, record), message)


def test_record_error_is_a_value_error():
    assert issubclass(records.RecordError, ValueError)


# two outputs

REGISTER = CASES / "dreg"
REGISTER_CELLS = REGISTER / "cells.toml"


def register_record(corner=TYP):
    return json.loads((REGISTER / "runs" / f"ncl_dregs_1.{corner}.json").read_text())


def register_fails(folder, message):
    path = folder / f"ncl_dregs_1.{TYP}.json"
    with pytest.raises(records.RecordError, match=re.escape(f"{path}: {message}")):
        records.load(folder, "ncl_dregs_1", TYP, REGISTER_CELLS)


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_register_record_gives_both_outputs(corner):
    record = records.load(REGISTER / "runs", "ncl_dregs_1", corner, REGISTER_CELLS)
    assert record.pins == ("D0", "D1", "KI", "SLEEP") and record.outputs == ("Q0", "Q1")
    assert [(arc.pin, arc.input_edge, arc.output) for arc in record.arcs] == [
        ("D0", "rise", "Q0"), ("D1", "rise", "Q1"), ("KI", "rise", "Q0"), ("KI", "rise", "Q1"),
        ("SLEEP", "fall", "Q0"), ("SLEEP", "fall", "Q1"), ("SLEEP", "rise", "Q0"), ("SLEEP", "rise", "Q1")]
    held = [arc for arc in record.arcs if (arc.pin, arc.input_edge, arc.output) == ("SLEEP", "rise", "Q1")]
    assert held[0].state == 2 and held[0].levels == {"Q0": 0, "Q1": 1}
    assert len(record.leakage) == 20
    assert all(item.outputs == {"Q0": item.state & 1, "Q1": item.state >> 1} for item in record.leakage)
    assert all(not (item.inputs["D0"] and item.inputs["D1"]) and item.state != 3 for item in record.leakage)


def test_register_record_has_no_single_output():
    record = records.load(REGISTER / "runs", "ncl_dregs_1", TYP, REGISTER_CELLS)
    with pytest.raises(records.RecordError, match="ncl_dregs_1 has outputs Q0 and Q1, not one"):
        record.output
    with pytest.raises(records.RecordError, match="a leakage state has outputs Q0 and Q1, not one"):
        record.leakage[0].output


def test_single_output_record_reads_in_either_leakage_form(tmp_path):
    record = good()
    for item in record["leakage"]:
        item["outputs"] = {"X": item.pop("output")}
    new = records.load(written(tmp_path, record), "ncl_th23_1", TYP, CELLS)
    old = records.load(LIBERTY / "good", "ncl_th23_1", TYP, CELLS)
    assert new.leakage == old.leakage and new.output == old.output == "X"
    assert all(item.output == item.state for item in new.leakage)


def _arc(number, key, value):
    return _set(["arcs", number, key], value)


def _copy(number, key, value):
    def change(record):
        record["arcs"].append(dict(record["arcs"][number], **{key: value}))
    return change


def _legacy(number):
    def change(record):
        item = record["leakage"][number]
        item["output"] = item.pop("outputs")["Q0"]
    return change


@pytest.mark.parametrize("change, message", [
    (_set(["arcs", 3, "output"], None), "arc 4 has no output"),
    (_arc(3, "output", "Q2"), "arc KI rise drives 'Q2', the outputs are Q0 and Q1"),
    (_drop(["arcs", 3]), "no arc from KI rise to Q1"),
    (_arc(2, "output", "Q1"), "arc KI rise to Q1: a second arc from KI rise to Q1"),
    (_arc(0, "output", "Q1"), "no arc from D0 rise to Q0"),
    (_copy(0, "output", "Q1"), "arc D0 rise to Q1 does not switch its output in the function path"),
    (_arc(3, "from", "D0=0 D1=1 KI"),
     "arc KI rise to Q1 starts from 'D0=0 D1=1 KI' state 0, which is no legal stable state of the function path"),
    (_arc(3, "from", "D0=0 D1=1 KI=0 SLEEP=0 X=1"), "arc KI rise to Q1 starts from 'D0=0 D1=1 KI=0 SLEEP=0 X=1' state 0"),
    # unstable, and both rails high at the inputs and at the outputs
    (_arc(3, "from", "D0=0 D1=1 KI=1 SLEEP=0"), "arc KI rise to Q1 starts from 'D0=0 D1=1 KI=1 SLEEP=0' state 0, which"),
    (_arc(0, "from", "D0=1 D1=1 KI=1 SLEEP=0"),
     "arc D0 rise to Q0 starts from 'D0=1 D1=1 KI=1 SLEEP=0' state 0, which is no legal stable state"),
    (_arc(7, "state", 3), "arc SLEEP rise to Q1 starts from 'D0=0 D1=0 KI=0 SLEEP=0' state 3, which is no legal"),
    (_arc(7, "state", 4), "arc SLEEP rise to Q1 starts from state 4, not 0 to 3"),
    (_arc(7, "state", True), "arc SLEEP rise to Q1 starts from state True, not 0 to 3"),
    (_arc(7, "delay_ns", [[0.1]]), "arc SLEEP rise to Q1 delay_ns has 1 rows of 1 points"),
    (_arc(4, "output_edge", "fall"), "arc SLEEP rise to Q0: a second arc to Q0 fall"),
])
def test_garbled_register_arc_fails(change, message, tmp_path):
    record = register_record()
    assert [(arc["pin"], arc["output"]) for arc in record["arcs"]][:4] == [("D0", "Q0"), ("D1", "Q1"), ("KI", "Q0"),
                                                                          ("KI", "Q1")]
    change(record)
    register_fails(written(tmp_path, record, "ncl_dregs_1"), message)


def _leak(number, key, value):
    return _set(["leakage", number, key], value)


@pytest.mark.parametrize("change, message", [
    (_leak(1, "outputs", None), "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=1 has no outputs"),
    (_legacy(1), "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=1 has no outputs"),
    (_leak(1, "outputs", {"Q0": 1}), "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=1 gives outputs {'Q0': 1}, "
                                      "the cell has Q0 and Q1"),
    (_leak(1, "outputs", [1, 0]), "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=1 gives outputs [1, 0], the cell has Q0 "
                                  "and Q1"),
    (_leak(1, "outputs", {"Q0": 0, "Q1": 1}), "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=1 gives Q0=0 Q1=1, "
                                               "the function path Q0=1 Q1=0"),
    (_leak(1, "outputs", {"Q0": True, "Q1": 0}), "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=1 gives Q0=True Q1=0, "
                                                  "the function path Q0=1 Q1=0"),
    (_leak(1, "state", 4), "leakage state 2 is not a 0/1 value for each of D0, D1, KI, SLEEP and a state of 0 to 3"),
    (_drop(["leakage", 2]), "no leakage for stable state D0=0 D1=0 KI=0 SLEEP=0 state=2"),
])
def test_garbled_register_leakage_fails(change, message, tmp_path):
    record = register_record()
    assert (record["leakage"][1]["inputs"], record["leakage"][1]["state"]) == (
        {"D0": 0, "D1": 0, "KI": 0, "SLEEP": 0}, 1)
    change(record)
    register_fails(written(tmp_path, record, "ncl_dregs_1"), message)


def test_leakage_of_both_rails_high_is_not_stable(tmp_path):
    record = register_record()
    item = dict(record["leakage"][1], state=3, outputs={"Q0": 1, "Q1": 1})
    record["leakage"].append(item)
    register_fails(written(tmp_path, record, "ncl_dregs_1"),
                   "leakage state D0=0 D1=0 KI=0 SLEEP=0 state=3 is not stable")


def test_single_output_arc_with_a_garbled_side_fails(tmp_path):
    record = good()
    record["arcs"][5]["from"] = "A=1 B=1 C=0"
    fails(written(tmp_path, record), "arc C rise starts from 'A=1 B=1 C=0' state 0, which is no legal stable state of "
                                     "the function path")
