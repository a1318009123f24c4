import subprocess
import sys
from pathlib import Path

import pytest

from ncl.entries import BadEntries, EntryError, check_entry, load, load_one, parse, read

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "entries"

REQUIRED = ("name", "kind", "m", "n", "weights", "variant", "reset", "inverted", "drive")

BAD = [
    ("m_above_weight_sum.toml", "ncl_test_2", "m"),
    ("m_zero.toml", "ncl_test_2", "m"),
    ("weight_zero.toml", "ncl_test_2", "weights"),
    ("five_inputs.toml", "ncl_test_2", "n"),
    ("no_inputs.toml", "ncl_test_2", "n"),
    ("drive_zero.toml", "ncl_test_2", "drive"),
    ("unknown_variant.toml", "ncl_test_2", "variant"),
    ("unknown_kind.toml", "ncl_test_2", "kind"),
    ("unknown_reset.toml", "ncl_test_2", "reset"),
    ("m_string.toml", "ncl_test_2", "m"),
    ("inverted_integer.toml", "ncl_test_2", "inverted"),
    ("weights_short.toml", "ncl_test_2", "weights"),
    ("duplicate_name.toml", "ncl_test_1", "name"),
    ("dreg_m_one.toml", "ncl_test_2", "m"),
    ("dreg_m_three.toml", "ncl_test_2", "m"),
    ("dreg_n_three.toml", "ncl_test_2", "n"),
    ("dreg_weight_two.toml", "ncl_test_2", "weights"),
    ("dreg_variant_static.toml", "ncl_test_2", "variant"),
    ("dreg_variant_smtncl.toml", "ncl_test_2", "variant"),
    ("dreg_reset_null.toml", "ncl_test_2", "reset"),
    ("dreg_inverted.toml", "ncl_test_2", "inverted"),
]

GOOD = [
    ("m_equals_n.toml", {"m": 3, "n": 3}),
    ("m_equals_weight_sum.toml", {"m": 6, "n": 4}),
    ("m_above_n_weighted.toml", {"m": 5, "n": 4, "weights": (2, 2, 1, 1)}),
    ("m_one.toml", {"m": 1}),
    ("weight_one.toml", {"weights": (2, 1, 1)}),
    ("four_inputs.toml", {"n": 4, "inputs": ("A", "B", "C", "D")}),
    ("one_input.toml", {"m": 1, "n": 1}),
    ("variant_static.toml", {"variant": "static", "has_sleep": False}),
    ("variant_smtncl.toml", {"variant": "smtncl", "has_sleep": True}),
    ("variant_smtncl1.toml", {"variant": "smtncl1", "has_sleep": True}),
    ("kind_thmn.toml", {"kind": "thmn"}),
    ("kind_dreg.toml", {"kind": "dreg"}),
    ("kind_mutex.toml", {"kind": "mutex"}),
    ("reset_none.toml", {"reset": "none", "has_reset": False}),
    ("reset_null.toml", {"reset": "null", "has_reset": True}),
]


def assert_names(error, entry, field):
    assert error.entry == entry
    assert error.field == field
    assert f"'{entry}'" in str(error)
    assert f"'{field}'" in str(error)


def single_error(case):
    entries, errors = read(CASES / case)
    assert len(errors) == 1, [str(error) for error in errors]
    return entries, errors[0]


# bad entries

@pytest.mark.parametrize("case, entry, field", BAD)
def test_bad_entry(case, entry, field):
    entries, error = single_error(case)
    assert_names(error, entry, field)
    assert str(error).startswith(f"{CASES / case}: entry '{entry}'")

    # the good entry beside it is read, but the file as a whole is refused
    assert [good.name for good in entries] == ["ncl_test_1"]
    with pytest.raises(BadEntries) as refused:
        load(CASES / case)
    assert str(refused.value) == str(error)


@pytest.mark.parametrize("field", REQUIRED)
def test_missing_field(field):
    entries, error = single_error(f"missing_{field}.toml")

    # without a name the entry is labelled by its position
    entry = "#2" if field == "name" else "ncl_test_2"
    assert_names(error, entry, field)
    assert "missing" in str(error)
    assert [good.name for good in entries] == ["ncl_test_1"]


@pytest.mark.parametrize("case, field, words", [
    ("m_string.toml", "m", "integer"),
    ("inverted_integer.toml", "inverted", "bool"),
])
def test_wrong_type_says_why(case, field, words):
    raw = parse((CASES / case).read_text())[1]
    with pytest.raises(EntryError) as caught:
        check_entry(raw, 1)
    assert_names(caught.value, "ncl_test_2", field)
    assert words in str(caught.value)


@pytest.mark.parametrize("case, words", [
    ("dreg_m_one.toml", "a dreg cell is a TH22 per rail: m = 2, n = 2, weights = [1, 1], not m = 1"),
    ("dreg_m_three.toml", "threshold 3 is above the weight sum 2"),
    ("dreg_n_three.toml", "a dreg cell is a TH22 per rail: m = 2, n = 2, weights = [1, 1], not n = 3"),
    ("dreg_weight_two.toml", "a dreg cell is a TH22 per rail: m = 2, n = 2, weights = [1, 1], not weights = [2, 1]"),
    ("dreg_variant_static.toml", "a dreg cell is smtncl1, not static"),
    ("dreg_variant_smtncl.toml", "a dreg cell is smtncl1, not smtncl"),
    ("dreg_reset_null.toml", "a dreg cell has no reset"),
    ("dreg_inverted.toml", "a dreg cell has no inverted output"),
])
def test_bad_register_says_why(case, words):
    _, error = single_error(case)
    assert str(error).endswith(words)


def test_garbled_file_is_named_with_its_line():
    path = CASES / "garbled.toml"
    with pytest.raises(EntryError) as caught:
        load(path)
    assert caught.value.entry is None
    assert str(caught.value) == f"{path}, line 3, column 7: not valid TOML: Expected ']]' at the end of an array declaration"

    with pytest.raises(EntryError, match=r"^cells\.toml, line 3, column 7: not valid TOML: "):
        parse(path.read_text())


def test_no_cell_table():
    path = CASES / "no_cell.toml"
    with pytest.raises(EntryError) as caught:
        load(path)
    assert str(caught.value) == f"{path}: no [[cell]] entries"


def test_missing_file_is_named():
    with pytest.raises(EntryError, match=r"^nokit\.toml: cannot be read \(No such file or directory\)$"):
        load("nokit.toml")


def test_every_bad_entry_is_listed(tmp_path):
    path = tmp_path / "two_bad.toml"
    path.write_text((CASES / "m_zero.toml").read_text() + (CASES / "drive_zero.toml").read_text().replace("ncl_test_2", "ncl_test_3")
                    .replace("ncl_test_1", "ncl_test_4"))
    with pytest.raises(BadEntries) as refused:
        load(path)
    lines = str(refused.value).splitlines()
    assert lines == [f"{path}: entry 'ncl_test_2', field 'm': threshold 0 is below 1",
                     f"{path}: entry 'ncl_test_3', field 'drive': drive 0 is below 1"]


def test_a_missing_entry_is_refused_with_the_file():
    with pytest.raises(EntryError, match=r"cases/entries/m_one\.toml: no entry named 'ncl_nokit_1'$"):
        load_one("ncl_nokit_1", CASES / "m_one.toml")


# good entries, each just inside a limit

@pytest.mark.parametrize("case, expected", GOOD)
def test_good_entry(case, expected):
    entries = load(CASES / case)
    assert [entry.name for entry in entries] == ["ncl_test_1"]
    for attribute, value in expected.items():
        assert getattr(entries[0], attribute) == value


# generator command line

def generate(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ncl.generate", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


@pytest.mark.parametrize("case", ["m_above_weight_sum.toml", "unknown_variant.toml", "duplicate_name.toml"])
def test_cli_rejects_bad_file(case, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    _, error = single_error(case)

    result = generate("--cells", str(CASES / case), "--out", str(out))

    assert result.returncode == 1, result.stderr
    assert result.stderr.splitlines()[-1] == "python3 -m ncl.generate: nothing written"
    assert f"'{error.entry}'" in result.stderr
    assert f"'{error.field}'" in result.stderr
    assert str(error) in result.stderr
    assert list(out.iterdir()) == []


def test_cli_check_accepts_good_file(tmp_path):
    out = tmp_path / "out"
    out.mkdir()

    result = generate("--cells", str(CASES / "reset_null.toml"), "--out", str(out), "--check")

    assert result.returncode == 0, result.stderr
    assert list(out.iterdir()) == []


def raw_entry(**changes):
    raw = dict(name="ncl_test_1", kind="thmn", m=2, n=2, weights=[1, 1], variant="static", reset="none", inverted=False, drive=1)
    raw.update(changes)
    return raw


@pytest.mark.parametrize("name", ["", "2fast", "ncl th23", "ncl-th23"])
def test_a_name_that_is_no_cell_name_is_refused(name):
    with pytest.raises(EntryError, match="field 'name': .* is not a cell name"):
        check_entry(raw_entry(name=name), 0)


@pytest.mark.parametrize("variant", ["smtncl", "smtncl1"])
def test_a_sleep_gate_with_reset_is_refused(variant):
    with pytest.raises(EntryError, match=f"field 'reset': a {variant} gate has no reset input"):
        check_entry(raw_entry(variant=variant, reset="null"), 0)


def test_a_static_gate_with_reset_is_legal():
    assert check_entry(raw_entry(reset="null"), 0).has_reset
