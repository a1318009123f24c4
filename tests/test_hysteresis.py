import itertools
import math
import shutil
import subprocess
import sys

import pytest

from conftest import CORE_CELLS, RELEASE_CELLS, ROOT, built, by_stage
from ncl import entries, function, hysteresis, orders, switchlevel
from ncl.entries import Entry

CASES = ROOT / "tests" / "cases" / "hysteresis"
NETLISTS = CASES / "netlists"
BROKEN = CASES / "broken"
HOLD1_CUT_LINE = "ncl_th23_1: first miss on a falling step with an input still high; no miss on a rising step"

# a partial-NULL order per cell: a falling step leaves inputs high while X must stay 1
SPICE_ORDERS = {
    "ncl_th23_1": ("+A", "+B", "+C", "-A", "-B", "-C"),
    "ncl_th34w2_1": ("+B", "+C", "+A", "-A", "-B", "-C"),
    "ncl_th33_1": ("+C", "+A", "+B", "-B", "-A", "-C"),
    "ncl_th22ri_1": ("+B", "+A", "-A", "-B"),
}
SPICE_CORNER = "slow_1p08V_125C"

# orders of the sleep cell: one that sleeps, and one awake where X falls with an input still high
SLEEP_SPICE_ORDERS = [
    ("+A", "+B", "+C", "+SLEEP", "-A", "-B", "-C", "-SLEEP"),
    ("+A", "+B", "+C", "-A", "-B", "-C"),
]
PLAIN_REASON = "SMTNCL has no state while awake; its inputs must fall only while it sleeps"


def make(name, m, weights, variant="static", reset="none", inverted=False):
    return Entry(name, "thmn", m, len(weights), tuple(weights), variant, reset, inverted, 1)


TH23 = make("ncl_th23_1", 2, [1, 1, 1])
TH22R = make("ncl_th22r_1", 2, [1, 1], reset="null")
TH34W2 = make("ncl_th34w2_1", 3, [2, 1, 1, 1])
TH23S = make("ncl_th23s_1", 2, [1, 1, 1], variant="smtncl")
TH34W2S = make("ncl_th34w2s_1", 3, [2, 1, 1, 1], variant="smtncl")
HAND_MADE = [
    TH23,
    TH22R,
    TH34W2,
    make("ncl_th54w22_1", 5, [2, 2, 1, 1]),
    make("ncl_th44w3_1", 4, [3, 1, 1, 1]),
    make("ncl_th12_1", 1, [1, 1]),
    make("ncl_th33n_1", 3, [1, 1, 1], inverted=True),
    make("ncl_th24r_1", 2, [1, 1, 1, 1], reset="null"),
    TH23S,
    TH34W2S,
    make("ncl_th33ns_1", 3, [1, 1, 1], variant="smtncl", inverted=True),
]


def library():
    return {entry.name: entry for entry in entries.load(ROOT / "cells.toml")}


def run(entry, netlist, tmp_path):
    return hysteresis.run_cell(entry, netlist, CASES / f"{entry.name}.txt", tmp_path / "run")


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ncl.hysteresis", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# rule

def test_rule_agrees_with_the_function_path():
    for entry in list(library().values()) + HAND_MADE:
        next_state = hysteresis.rule(entry)
        for bits in itertools.product((0, 1), repeat=len(entry.pins)):
            values = dict(zip(entry.pins, bits))
            for state in (0, 1):
                assert next_state(entry, values, state) == function.next_state(entry, values, state), (entry.name, values, state)


def test_expected_output_follows_the_inverted_output():
    entry = make("ncl_th33n_1", 3, [1, 1, 1], inverted=True)
    steps = ("+A", "+B", "+C", "-A", "-B", "-C")
    states = [state for _, state in hysteresis.walk(entry, steps)]
    assert states == [0, 0, 0, 1, 1, 1, 0]
    assert hysteresis.expected_outputs(entry, steps) == [str(function.output(entry, state)) for state in states]


@pytest.mark.parametrize("variant", ["smtncl1"])
def test_sleep_variants_have_no_rule_yet(variant):
    with pytest.raises(hysteresis.HysteresisError, match=f"variant {variant} has no hysteresis rule"):
        hysteresis.rule(make("ncl_th23s_1", 2, [1, 1, 1], variant=variant))


# orders

@pytest.mark.parametrize("entry,count", [(TH23, 52), (TH34W2, 749), (make("ncl_th22_1", 2, [1, 1]), 7)])
def test_ordinary_order_counts(entry, count):
    formula = sum(math.comb(entry.n, k) * math.factorial(k) ** 2 for k in range(entry.n + 1))
    assert len(set(orders.ordinary(entry))) == len(list(orders.ordinary(entry))) == formula == count
    assert orders.orders(entry) == list(orders.ordinary(entry))


def test_reset_orders_cover_every_reachable_state():
    pairs = set(orders.reachable(TH22R))
    assert pairs == {((), 0), (("A",), 0), (("B",), 0), (("A", "B"), 1), (("A",), 1), (("B",), 1)}
    reset = list(orders.reset_orders(TH22R))
    assert len(reset) == 7
    assert len(orders.orders(TH22R)) == 7 + 7
    for steps in reset:
        values, state = hysteresis.walk(TH22R, steps)[-1]
        assert steps[-1] == "+RESET_B" and state == 0
        assert not any(values[pin] for pin in TH22R.inputs)
    assert all("RESET_B" not in " ".join(steps) for steps in orders.ordinary(TH22R))


def test_committed_case_files_equal_a_fresh_generation(tmp_path):
    made = subprocess.run([sys.executable, "-m", "ncl.orders", "--out", tmp_path], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    fresh = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert fresh == sorted(f"{name}.txt" for name in library())
    for name in fresh:
        committed = (CASES / name).read_text()
        assert committed.startswith("# generated by python3 -m ncl.orders from cells.toml")
        assert committed == (tmp_path / name).read_text(), name


@pytest.mark.parametrize("arguments", [("--entries", ROOT / "tests/cases/entries/garbled.toml"), ("nokit_th23_1",)])
def test_generator_refuses_bad_entries(arguments, tmp_path):
    made = subprocess.run([sys.executable, "-m", "ncl.orders", "--out", tmp_path, *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    assert made.returncode == 1
    assert list(tmp_path.iterdir()) == []


def test_orders_with_sleep_are_refused():
    with pytest.raises(hysteresis.HysteresisError, match="SLEEP"):
        orders.orders(make("ncl_th23s1_1", 2, [1, 1, 1], variant="smtncl1"))


# below: sleep orders whose rising inputs stay under the threshold
@pytest.mark.parametrize("entry,count,below", [(TH23S, 52, 4), (TH34W2S, 749, 17)])
def test_sleep_orders(entry, count, below):
    awake, sleep = list(orders.ordinary(entry)), list(orders.sleep_orders(entry))
    assert len(awake) == len(set(sleep)) == len(sleep) == count
    assert orders.orders(entry) == awake + sleep
    weight = dict(zip(entry.inputs, entry.weights))
    under = 0
    for steps in sleep:
        asleep = steps.index("+SLEEP")
        rise, fall = steps[:asleep], steps[asleep + 1:-1]
        assert steps[-1] == "-SLEEP" and steps.count("+SLEEP") == 1
        assert all(step[0] == "+" for step in rise) and all(step[0] == "-" for step in fall)
        assert sorted(step[1:] for step in rise) == sorted(step[1:] for step in fall)
        under += sum(weight[step[1:]] for step in rise) < entry.m
        values, state = hysteresis.walk(entry, steps)[-1]
        assert state == 0 and not any(values.values())
    assert under == below


@pytest.mark.parametrize("case,message", [
    ("unknown_pin.txt", r"unknown_pin.txt:5: D is not a pin of ncl_th23_1"),
    ("pins_unknown.txt", r"pins_unknown.txt:3: D is not a pin of ncl_th23_1"),
    ("pins_short.txt", r"pins_short.txt:3: pins A B, ncl_th23_1 has A B C"),
    ("garbled_order.txt", r"garbled_order.txt:5: cannot parse"),
    ("double_rise.txt", r"double_rise.txt:5: \+A changes nothing"),
    ("wrong_cell.txt", r"wrong_cell.txt:2: case file is for nokit_th23_1"),
    ("no_header.txt", r"no_header.txt:2: order before the cell and pins lines"),
    ("out_of_turn.txt", r"out_of_turn.txt:5: order 1 after order 2"),
    ("empty.txt", r"empty.txt: no orders"),
    ("absent.txt", r"no case file"),
])
def test_bad_case_file_fails(case, message):
    with pytest.raises(hysteresis.HysteresisError, match=message):
        hysteresis.read_cases(BROKEN / case, TH23)


# converter

@pytest.mark.parametrize("case,message", [
    ("garbled_device.spice", r"garbled_device.spice:4: cannot parse device XMP9"),
    ("unknown_model.spice", r"unknown_model.spice:3: unknown device model sg13_hv_nmos"),
    ("unknown_element.spice", r"unknown_element.spice:5: unknown element D0"),
    ("loose_continuation.spice", r"loose_continuation.spice:1: continuation line"),
    ("garbled_continuation.spice", r"garbled_continuation.spice:3-4: cannot parse \(nf"),
    ("no_ports.spice", r"no_ports.spice:2: subckt ncl_th23_1 has no ports"),
    ("no_ends.spice", r"has no .ends"),
    ("other_subckt.spice", r"other_subckt.spice:2: subckt nokit_inv_1 is not ncl_th23_1"),
    ("device_outside.spice", r"device_outside.spice:5: line outside subckt"),
    ("garbled_capacitor.spice", r"garbled_capacitor.spice:4: cannot parse Cw0"),
    ("resistor_shorts_ports.spice", r"resistor_shorts_ports.spice:4: resistor joins ports A and B"),
    ("no_supply.spice", r"has no port VSS"),
    ("no_devices.spice", r"has no transistors"),
    ("absent.spice", r"no extracted netlist"),
])
def test_converter_stops_on_what_it_does_not_know(case, message):
    with pytest.raises(switchlevel.NetlistError, match=message):
        switchlevel.read(NETLISTS / case, "ncl_th23_1")


def test_nmos_on_a_pmos_node_is_refused(tmp_path):
    with pytest.raises(switchlevel.NetlistError, match="net pn3 joins NMOS and PMOS channels but drives no gate"):
        switchlevel.read(NETLISTS / "th23_drain_on_hold0_node.spice", "ncl_th23_1")
    shutil.copy(NETLISTS / "th23_drain_on_hold0_node.spice", tmp_path / "ncl_th23_1.spice")
    result = cli("--extracted", tmp_path, "--out", tmp_path / "out", "ncl_th23_1")
    assert result.returncode == 1 and "ncl_th23_1: cannot run:" in result.stdout


def test_upper_case_subckt_is_read_and_a_reserved_net_name_fails(tmp_path):
    model = switchlevel.read(NETLISTS / "th23_upper_case.spice", "ncl_th23_1")
    assert len(model.switches) == 20
    with pytest.raises(switchlevel.NetlistError, match="net last_change clashes with the model's own variable"):
        switchlevel.verilog(model, "th23_upper_case.spice")


def test_converter_writes_switches_and_plain_wires():
    model = switchlevel.read(built("build/extracted/ncl_th23_1.spice"), "ncl_th23_1")
    text = switchlevel.verilog(model, "ncl_th23_1.spice")
    assert text.count("tranif1 (") == 10 and text.count("tranif0 (") == 10
    assert "supply1 VDD;" in text and "supply0 VSS;" in text
    assert "trireg" not in text
    assert "module ncl_th23_1 (X, A, B, C);" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(switchlevel.NetlistError, match="no extracted netlist"):
        hysteresis.check("ncl_th23_1", ROOT / "cells.toml", tmp_path, CASES, tmp_path / "out")
    result = cli("--extracted", tmp_path, "--out", tmp_path / "out", "ncl_th23_1")
    assert result.returncode == 1
    assert "ncl_th23_1: cannot run: no extracted netlist" in result.stdout


def test_netlist_ports_must_be_the_cells_pins(tmp_path):
    with pytest.raises(hysteresis.HysteresisError, match="ports X A B C D"):
        run(TH23, NETLISTS / "wrong_ports.spice", tmp_path)


def test_resistors_join_nets_and_case_is_folded(tmp_path):
    result = run(TH23, NETLISTS / "th23_split_nets.spice", tmp_path)
    assert result.misses == []
    assert result.changes == 270


# planted faults

def test_cut_hold1_misses_on_partial_null(tmp_path):
    result = run(TH23, NETLISTS / "th23_hold1_cut.spice", tmp_path)
    number = next(order.number for order in hysteresis.read_cases(CASES / "ncl_th23_1.txt", TH23)
                  if order.steps == ("+A", "+B", "-A", "-B"))
    assert [(miss.order, miss.step, miss.seen) for miss in result.misses if miss.order == number] == [(number, 3, "X=x")]
    assert {miss.kind for miss in result.misses} == {hysteresis.FALLING_HELD}
    assert hysteresis.classify("ncl_th23_1", result.misses) == HOLD1_CUT_LINE


def test_listed_misses_do_not_hide_a_new_miss_in_the_same_order(tmp_path):
    listed = {("ncl_th23_1", miss.order, miss.step, miss.output) for miss in run(TH23, NETLISTS / "th23_hold1_cut.spice", tmp_path / "cut").misses}
    worse = run(TH23, NETLISTS / "th23_hold1_cut_set_open.spice", tmp_path / "worse").misses
    new = {("ncl_th23_1", miss.order, miss.step, miss.output) for miss in worse} - listed
    assert {order for _, order, _, _ in new} & {order for _, order, _, _ in listed}
    assert hysteresis.RISING in {miss.kind for miss in worse if ("ncl_th23_1", miss.order, miss.step, miss.output) in new}


def test_cli_prints_the_classification_and_fails(tmp_path):
    shutil.copy(NETLISTS / "th23_hold1_cut.spice", tmp_path / "ncl_th23_1.spice")
    result = cli("--extracted", tmp_path, "--out", tmp_path / "out", "ncl_th23_1")
    assert result.returncode == 1
    assert HOLD1_CUT_LINE in result.stdout.splitlines()
    assert (tmp_path / "out" / "ncl_th23_1" / "report.txt").read_text().splitlines()[-1] == HOLD1_CUT_LINE


def test_both_hold_networks_on_give_x(tmp_path):
    result = run(TH23, NETLISTS / "th23_hold0_unguarded.spice", tmp_path)
    assert result.misses
    assert all(miss.seen == "X=x" for miss in result.misses)


def test_reset_without_its_pull_up_misses_on_reset_steps(tmp_path):
    result = run(TH22R, NETLISTS / "th22r_reset_pullup_cut.spice", tmp_path)
    assert result.misses
    assert hysteresis.classify("ncl_th22r_1", result.misses) == "ncl_th22r_1: first miss on a reset step; no miss on a rising step"


def test_oscillation_is_caught_by_the_count_bound(tmp_path):
    result = run(TH23, NETLISTS / "th23_ring.spice", tmp_path)
    unsettled = [miss for miss in result.misses if "not settled" in miss.seen]
    assert unsettled
    assert result.longest_settle > hysteresis.STEP_TIME - hysteresis.QUIET


# judging and parsing

def samples_for(order, outputs, quiet=hysteresis.QUIET):
    return {(order.number, index): (output, quiet) for index, output in enumerate(outputs)}


@pytest.mark.parametrize("quiet,misses", [(hysteresis.QUIET, 0), (hysteresis.QUIET - 1, 3)])
def test_quiet_window_limit(quiet, misses):
    order = hysteresis.Order(1, ("+A", "-A"))
    samples = samples_for(order, ["0", "0", "0"], quiet)
    assert len(hysteresis.judge(TH23, [order], samples)) == misses


SLEEP_ORDER = hysteresis.Order(1, ("+A", "+B", "+C", "+SLEEP", "-A", "-B", "-C", "-SLEEP"))
SLEEP_OUTPUTS = "001100000"


@pytest.mark.parametrize("step,seen,kind", [
    (None, None, None),
    (1, "1", hysteresis.RISING),
    (2, "0", hysteresis.RISING),
    (3, "0", hysteresis.RISING),
    (4, "1", hysteresis.SLEEP_STEP),
    (5, "1", hysteresis.FALLING_ASLEEP),
    (7, "x", hysteresis.FALLING_ASLEEP),
    (8, "1", hysteresis.SLEEP_STEP),
    (8, "z", hysteresis.SLEEP_STEP),
])
def test_sleep_rule_and_one_step_past_it(step, seen, kind):
    outputs = list(SLEEP_OUTPUTS)
    if step is not None:
        outputs[step] = seen
    misses = hysteresis.judge(TH23S, [SLEEP_ORDER], samples_for(SLEEP_ORDER, outputs))
    assert [(miss.step, miss.kind, miss.output) for miss in misses] == ([] if kind is None else [(step, kind, seen)])


def test_awake_orders_of_a_sleep_cell_follow_its_function():
    order = hysteresis.Order(1, ("+A", "+B", "-A", "-B"))
    assert hysteresis.judge(TH23S, [order], samples_for(order, "00100")) == []
    misses = hysteresis.judge(TH23S, [order], samples_for(order, "00110"))
    assert [(miss.step, miss.kind, miss.output) for miss in misses] == [(3, hysteresis.FALLING_HELD, "1")]


@pytest.mark.parametrize("first,second,count", [("00100", "00110", 1), ("00110", "00100", 1), ("00100", "00100", 2),
                                                ("00110", "00110", 0)])
def test_awake_orders_outside_the_plain_rule_are_counted(first, second, count):
    listed = [
        hysteresis.Order(1, ("+A", "+B", "-A", "-B")),
        hysteresis.Order(2, ("+A", "-A")),
        hysteresis.Order(3, ("+B", "+C", "-C", "-B")),
        hysteresis.Order(4, SLEEP_ORDER.steps),
    ]
    samples = {**samples_for(listed[0], first), **samples_for(listed[1], "000"), **samples_for(listed[2], second),
               **samples_for(listed[3], SLEEP_OUTPUTS)}
    misses = hysteresis.judge(TH23S, listed, samples)
    assert len({miss.order for miss in misses}) == 2 - count
    assert hysteresis.outside_plain_rule(TH23S, listed, samples, misses) == (count, 3)


def test_only_cells_without_state_count_the_plain_rule():
    assert hysteresis.plain_exception(TH23S) == PLAIN_REASON
    assert hysteresis.plain_exception(TH23) is None
    assert hysteresis.plain_exception(make("ncl_th23s1_1", 2, [1, 1, 1], variant="smtncl1")) is None


@pytest.mark.parametrize("seen", ["x", "z", "1"])
def test_unknown_or_wrong_output_is_a_miss(seen):
    order = hysteresis.Order(1, ("+A", "+B", "-A", "-B"))
    samples = samples_for(order, ["0", "0", "1", seen, "0"])
    misses = hysteresis.judge(TH23, [order], samples)
    expected = [] if seen == "1" else [(3, "-A", hysteresis.FALLING_HELD, "X=1", f"X={seen}")]
    assert [(miss.step, miss.change, miss.kind, miss.expected, miss.seen) for miss in misses] == expected


def miss(order, step, kind):
    return hysteresis.Miss(order, step, "", kind, "X=1", "X=x")


@pytest.mark.parametrize("misses", [
    [miss(3, 2, hysteresis.FALLING_HELD), miss(4, 1, hysteresis.RESET_STEP)],
    [miss(4, 1, hysteresis.RESET_STEP), miss(3, 2, hysteresis.FALLING_HELD)],
    [miss(3, 4, hysteresis.RESET_STEP), miss(3, 2, hysteresis.FALLING_HELD)],
])
def test_first_miss_is_the_lowest_order_then_step(misses):
    assert hysteresis.classify("ncl_th23_1", misses) == HOLD1_CUT_LINE


@pytest.mark.parametrize("kinds,line", [
    ([hysteresis.FALLING_NULL, hysteresis.RISING], "first miss on a falling step to NULL; 1 miss on a rising step"),
    ([hysteresis.RISING, hysteresis.RISING], "first miss on a rising step; 2 misses on rising steps"),
    ([hysteresis.RESET_STEP], "first miss on a reset step; no miss on a rising step"),
    ([hysteresis.POWER_UP, hysteresis.RISING], "first miss at power-up; 1 miss on a rising step"),
    ([hysteresis.SLEEP_STEP, hysteresis.FALLING_ASLEEP], "first miss on a sleep step; no miss on a rising step"),
    ([hysteresis.FALLING_ASLEEP, hysteresis.RISING], "first miss on a falling step while asleep; 1 miss on a rising step"),
])
def test_classification_lines(kinds, line):
    assert hysteresis.classify("ncl_th23_1", [miss(1, step, kind) for step, kind in enumerate(kinds)]) == f"ncl_th23_1: {line}"


def test_sleep_step_kinds():
    steps = ("+A", "+B", "-A", "+A", "+SLEEP", "-A", "-B", "-SLEEP")
    kinds = [hysteresis.step_kind(TH23S, steps, index) for index in range(len(steps) + 1)]
    assert kinds == [hysteresis.POWER_UP, hysteresis.RISING, hysteresis.RISING, hysteresis.FALLING_HELD,
                     hysteresis.RISING, hysteresis.SLEEP_STEP, hysteresis.FALLING_ASLEEP,
                     hysteresis.FALLING_ASLEEP, hysteresis.SLEEP_STEP]


def test_step_kinds():
    steps = ("+A", "+B", "-A", "-RESET_B", "-B", "+RESET_B")
    kinds = [hysteresis.step_kind(TH22R, steps, index) for index in range(len(steps) + 1)]
    assert kinds == [hysteresis.POWER_UP, hysteresis.RISING, hysteresis.RISING, hysteresis.FALLING_HELD,
                     hysteresis.RESET_STEP, hysteresis.FALLING_NULL, hysteresis.RESET_STEP]


GOOD_OUTPUT = "sample 1 0 000 0 50\nsample 1 1 100 0 49\nsample 1 2 000 0 49\nend of orders\n"


@pytest.mark.parametrize("text,message", [
    (GOOD_OUTPUT.replace("end of orders\n", ""), "did not print its end marker"),
    (GOOD_OUTPUT.replace("end of orders", "final time reached"), "reached its final time"),
    (GOOD_OUTPUT + "VCD warning: nothing\n", "unparsed line"),
    (GOOD_OUTPUT.replace("sample 1 1 100 0 49\n", ""), "order 1 step 1 was not sampled"),
    (GOOD_OUTPUT + "sample 1 1 100 0 49\n", "sampled twice"),
    (GOOD_OUTPUT.replace("sample 1 1 100", "sample 1 1 010"), "bench drove 010"),
    (GOOD_OUTPUT + "sample 2 0 000 0 50\n", "unknown order 2"),
    (GOOD_OUTPUT.replace("1 2 000 0 49", "1 2 000 0 -1"), "unparsed line"),
])
def test_garbled_vvp_output_fails(text, message):
    order = hysteresis.Order(1, ("+A", "-A"))
    assert hysteresis.parse_samples(GOOD_OUTPUT, TH23, [order])[1, 1] == ("0", 49)
    with pytest.raises(hysteresis.HysteresisError, match=message):
        hysteresis.parse_samples(text, TH23, [order])


@pytest.mark.parametrize("value,level", [
    (0.9 * 1.08 + 0.001, "1"),
    (0.9 * 1.08 - 0.001, "?"),
    (0.1 * 1.08 - 0.001, "0"),
    (0.1 * 1.08 + 0.001, "?"),
])
def test_spice_level_margins(value, level):
    assert hysteresis.logic_level(value, 1.08) == level


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(hysteresis.HysteresisError, match="iverilog is not on PATH"):
        run(TH23, NETLISTS / "th23_hold1_cut.spice", tmp_path)


def test_guard_expiry_fails(tmp_path, monkeypatch):
    def expire(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))
    monkeypatch.setattr(hysteresis.subprocess, "run", expire)
    with pytest.raises(hysteresis.HysteresisError, match="still running after"):
        hysteresis.tool(["vvp", "-n", "sim.vvp"], tmp_path, "vvp.log", guard=1)


def test_garbled_misses_list_fails():
    assert hysteresis.read_listed(CASES / "misses.txt") == set()
    with pytest.raises(hysteresis.HysteresisError, match="misses_garbled.txt:3"):
        hysteresis.read_listed(BROKEN / "misses_garbled.txt")


def test_config_without_library_cells_fails():
    assert hysteresis.library_cells(ROOT / "signoff" / "ncl_core.toml", ROOT)
    with pytest.raises(hysteresis.HysteresisError, match=r"no \[library\] cells"):
        hysteresis.library_cells(BROKEN / "no_library.toml")
    result = cli("--config", BROKEN / "no_library.toml")
    assert result.returncode == 1 and "cannot run" in result.stdout


# the sleep cell

def sleep_cases(tmp_path, edit):
    lines = (CASES / "ncl_th23s_1.txt").read_text().splitlines()
    path = tmp_path / "ncl_th23s_1.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def garble(text, new):
    def edit(lines):
        return [new if line == text else line for line in lines]
    return edit


def keep(test):
    def edit(lines):
        return [line for line in lines if not line[:1].isdigit() or test(line)]
    return edit


@pytest.mark.parametrize("edit,message", [
    (garble("57 +A +B +SLEEP -A -B -SLEEP", "57 +A +B SLEEP+ -A -B -SLEEP"), r"ncl_th23s_1.txt:62: cannot parse"),
    (garble("57 +A +B +SLEEP -A -B -SLEEP", "57 +A +B +SLEEP +SLEEP -A -B"), r"ncl_th23s_1.txt:62: \+SLEEP changes nothing"),
    (garble("pins A B C SLEEP", "pins A B C"), r"ncl_th23s_1.txt:5: pins A B C, ncl_th23s_1 has A B C SLEEP"),
    (keep(lambda line: "SLEEP" not in line), r"no order of ncl_th23s_1 changes SLEEP"),
    (keep(lambda line: "SLEEP" in line), r"every order of ncl_th23s_1 changes SLEEP, none stays awake"),
    (lambda lines: [], r"ncl_th23s_1.txt: no orders"),
])
def test_bad_sleep_case_file_fails(edit, message, tmp_path):
    cases = sleep_cases(tmp_path, edit)
    with pytest.raises(hysteresis.HysteresisError, match=message):
        hysteresis.run_cell(TH23S, NETLISTS / "th23s_sleep_strapped_low.spice", cases, tmp_path / "run")


def test_missing_sleep_case_file_fails(tmp_path):
    with pytest.raises(hysteresis.HysteresisError, match="no case file"):
        hysteresis.run_cell(TH23S, NETLISTS / "th23s_sleep_strapped_low.spice", tmp_path / "ncl_th23s_1.txt", tmp_path / "run")
    shutil.copy(NETLISTS / "th23s_sleep_strapped_low.spice", tmp_path / "ncl_th23s_1.spice")
    result = cli("--extracted", tmp_path, "--cases", tmp_path, "--out", tmp_path / "out", "ncl_th23s_1")
    assert result.returncode == 1
    assert "ncl_th23s_1: cannot run: no case file" in result.stdout


def misses_of(result, steps):
    number = next(order.number for order in hysteresis.read_cases(CASES / "ncl_th23s_1.txt", TH23S) if order.steps == steps)
    return [(miss.step, miss.kind, miss.output) for miss in result.misses if miss.order == number]


def test_sleep_cell_on_its_extracted_netlist(tmp_path):
    netlist = built("build/extracted/ncl_th23s_1.spice")
    result = run(TH23S, netlist, tmp_path)
    assert result.misses == []
    assert (result.orders, result.changes) == (104, 644)
    assert result.outside_plain == (48, 52, PLAIN_REASON)
    lines = hysteresis.report(result).splitlines()
    assert lines[0] == "ncl_th23s_1: 104 orders, 644 input changes checked, 0 misses"
    assert lines[2] == f"ncl_th23s_1: 48 of 52 awake orders outside the plain hysteresis rule, not misses ({PLAIN_REASON})"


def test_x_dropping_before_sleep_misses(tmp_path):
    result = run(TH23S, NETLISTS / "th23s_output_sleep_on_a.spice", tmp_path)
    assert misses_of(result, ("+B", "+C", "+A", "+SLEEP", "-A", "-B", "-C", "-SLEEP")) == [(3, hysteresis.RISING, "0")]
    assert misses_of(result, ("+B", "+C", "+SLEEP", "-C", "-B", "-SLEEP")) == []
    assert result.outside_plain == (4, 52, PLAIN_REASON)


def test_x_staying_high_after_sleep_misses(tmp_path):
    result = run(TH23S, NETLISTS / "th23s_sleep_strapped_low.spice", tmp_path)
    assert misses_of(result, ("+A", "+B", "+SLEEP", "-A", "-B", "-SLEEP")) == [(3, hysteresis.SLEEP_STEP, "1")]
    assert misses_of(result, ("+A", "+B", "+C", "+SLEEP", "-A", "-B", "-C", "-SLEEP")) == [
        (4, hysteresis.SLEEP_STEP, "1"), (5, hysteresis.FALLING_ASLEEP, "1")]
    assert misses_of(result, ("+A", "+SLEEP", "-A", "-SLEEP")) == []
    assert all(miss.order > 52 for miss in result.misses)
    assert result.outside_plain == (48, 52, PLAIN_REASON)
    assert hysteresis.classify("ncl_th23s_1", result.misses) == "ncl_th23s_1: first miss on a sleep step; no miss on a rising step"


@pytest.mark.parametrize("steps", SLEEP_SPICE_ORDERS)
def test_ngspice_agrees_with_switch_level_on_the_sleep_cell(steps, tmp_path):
    netlist = built("build/extracted/ncl_th23s_1.spice")
    entry = library()["ncl_th23s_1"]
    order = next(order for order in hysteresis.read_cases(CASES / "ncl_th23s_1.txt", entry) if order.steps == steps)
    model = switchlevel.read(netlist, entry.name)
    samples, _ = hysteresis.simulate(entry, model, [order], tmp_path / "switch", netlist)
    switch = [samples[order.number, index][0] for index in range(len(steps) + 1)]
    levels, volts = hysteresis.spice_levels(entry, netlist, steps, SPICE_CORNER, tmp_path / "spice")
    assert switch == hysteresis.expected_outputs(entry, steps)
    assert switch != hysteresis.expected_outputs(entry, steps, hysteresis.PLAIN_RULE) or "+SLEEP" in steps
    assert levels == switch, volts


# the library on its extracted netlists

@pytest.mark.parametrize("cells", [CORE_CELLS, pytest.param(RELEASE_CELLS, marks=pytest.mark.release)], ids=["core", "release"])
def test_library_cells_have_no_unlisted_misses(cells):
    listed = {miss for miss in hysteresis.read_listed(CASES / "misses.txt") if miss[0] in cells}
    found = set()
    for cell in cells:
        netlist = built(f"build/extracted/{cell}.spice")
        result = hysteresis.check(cell, ROOT / "cells.toml", netlist.parent, CASES, ROOT / "build" / "hysteresis")
        assert result.orders == len(orders.orders(library()[cell]))
        found |= {(cell, miss.order, miss.step, miss.output) for miss in result.misses}
    assert found - listed == set(), "misses not in misses.txt"
    assert listed - found == set(), "listed misses that no longer miss, or of cells not run"


def test_listed_misses_name_library_cells():
    listed = hysteresis.read_listed(CASES / "misses.txt")
    assert {miss[0] for miss in listed} <= set(CORE_CELLS + RELEASE_CELLS)


@pytest.mark.parametrize("cell", by_stage(sorted(SPICE_ORDERS)))
def test_ngspice_agrees_with_switch_level(cell, tmp_path):
    netlist = built(f"build/extracted/{cell}.spice")
    entry = library()[cell]
    steps = SPICE_ORDERS[cell]
    order = next(order for order in hysteresis.read_cases(CASES / f"{cell}.txt", entry) if order.steps == steps)
    expected = hysteresis.expected_outputs(entry, steps)
    held = "0" if entry.inverted else "1"
    assert any(hysteresis.step_kind(entry, steps, index) == hysteresis.FALLING_HELD and expected[index] == held
               for index in range(1, len(steps) + 1))

    model = switchlevel.read(netlist, cell)
    samples, _ = hysteresis.simulate(entry, model, [order], tmp_path / "switch", netlist)
    switch = [samples[order.number, index][0] for index in range(len(steps) + 1)]
    levels, volts = hysteresis.spice_levels(entry, netlist, steps, SPICE_CORNER, tmp_path / "spice")
    assert switch == expected
    assert levels == switch, volts


# the register bit on its pre-layout netlist

REGISTER = ROOT / "tests" / "cases" / "register"
DREG = entries.load_one("ncl_dregs_1", ROOT / "tests/cases/function/dreg.toml")
DREG_NETLIST = REGISTER / "ncl_dregs_1.prelayout.spice"
DREG_CASES = REGISTER / "ncl_dregs_1.txt"
DREG_ORDERS = 23


def run_register(netlist, tmp_path, cases=DREG_CASES):
    return hysteresis.run_cell(DREG, netlist, cases, tmp_path / "run")


def register_misses(result, steps):
    number = next(order.number for order in hysteresis.read_cases(DREG_CASES, DREG) if order.steps == steps)
    return [(miss.step, miss.kind, miss.seen) for miss in result.misses if miss.order == number]


def test_register_rule_agrees_with_the_function_path():
    next_state = hysteresis.rule(DREG)
    for bits in itertools.product((0, 1), repeat=len(DREG.pins)):
        values = dict(zip(DREG.pins, bits))
        for state in function.states(DREG):
            assert next_state(DREG, values, state) == function.next_state(DREG, values, state), (values, state)
            expected = function.outputs(DREG, next_state(DREG, values, state))
            assert hysteresis.output_text(DREG, next_state(DREG, values, state)) == f"{expected['Q0']}{expected['Q1']}"


def test_register_orders():
    listed = orders.orders(DREG)
    assert len(listed) == len(set(listed)) == DREG_ORDERS
    awake_partial_null = []
    for steps in listed:
        assert steps[0] == "-SLEEP" and steps[-1] == "-SLEEP"
        walked = hysteresis.walk(DREG, steps)
        assert all(not (values["D0"] and values["D1"]) for values, _ in walked)
        assert all(state != 3 for _, state in walked)
        values, state = walked[-1]
        assert state == 0 and not any(values.values())
        asleep = steps.index("+SLEEP")
        rising = [step for step in steps[1:asleep] if step[0] == "+"]
        falling = [step for step in steps[1:] if step[0] == "-" and step != "-SLEEP"]
        assert sorted(step[1:] for step in rising) == sorted(step[1:] for step in falling)
        if steps[1:3] in (("+D0", "+KI"), ("+KI", "+D0"), ("+D1", "+KI"), ("+KI", "+D1")) and steps[3] == "-KI":
            awake_partial_null.append(steps)
            assert hysteresis.step_kind(DREG, steps, 4) == hysteresis.FALLING_HELD
            assert hysteresis.expected_outputs(DREG, steps)[4] in ("10", "01")
    assert len(awake_partial_null) == 4


def test_committed_register_case_file_equals_a_fresh_generation(tmp_path):
    made = subprocess.run([sys.executable, "-m", "ncl.orders", "--entries", "tests/cases/function/dreg.toml", "--out", tmp_path],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    assert made.stdout == f"ncl_dregs_1: {DREG_ORDERS} orders\n"
    assert [path.name for path in tmp_path.iterdir()] == ["ncl_dregs_1.txt"]
    committed = DREG_CASES.read_text()
    assert committed.startswith("# generated by python3 -m ncl.orders from tests/cases/function/dreg.toml; do not edit\n"
                                "# each order starts at power-up with D0, D1 and KI low and SLEEP high;")
    assert committed == (tmp_path / "ncl_dregs_1.txt").read_text()


def test_register_on_its_prelayout_netlist(tmp_path):
    result = run_register(DREG_NETLIST, tmp_path)
    assert result.misses == []
    assert (result.orders, result.changes) == (DREG_ORDERS, 145)
    assert result.outside_plain is None
    assert hysteresis.report(result).splitlines()[0] == "ncl_dregs_1: 23 orders, 145 input changes checked, 0 misses"

    # Q0 and Q1 are never both high, and never x or z, after any step
    model = switchlevel.read(DREG_NETLIST, DREG.name)
    samples, _ = hysteresis.simulate(DREG, model, hysteresis.read_cases(DREG_CASES, DREG), tmp_path / "again", DREG_NETLIST)
    seen = {output for output, _ in samples.values()}
    assert seen == {"00", "10", "01"}


def test_register_hold_gate_shorted_gives_x_on_every_awake_fall(tmp_path):
    result = run_register(REGISTER / "ncl_dregs_1.hold_gate0_shorted.spice", tmp_path)
    assert len(result.misses) == 8
    assert {miss.seen for miss in result.misses} == {"Q0=x Q1=0"}
    assert register_misses(result, ("-SLEEP", "+D0", "+KI", "-KI", "-D0", "+SLEEP", "-SLEEP")) == [
        (4, hysteresis.FALLING_HELD, "Q0=x Q1=0"), (5, hysteresis.FALLING_NULL, "Q0=x Q1=0")]
    assert register_misses(result, ("-SLEEP", "+D0", "+KI", "-D0", "-KI", "+SLEEP", "-SLEEP")) == [
        (4, hysteresis.FALLING_HELD, "Q0=x Q1=0"), (5, hysteresis.FALLING_NULL, "Q0=x Q1=0")]
    assert register_misses(result, ("-SLEEP", "+D0", "+KI", "+SLEEP", "-KI", "-D0", "-SLEEP")) == []
    assert hysteresis.classify(DREG.name, result.misses) == \
        "ncl_dregs_1: first miss on a falling step with an input still high; no miss on a rising step"


def test_register_hold_gate_removed_floats_n0_when_awake(tmp_path):
    result = run_register(REGISTER / "ncl_dregs_1.hold_gate0_removed.spice", tmp_path)
    assert register_misses(result, ("-SLEEP", "+SLEEP", "-SLEEP")) == [
        (1, hysteresis.SLEEP_STEP, "Q0=x Q1=0"), (3, hysteresis.SLEEP_STEP, "Q0=x Q1=0")]
    assert {miss.seen[:4] for miss in result.misses} == {"Q0=x"}
    assert hysteresis.classify(DREG.name, result.misses) == "ncl_dregs_1: first miss on a sleep step; 30 misses on rising steps"


@pytest.mark.parametrize("listed,message", [
    (["1 -SLEEP +SLEEP -SLEEP", "2 -SLEEP +D0 +KI +SLEEP -KI -D0 -SLEEP"], "no order of ncl_dregs_1 lets an input fall while awake"),
    (["1 -SLEEP +D0 +KI -KI -D0"], "no order of ncl_dregs_1 asserts SLEEP after power-up"),
])
def test_register_case_file_without_coverage_fails(listed, message, tmp_path):
    cases = tmp_path / "ncl_dregs_1.txt"
    cases.write_text("\n".join(["cell ncl_dregs_1", "pins D0 D1 KI SLEEP", *listed]) + "\n")
    with pytest.raises(hysteresis.HysteresisError, match=message):
        run_register(DREG_NETLIST, tmp_path, cases)


def test_register_case_file_must_start_asleep(tmp_path):
    path = tmp_path / "ncl_dregs_1.txt"
    path.write_text("cell ncl_dregs_1\npins D0 D1 KI SLEEP\n1 +SLEEP -SLEEP\n")
    with pytest.raises(hysteresis.HysteresisError, match=r"ncl_dregs_1.txt:3: \+SLEEP changes nothing"):
        hysteresis.read_cases(path, DREG)


@pytest.mark.parametrize("outputs,message", [("0", "1 outputs sampled, ncl_dregs_1 has 2"), ("000", "3 outputs sampled")])
def test_register_samples_need_both_outputs(outputs, message):
    order = hysteresis.Order(1, ("-SLEEP",))
    good = "sample 1 0 0001 00 50\nsample 1 1 0000 00 49\nend of orders\n"
    assert hysteresis.parse_samples(good, DREG, [order])[1, 1] == ("00", 49)
    with pytest.raises(hysteresis.HysteresisError, match=message):
        hysteresis.parse_samples(good.replace("0000 00 49", f"0000 {outputs} 49"), DREG, [order])


def test_register_netlist_ports_must_be_the_cells_pins(tmp_path):
    netlist = tmp_path / "ncl_dregs_1.spice"
    netlist.write_text(DREG_NETLIST.read_text().replace("Q0 Q1 D0 D1 KI SLEEP VDD VSS", "Q0 D0 D1 KI SLEEP VDD VSS Q1x"))
    with pytest.raises(hysteresis.HysteresisError, match="ncl_dregs_1 has Q0 Q1 D0 D1 KI SLEEP"):
        run_register(netlist, tmp_path)
