import itertools
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import random

import pytest

from ncl import entries, function, liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "function"


def make(name, m, weights, variant="static", reset="none", inverted=False, kind="thmn"):
    raw = dict(name=name, kind=kind, m=m, n=len(weights), weights=list(weights), variant=variant,
               reset=reset, inverted=inverted, drive=1)
    return entries.check_entry(raw, 0)


ENTRIES = [
    make("ncl_th22r_1", 2, [1, 1], reset="null"),
    make("ncl_th22ri_1", 2, [1, 1], reset="null", inverted=True),
    make("ncl_th23_1", 2, [1, 1, 1]),
    make("ncl_th34w2_1", 3, [2, 1, 1, 1]),
    make("ncl_th33_1", 3, [1, 1, 1]),
    make("ncl_th44_1", 4, [1, 1, 1, 1]),
    make("ncl_th24_1", 2, [1, 1, 1, 1]),
    make("ncl_th23s_1", 2, [1, 1, 1], variant="smtncl"),
    make("ncl_th23s1_1", 2, [1, 1, 1], variant="smtncl1"),
    make("ncl_th34w2s1_1", 3, [2, 1, 1, 1], variant="smtncl1"),
    make("ncl_th54w22_1", 5, [2, 2, 1, 1]),
]


def preset(entry, state):
    values = {pin: state for pin in entry.inputs}
    if entry.has_reset:
        values["RESET_B"] = state
    if entry.has_sleep:
        values["SLEEP"] = 1 - state
    return values


def presets(entry, state):
    """Vectors that leave the cell in state from any state."""
    if entry.kind == "dreg":
        clear = dict.fromkeys(entry.pins, 0) | {"SLEEP": 1}
        offer = {data: (state >> bit) & 1 for bit, (data, _) in enumerate(entries.DREG_RAILS)}
        steps = [clear, clear | offer | {entries.DREG_ACKNOWLEDGE: 1, "SLEEP": 0}]
    else:
        steps = [preset(entry, state)]
    for start in function.states(entry):
        for values in steps:
            start = function.next_state(entry, values, start)
        assert start == state, (entry.name, state)
    return steps


def bench(entry, checks):
    """Applies each check's vectors 1 ns apart, then compares the outputs with the check's state."""
    pins, outs = entry.pins, entry.outputs
    width = len(outs)
    lines = [
        "`timescale 1ns/10ps",
        "module tb;",
        f"\treg {', '.join(pins)};",
        f"\twire {', '.join(outs)};",
        "\tinteger checked = 0, failed = 0;",
        "",
        f"\t{entry.name} dut ({', '.join(f'.{pin}({pin})' for pin in list(outs) + pins)});",
        "",
        f"\ttask check_output(input [{width - 1}:0] value, input string label);",
        "\t\tbegin",
        "\t\t\tchecked = checked + 1;",
        f"\t\t\tif ({{{', '.join(outs)}}} !== value) begin",
        "\t\t\t\tfailed = failed + 1;",
        f'\t\t\t\t$display("FAIL %s: {",".join(outs)}=%b, expected %b", label, {{{", ".join(outs)}}}, value);',
        "\t\t\tend",
        "\t\tend",
        "\tendtask",
        "",
        "\tinitial begin",
    ]
    for vectors, state, label in checks:
        for values in vectors:
            bits = "".join(str(values[pin]) for pin in pins)
            lines.append(f"\t\t{{{', '.join(pins)}}} = {len(pins)}'b{bits};")
            lines.append("\t\t#1;")
        levels = function.outputs(entry, state)
        lines.append(f'\t\tcheck_output({width}\'b{"".join(str(levels[out]) for out in outs)}, "{label}");')
    lines += [
        '\t\t$display("checked %0d failed %0d", checked, failed);',
        "\t\t$finish;",
        "\tend",
        "endmodule",
        "",
    ]
    return "\n".join(lines), len(checks)


def bench_for(entry):
    """Drives each input vector from every state and counts mismatches with next_state."""
    checks = []
    for state in function.states(entry):
        for vector in itertools.product((0, 1), repeat=len(entry.pins)):
            values = dict(zip(entry.pins, vector))
            label = f"state {state} {' '.join(f'{pin}={values[pin]}' for pin in entry.pins)}"
            checks.append((presets(entry, state), state, f"preset {state}"))
            checks.append(([values], function.next_state(entry, values, state), label))
    return bench(entry, checks)


def sequence(entry, count, seed):
    """Checks for one unbroken run of random vectors from state 0, each state from next_state."""
    choose = random.Random(seed)
    state = 0
    checks = [(presets(entry, state), state, "preset 0")]
    for step in range(count):
        values = {pin: choose.randint(0, 1) for pin in entry.pins}
        # sleep a quarter of the time, so that stored values last over several steps
        if "SLEEP" in values:
            values["SLEEP"] = int(choose.random() < 0.25)
        state = function.next_state(entry, values, state)
        checks.append(([values], state, f"step {step}"))
    return checks


def simulate(tmp_path, model, bench_text, specify=False):
    path = tmp_path / "tb.v"
    path.write_text(bench_text)
    flags = ["-gspecify"] if specify else []
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp_path / "sim"), str(model), str(path)],
                              capture_output=True, text=True, timeout=30)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda entry: entry.name)
def test_model_agrees_with_next_state(entry, tmp_path):
    model = tmp_path / f"{entry.name}.v"
    model.write_text(verilog.model(entry))
    bench_text, count = bench_for(entry)
    stdout = simulate(tmp_path, model, bench_text)

    summary = re.search(r"checked (\d+) failed (\d+)", stdout)
    assert summary, stdout
    assert int(summary.group(1)) == count
    assert int(summary.group(2)) == 0, stdout


def test_model_layout():
    entry = ENTRIES[1]
    text = verilog.model(entry)
    assert text.splitlines()[0].startswith("// generated by ncl.verilog")
    assert re.search(r"^module ncl_th22ri_1 \(Y, A, B, RESET_B\);$", text, re.M)
    assert "VDD" not in text and "VSS" not in text
    assert "specify" not in text


def test_specify_lines_go_inside_the_module():
    text = verilog.model(ENTRIES[2], specify=["(A => X) = (0.0, 0.0);"])
    body = text[text.index("module "):text.index("endmodule")]
    assert "\tspecify\n\t\t(A => X) = (0.0, 0.0);\n\tendspecify" in body


def test_smtncl_model_is_combinational():
    text = verilog.model(ENTRIES[7])
    assert "assign X = !SLEEP & (A & B | A & C | B & C);" in text
    assert "reg " not in text


def test_cli_writes_every_entry(tmp_path):
    out = tmp_path / "verilog"
    result = subprocess.run([sys.executable, "-m", "ncl.verilog", "--cells", str(ROOT / "cells.toml"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [entry.name for entry in entries.load(ROOT / "cells.toml")]
    assert sorted(path.stem for path in out.glob("*.v")) == sorted(names)


def test_cli_fails_on_a_bad_mutex_entry(tmp_path):
    out = tmp_path / "verilog"
    result = subprocess.run([sys.executable, "-m", "ncl.verilog", "--cells", str(CASES / "bad_mutex.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "entry 'ncl_mutex_1', field 'm': a mutex cell takes m = 1, n = 2, weights = [1, 1], variant static, reset none and inverted false, not m = 2" in result.stderr
    assert list(out.glob("*.v")) == []


# specify delays from the typical Liberty

RECORDS = ROOT / "tests" / "cases" / "liberty"
TYPICAL = "typ_1p20V_25C"
POINT = re.compile(r"^\t// cell_rise and cell_fall at slew ([0-9.]+) ns, load ([0-9.]+) pF$", re.M)
PATH = re.compile(r"^\t\t\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$", re.M)


def write_liberty(folder, characterised=True):
    out = folder / f"ncl_sg13g2_{TYPICAL}.lib"
    extra = ["--characterised", str(RECORDS / "good")] if characterised else []
    result = subprocess.run([sys.executable, "-m", "ncl.liberty", "--cells", str(cells_for(characterised)),
                             "--lef", str(CASES / "lef"), "--corner", TYPICAL, "--out", str(out)] + extra,
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return out


def cells_for(characterised):
    """The cells with characterisation records, or every entry of the library."""
    return RECORDS / "cells.toml" if characterised else ROOT / "cells.toml"


def write_models(folder, liberty_path=None, characterised=True):
    out = folder / "verilog"
    extra = ["--liberty", str(liberty_path)] if liberty_path else []
    result = subprocess.run([sys.executable, "-m", "ncl.verilog", "--cells", str(cells_for(characterised and liberty_path)),
                             "--out", str(out)] + extra, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, out


@pytest.fixture(scope="module")
def typical_liberty(tmp_path_factory):
    return write_liberty(tmp_path_factory.mktemp("lib"))


def table_at(library_text, cell, pin, kind, slew, load):
    """The text of one table entry, found by plain text search in the written Liberty file."""
    start = library_text.index(f"cell ({cell})")
    end = library_text.find("\n  cell (", start + 1)
    block = library_text[start:end if end > 0 else len(library_text)]
    timing = block[block.index(f'related_pin : "{pin}";'):]
    table = re.search(kind + r' \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);',
                      timing, re.S)
    slews = [float(value) for value in table.group(1).split(",")]
    loads = [float(value) for value in table.group(2).split(",")]
    rows = re.findall(r'"([^"]+)"', table.group(3))
    return rows[slews.index(slew)].split(",")[loads.index(load)].strip()


def test_specify_delays_are_the_table_entries_at_the_stated_point(typical_liberty, tmp_path):
    result, out = write_models(tmp_path, typical_liberty)
    assert result.returncode == 0, result.stderr
    library_text = typical_liberty.read_text()
    for entry in entries.load(RECORDS / "cells.toml"):
        text = (out / f"{entry.name}.v").read_text()
        assert text.startswith(f"// generated by ncl.verilog from cells.toml and ncl_sg13g2_{TYPICAL}.lib, do not edit")
        [(slew, load)] = POINT.findall(text)
        slew, load = float(slew), float(load)
        paths = PATH.findall(text)
        assert [pin for pin, *_ in paths] == entry.pins

        record = json.loads((RECORDS / "good" / f"{entry.name}.{TYPICAL}.json").read_text())
        row, column = record["slews_ns"].index(slew), record["loads_pf"].index(load)
        for pin, output, rise, fall in paths:
            assert output == entry.output
            assert rise == table_at(library_text, entry.name, pin, "cell_rise", slew, load)
            assert fall == table_at(library_text, entry.name, pin, "cell_fall", slew, load)
            for edge, value in (("rise", rise), ("fall", fall)):
                [arc] = [arc for arc in record["arcs"] if arc["pin"] == pin and arc["output_edge"] == edge]
                assert math.isclose(float(value), arc["delay_ns"][row][column], rel_tol=1e-5)


def test_models_without_liberty_have_no_specify(tmp_path):
    result, out = write_models(tmp_path)
    assert result.returncode == 0, result.stderr
    for path in out.glob("*.v"):
        text = path.read_text()
        assert text.startswith("// generated by ncl.verilog from cells.toml, do not edit")
        assert "specify" not in text and "cell_rise" not in text


@pytest.mark.parametrize("name", ["ncl_th22r_1", "ncl_th23_1"])
def test_model_with_specify_still_agrees_with_next_state(name, typical_liberty, tmp_path):
    entry = entries.load_one(name, ROOT / "cells.toml")
    result, out = write_models(tmp_path, typical_liberty)
    assert result.returncode == 0, result.stderr
    model = out / f"{name}.v"
    assert "specify" in model.read_text()
    bench_text, count = bench_for(entry)
    stdout = simulate(tmp_path, model, bench_text, specify=True)
    assert re.search(rf"checked {count} failed 0", stdout), stdout


def test_liberty_without_timing_fails(tmp_path):
    plain = write_liberty(tmp_path, characterised=False)
    result, out = write_models(tmp_path, plain, characterised=False)
    assert result.returncode == 1
    assert f"ncl_th22r_1: no timing group from A to X in {plain}" in result.stderr
    assert f"ncl_th23_1: no timing group from A to X in {plain}" in result.stderr
    assert not list(out.glob("*.v"))


@pytest.mark.parametrize("slew, works", [("0.09660005", True), ("0.0966002", False)])
def test_grid_must_hold_the_specify_point(slew, works, typical_liberty, tmp_path):
    moved = tmp_path / typical_liberty.name
    moved.write_text(typical_liberty.read_text().replace("0.0186, 0.0966, 0.6408", f"0.0186, {slew}, 0.6408"))
    result, out = write_models(tmp_path, moved)
    if works:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert "index_1 (0.0186, 0.0966002, 0.6408) does not hold the specify point 0.0966" in result.stderr


def test_missing_or_cut_liberty_fails(typical_liberty, tmp_path):
    result, out = write_models(tmp_path, tmp_path / "nokit.lib")
    assert result.returncode == 1 and "Liberty file missing" in result.stderr
    cut = tmp_path / "cut.lib"
    cut.write_text(typical_liberty.read_text()[:-3])
    result, out = write_models(tmp_path, cut)
    assert result.returncode == 1 and "file ends inside group" in result.stderr
    assert not out.exists()


def one_table(values, index_1="0.0186, 0.0966", index_2="0.001, 0.0234"):
    table = liberty.Group("cell_rise", "delay")
    table.add("index_1", liberty.Complex([index_1])).add("index_2", liberty.Complex([index_2]))
    table.add("values", liberty.Rows(values))
    library = liberty.read_library("\n".join(liberty.Group("library", "t").append(table).render()), "one.lib")
    return liberty.groups_of(library, "cell_rise")[0]


def test_table_entry_picks_the_stated_point():
    assert verilog.table_entry(one_table(["0.1, 0.2", "0.3, 0.4"]), "t") == "0.4"
    assert verilog.table_entry(one_table(["0.1, 0.2, 0.5", "0.3, 0.4, 0.6"], index_2="0.001, 0.0234, 0.3"), "t") == "0.4"


@pytest.mark.parametrize("values, message", [
    (["0.1, 0.2", "0.3, -0.01"], "-0.01 ns cannot be a specify delay"),
    (["0.1, 0.2", "0.3, nan"], "nan ns cannot be a specify delay"),
    (["0.1, 0.2", "0.3, x"], "'x' is not a number"),
    (["0.1, 0.2"], "values are not 2 by 2"),
])
def test_unusable_table_entry_fails(values, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.table_entry(one_table(values), "t")


# dual-rail register bit

DREG = entries.load_one("ncl_dregs_1", CASES / "dreg.toml")


def test_register_model_layout():
    text = verilog.model(DREG)
    assert re.search(r"^module ncl_dregs_1 \(Q0, Q1, D0, D1, KI, SLEEP\);$", text, re.M)
    assert "\toutput Q0, Q1;\n\tinput D0, D1, KI, SLEEP;\n" in text
    assert "\treg IQ0, IQ1;\n" in text
    for node, data, output in (("IQ0", "D0", "Q0"), ("IQ1", "D1", "Q1")):
        block = (f"\talways @*\n\t\tif (SLEEP)\n\t\t\t{node} = 1'b0;\n"
                 f"\t\telse if ({data} & KI)\n\t\t\t{node} = 1'b1;\n\n")
        assert block in text
        assert f"\tbuf ({output}, {node});" in text
    assert "else\n" not in text and "specify" not in text
    assert "// ncl_dregs_1: dual-rail register bit, one SMTNCL1 TH22 per rail" in text


def test_register_model_agrees_with_next_state_everywhere(tmp_path):
    model = tmp_path / "ncl_dregs_1.v"
    model.write_text(verilog.model(DREG))
    bench_text, count = bench_for(DREG)
    assert count == 2 * 4 * 16
    assert re.search(rf"checked {count} failed 0", simulate(tmp_path, model, bench_text))


def test_register_model_agrees_with_next_state_over_a_sequence(tmp_path):
    model = tmp_path / "ncl_dregs_1.v"
    model.write_text(verilog.model(DREG))
    checks = sequence(DREG, 400, seed=1)
    assert {state for _, state, _ in checks} == {0, 1, 2, 3}
    bench_text, count = bench(DREG, checks)
    assert re.search(rf"checked {count} failed 0", simulate(tmp_path, model, bench_text))


@pytest.mark.parametrize("fault", [
    ("\t\telse if (D0 & KI)\n\t\t\tIQ0 = 1'b1;\n", "\t\telse if (D0 & KI)\n\t\t\tIQ0 = 1'b1;\n\t\telse\n\t\t\tIQ0 = 1'b0;\n"),
    ("\tbuf (Q0, IQ0);\n\tbuf (Q1, IQ1);", "\tbuf (Q0, IQ1);\n\tbuf (Q1, IQ0);"),
    ("else if (D1 & KI)", "else if (D1)"),
])
def test_bench_catches_a_wrong_register_model(fault, tmp_path):
    text = verilog.model(DREG)
    assert fault[0] in text
    model = tmp_path / "ncl_dregs_1.v"
    model.write_text(text.replace(fault[0], fault[1]))
    bench_text, count = bench_for(DREG)
    summary = re.search(r"checked (\d+) failed (\d+)", simulate(tmp_path, model, bench_text))
    assert int(summary.group(1)) == count and int(summary.group(2)) > 0


def register_timing(output, pin, rise, fall):
    timing = liberty.Group("timing").add("related_pin", pin)
    for kind, delay in (("cell_rise", rise), ("cell_fall", fall)):
        if delay is None:
            continue
        timing.append(liberty.table_group(kind, "TIMING_DELAY_2x2", [0.0186, 0.0966], [0.001, 0.0234],
                                          [[0.01, 0.02], [0.03, delay]]))
    return timing


# distinct delays for every arc, so that a line taken from the wrong output or pin shows
REGISTER_DELAYS = {
    "Q0": {"D0": (0.101, 0.102), "KI": (0.111, 0.112), "SLEEP": (0.121, 0.122)},
    "Q1": {"D1": (0.201, 0.202), "KI": (0.211, 0.212), "SLEEP": (0.221, 0.222)},
}


def register_library(delays):
    data = {"pins": {output: {"groups": [register_timing(output, pin, *pair) for pin, pair in arcs.items()]}
                     for output, arcs in delays.items()}}
    kit = liberty.kit_header(TYPICAL)
    text = liberty.library_text([DREG], TYPICAL, {DREG.name: "36.288"}, kit, {DREG.name: data})
    return liberty.read_library(text, "dreg.lib")


def test_register_specify_lines_cover_both_outputs():
    lines = verilog.specify_lines(register_library(REGISTER_DELAYS), DREG, "dreg.lib")
    assert lines == [
        "(D0 => Q0) = (0.101, 0.102);",
        "(KI => Q0) = (0.111, 0.112);",
        "(SLEEP => Q0) = (0.121, 0.122);",
        "(D1 => Q1) = (0.201, 0.202);",
        "(KI => Q1) = (0.211, 0.212);",
        "(SLEEP => Q1) = (0.221, 0.222);",
    ]


@pytest.mark.parametrize("change, message", [
    (lambda delays: delays["Q1"].pop("KI"), "ncl_dregs_1: no timing group from KI to Q1 in dreg.lib"),
    (lambda delays: delays["Q0"].pop("SLEEP"), "ncl_dregs_1: no timing group from SLEEP to Q0 in dreg.lib"),
    (lambda delays: delays["Q0"].update(D1=(0.3, 0.3)), "timing from D1 to Q0 in dreg.lib, which D1 cannot move"),
    (lambda delays: delays.pop("Q1"), "ncl_dregs_1: no timing group from D1 to Q1 in dreg.lib"),
])
def test_register_timing_that_does_not_fit_fails(change, message):
    delays = {output: dict(arcs) for output, arcs in REGISTER_DELAYS.items()}
    change(delays)
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.specify_lines(register_library(delays), DREG, "dreg.lib")


@pytest.mark.parametrize("pair, line", [((0.101, None), "(D0 => Q0) = 0.101;"), ((None, 0.102), "(D0 => Q0) = 0.102;")])
def test_an_input_that_moves_its_output_one_way_has_one_delay(pair, line):
    delays = {output: dict(arcs) for output, arcs in REGISTER_DELAYS.items()}
    delays["Q0"]["D0"] = pair
    assert verilog.specify_lines(register_library(delays), DREG, "dreg.lib")[0] == line


def test_a_timing_group_with_no_delay_table_fails():
    delays = {output: dict(arcs) for output, arcs in REGISTER_DELAYS.items()}
    delays["Q1"]["KI"] = (None, None)
    with pytest.raises(verilog.VerilogError, match="no cell_rise or cell_fall from KI to Q1"):
        verilog.specify_lines(register_library(delays), DREG, "dreg.lib")


def test_register_model_with_specify_still_agrees(tmp_path):
    specify = verilog.specify_lines(register_library(REGISTER_DELAYS), DREG, "dreg.lib")
    model = tmp_path / "ncl_dregs_1.v"
    text = verilog.model(DREG, specify, "dreg.lib")
    assert "\t\t(SLEEP => Q1) = (0.221, 0.222);\n\tendspecify" in text
    model.write_text(text)
    bench_text, count = bench(DREG, sequence(DREG, 200, seed=2))
    assert re.search(rf"checked {count} failed 0", simulate(tmp_path, model, bench_text, specify=True))


def test_cli_writes_the_register(tmp_path):
    out = tmp_path / "verilog"
    result = subprocess.run([sys.executable, "-m", "ncl.verilog", "--cells", str(CASES / "dreg.toml"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (out / "ncl_dregs_1.v").read_text() == verilog.model(DREG)
