import json

import pytest

from conftest import ROOT, built
from ncl import entries, leakage, spice

TYP = "typ_1p20V_25C"


def extracted(cell):
    return built(f"build/extracted/{cell}.spice").read_text()


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    corner = spice.corner(TYP)
    folder = tmp_path_factory.mktemp("devices")
    return leakage.run(leakage.prepare(leakage.DEVICE_DECK, corner), folder, "devices")


@pytest.fixture(scope="module")
def study_typ(tmp_path_factory):
    for cell in (leakage.SLEEP_CELL, leakage.STATIC_CELL):
        extracted(cell)
    out = tmp_path_factory.mktemp("study")
    code = leakage.main(["--out", str(out), "--corner", TYP])
    return code, out


# the study at one corner

def test_study_passes(study_typ):
    code, out = study_typ
    report = (out / "report.txt").read_text()
    assert code == 0, report
    data = json.loads((out / "leakage.json").read_text())
    count = len(data["comparisons"])
    assert f"leakage: {count} of {count} comparisons pass" in report
    assert 0 < data["cells"][TYP]["ratio"] < 1
    for name in ("devices_typ_1p20V_25C", "cell_ncl_th23s_1_asleep_typ_1p20V_25C", "header_none_delay_typ_1p20V_25C"):
        assert (out / name / ".spiceinit").is_file()


@pytest.mark.parametrize("side", ["measured", "second"])
def test_doubled_side_fails(study_typ, side):
    _, out = study_typ
    data = json.loads((out / "leakage.json").read_text())
    for item in data["comparisons"]:
        values = {"measured": item["measured"], "second": item["second"]}
        values[side] *= 2
        comparison = leakage.Comparison(item["label"], values["measured"], values["second"], item["unit"])
        assert not comparison.passed, item["label"]


# comparison bound, both orders

@pytest.mark.parametrize("tolerance", [leakage.HAND_TOLERANCE, leakage.ADD_UP_TOLERANCE])
@pytest.mark.parametrize("larger", ["measured", "second"])
def test_comparison_bound(tolerance, larger):
    for ratio, passed in ((1 + tolerance * 0.98, True), (1 + tolerance * 1.02, False)):
        values = {"measured": 100.0, "second": 100.0}
        values[larger] *= ratio
        assert leakage.Comparison("case", values["measured"], values["second"], "pA", tolerance).passed is passed


def test_comparison_of_zero_fails():
    assert not leakage.Comparison("case", 0.0, 0.0, "pA").passed
    assert not leakage.Comparison("case", 10.0, -10.0, "pA").passed


# models and corners

def test_unknown_corner_fails(tmp_path, capsys):
    assert leakage.main(["--out", str(tmp_path), "--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


def test_process_without_models_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(spice.CORNERS, "nokit_1p20V_25C", ("nokit", 1.2, 25.0))
    assert leakage.main(["--out", str(tmp_path), "--corner", "nokit_1p20V_25C"]) == 1
    assert "has no section mos_nokit for corner nokit_1p20V_25C" in capsys.readouterr().err


def test_missing_model_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert leakage.main(["--out", str(tmp_path / "out"), "--corner", TYP]) == 1
    assert f"model file {tmp_path / 'kit'}" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    ((".lib cornerMOSlv.lib mos_tt", ".lib nokit.lib mos_tt"), "expected '.lib cornerMOSlv.lib mos_<process>'"),
    ((".temp 25\n", ""), r"\.temp 0 times"),
    ((".param supply=1.2\n", ".param supply=1.2\n.param supply=1.2\n"), "supply 2 times"),
])
def test_garbled_deck_fails(tmp_path, edit, message):
    deck = tmp_path / "leakage_devices.sp"
    text = leakage.DEVICE_DECK.read_text()
    assert edit[0] in text
    deck.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.prepare(deck, spice.corner(TYP))


def test_deck_takes_the_corner():
    text = leakage.prepare(leakage.DEVICE_DECK, spice.corner("slow_1p08V_125C"))
    assert " mos_ss\n" in text and "\n.temp 125\n" in text and "\n.param supply=1.08\n" in text


# garbled output

def test_bench_output_reads(bench_output):
    table = leakage.device_figures(bench_output)
    assert set(table) == set(leakage.DEVICES)
    assert table["p2x130"]["off"] < table["p130"]["off"]


def figure_line(text, name):
    (line,) = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    return line


@pytest.mark.parametrize("edit, message", [
    ("drop", "figures missing from the run: n130_gate"),
    ("twice", "figure n130_gate printed twice"),
    ("word", "figures missing from the run: n130_gate"),
    ("glued", "figures missing from the run: n130_gate"),
    ("negative", "n130_gate is -2.9e-11 A, not a positive current"),
])
def test_garbled_bench_output_fails(bench_output, edit, message):
    line = figure_line(bench_output, "n130_gate")
    replacement = {"drop": "", "twice": f"{line}\n{line}", "word": "n130_gate = nan",
                   "glued": "n130_gate = 2.9e-11pA", "negative": "n130_gate = -2.9e-11"}[edit]
    with pytest.raises(spice.SpiceError if edit in ("drop", "twice", "word", "glued") else leakage.LeakageError, match=message):
        leakage.device_figures(bench_output.replace(line, replacement))


def test_junction_above_off_fails(bench_output):
    line = figure_line(bench_output, "p130_junction")
    with pytest.raises(leakage.LeakageError, match="p130 junction part"):
        leakage.device_figures(bench_output.replace(line, "p130_junction = 1e-9"))


OP_TEXT = "supply = 8.7e-11\ninputs = 1.4e-11\noutput_stage = 1.2e-11\nx_level = {x}\nn_level = 1.2\n"


@pytest.mark.parametrize("offset, passed", [(0.099, True), (0.101, False)])
def test_output_level_bound(offset, passed):
    corner = spice.corner(TYP)
    text = OP_TEXT.format(x=offset * corner.vdd)
    if passed:
        assert leakage.op_figures(text, leakage.ASLEEP, corner, "case")["total"] == pytest.approx(1.01e-10)
    else:
        with pytest.raises(leakage.LeakageError, match="X settled at"):
            leakage.op_figures(text, leakage.ASLEEP, corner, "case")


def test_garbled_op_output_fails():
    corner = spice.corner(TYP)
    with pytest.raises(spice.SpiceError, match="figures missing from the run: x_level"):
        leakage.op_figures(OP_TEXT.format(x="low"), leakage.ASLEEP, corner, "case")


DELAY_TEXT = "input_slew = {slew}e-09\nx_before = 0\ndelay = 3.0e-10\ntransition = 2.1e-10\nx_after = 1.2\n"


@pytest.mark.parametrize("scale, passed", [(0.991, True), (1.009, True), (0.989, False), (1.011, False)])
def test_input_slew_bound(scale, passed):
    corner = spice.corner(TYP)
    text = DELAY_TEXT.format(slew=leakage.SLEW_NS * scale)
    if passed:
        assert leakage.delay_figures(text, corner, "case")["delay_ps"] == pytest.approx(300)
    else:
        with pytest.raises(leakage.LeakageError, match="input slew"):
            leakage.delay_figures(text, corner, "case")


# failed runs

def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure +delay"):
        leakage.measure_delay(extracted(leakage.SLEEP_CELL), leakage.SLEEP_CELL, spice.corner(TYP), tmp_path,
                              side={"A": 0, "C": 0, "SLEEP": 0})


def test_floating_node_fails(tmp_path):
    text = extracted(leakage.SLEEP_CELL)
    ends = f".ends {leakage.SLEEP_CELL}"
    assert ends in text
    floating = text.replace(ends, f"Cfloat nowhere VSS 1f\n{ends}")
    with pytest.raises(leakage.LeakageError, match="did not converge directly"):
        leakage.measure_op(floating, leakage.SLEEP_CELL, leakage.ASLEEP, spice.corner(TYP), tmp_path)


# netlist edits

def device_line(text, name):
    (line,) = [line for line in text.splitlines() if line.split()[:1] == [name]]
    return line.split()


def test_split_of_the_static_cell():
    text = leakage.split_output_stage(extracted(leakage.STATIC_CELL), leakage.STATIC_CELL)
    edited = [line.split() for line in text.splitlines() if "VDD_OUT" in line.split()]
    assert edited[0][:2] == [".subckt", leakage.STATIC_CELL] and edited[0][-1] == "VDD_OUT"
    (device,) = edited[1:]
    assert device[2] == "n" and sorted(device[1:5:2]) == ["VDD_OUT", "X"] and device[4] == "VDD_OUT"


def test_split_of_the_sleep_cell():
    text = leakage.split_output_stage(extracted(leakage.SLEEP_CELL), leakage.SLEEP_CELL)
    edited = [line.split() for line in text.splitlines() if "VDD_OUT" in line.split() and not line.startswith(".subckt")]
    by_gate = {words[2]: words for words in edited}
    assert sorted(by_gate) == ["SLEEP", "n"]
    assert "VDD_OUT" in by_gate["SLEEP"][1:4:2] and by_gate["SLEEP"][4] == "VDD_OUT"
    assert "VDD_OUT" not in by_gate["n"][1:4:2] and by_gate["n"][4] == "VDD_OUT"


def test_header_twice_fails():
    text = extracted(leakage.SLEEP_CELL)
    _, header = leakage.output_pull_up(text, leakage.SLEEP_CELL)
    line = " ".join(header[1])
    doubled = text.replace(line, f"{line}\nXtwin {' '.join(header[1][1:])}")
    with pytest.raises(leakage.LeakageError, match="2 p-devices with gate SLEEP"):
        leakage.split_output_stage(doubled, leakage.SLEEP_CELL)


def test_missing_output_pmos_fails():
    text = extracted(leakage.STATIC_CELL)
    inverter, _ = leakage.output_pull_up(text, leakage.STATIC_CELL)
    renamed = list(inverter[1])
    renamed[2] = "X"
    with pytest.raises(leakage.LeakageError, match="0 p-devices with gate N"):
        leakage.split_output_stage(text.replace(" ".join(inverter[1]), " ".join(renamed)), leakage.STATIC_CELL)


def test_header_removed_and_widened():
    text = extracted(leakage.SLEEP_CELL)
    inverter, header = leakage.output_pull_up(text, leakage.SLEEP_CELL)
    inner = header[1][1] if header[1][3] == "VDD" else header[1][3]
    removed = leakage.edit_header(text, leakage.SLEEP_CELL)
    assert inner not in removed.split() and len(removed.splitlines()) == len(text.splitlines()) - 1
    assert leakage.output_pull_up(removed, leakage.SLEEP_CELL)[1][1][0] == inverter[1][0]
    widened = device_line(leakage.edit_header(text, leakage.SLEEP_CELL, 2.24), header[1][0])
    values = dict(word.split("=") for word in widened[6:])
    drawn = dict(word.split("=") for word in header[1][6:])
    assert values["w"] == "2.24u"
    assert leakage.spice_value(values["ad"]) == pytest.approx(2 * leakage.spice_value(drawn["ad"]))
    assert leakage.spice_value(values["pd"]) == pytest.approx(leakage.spice_value(drawn["pd"]) + 2.24e-6)


def test_no_header_to_edit_fails():
    with pytest.raises(leakage.LeakageError, match="has no output header"):
        leakage.edit_header(extracted(leakage.STATIC_CELL), leakage.STATIC_CELL)


def test_extracted_devices_must_match_the_networks():
    entry = entries.load_one(leakage.SLEEP_CELL, ROOT / "cells.toml")
    circuit = leakage.circuit_of(entry)
    text = extracted(leakage.SLEEP_CELL)
    leakage.same_devices(circuit, text, leakage.SLEEP_CELL)
    with pytest.raises(leakage.LeakageError, match="differ from the networks"):
        leakage.same_devices(circuit, text.replace("w=1.12u", "w=1.68u", 1), leakage.SLEEP_CELL)


# hand sum terms

def test_terms_cover_every_device_once():
    entry = entries.load_one(leakage.SLEEP_CELL, ROOT / "cells.toml")
    table = {device: {part: 1e-12 for part in leakage.PARTS + ("channel",)} for device in leakage.DEVICES}
    for header in (True, False):
        circuit = leakage.circuit_of(entry, header=header)
        for state in (leakage.ASLEEP, leakage.AWAKE):
            total, output = leakage.hand_sum(leakage.terms_for(state, circuit), circuit, table)
            assert 0 < output < total
    circuit = leakage.circuit_of(entry, header=True)
    with pytest.raises(leakage.LeakageError, match=r"missing \[\('p', 'header'\)\]"):
        leakage.hand_sum(leakage.ASLEEP_TERMS_BARE, circuit, table)
    with pytest.raises(leakage.LeakageError, match=r"twice \[\('p', 'inverter'\)\]"):
        leakage.hand_sum(leakage.ASLEEP_TERMS + leakage.ASLEEP_TERMS_BARE[-1:], circuit, table)
