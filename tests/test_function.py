import dataclasses
import itertools
import re

import pytest

from ncl import function
from ncl.entries import EntryError, check_entry


def make(name, m, weights, variant="static", reset="none", inverted=False, kind="thmn"):
    raw = dict(name=name, kind=kind, m=m, n=len(weights), weights=list(weights), variant=variant,
               reset=reset, inverted=inverted, drive=1)
    return check_entry(raw, 0)


ENTRIES = {
    "th22r": make("ncl_th22r_1", 2, [1, 1], reset="null"),
    "th23": make("ncl_th23_1", 2, [1, 1, 1]),
    "th34w2": make("ncl_th34w2_1", 3, [2, 1, 1, 1]),
    "th33": make("ncl_th33_1", 3, [1, 1, 1]),
    "th44": make("ncl_th44_1", 4, [1, 1, 1, 1]),
    "th24": make("ncl_th24_1", 2, [1, 1, 1, 1]),
    "th23s": make("ncl_th23s_1", 2, [1, 1, 1], variant="smtncl"),
    "th23s1": make("ncl_th23s1_1", 2, [1, 1, 1], variant="smtncl1"),
    "th54w22": make("ncl_th54w22_1", 5, [2, 2, 1, 1]),
}

# data vectors (A first) that meet each threshold, written out by hand
SET_VECTORS = {
    "th22r": {"11"},
    "th23": {"110", "101", "011", "111"},
    "th34w2": {"1100", "1010", "1001", "1110", "1101", "1011", "0111", "1111"},
    "th33": {"111"},
    "th44": {"1111"},
    "th24": {"".join(bits) for bits in itertools.product("01", repeat=4) if bits.count("1") >= 2},
    "th23s": {"110", "101", "011", "111"},
    "th23s1": {"110", "101", "011", "111"},
    "th54w22": {"1110", "1101", "1111"},
}


def reference(key, values, state):
    entry = ENTRIES[key]
    data = "".join(str(values[pin]) for pin in "ABCD"[: entry.n])
    if values.get("RESET_B") == 0 or values.get("SLEEP") == 1:
        return 0
    if data in SET_VECTORS[key]:
        return 1
    if entry.variant == "smtncl":
        return 0
    if entry.variant == "static" and "1" not in data:
        return 0
    return state


def vectors(entry):
    for bits in itertools.product((0, 1), repeat=len(entry.pins)):
        yield dict(zip(entry.pins, bits))


def awake(entry, **data):
    values = {pin: 0 for pin in entry.inputs}
    values.update(data)
    if entry.has_reset:
        values["RESET_B"] = 1
    if entry.has_sleep:
        values["SLEEP"] = 0
    return values


def run(entry, steps, state):
    seen = []
    for values in steps:
        state = function.next_state(entry, values, state)
        seen.append(state)
    return seen


@pytest.mark.parametrize("key", ENTRIES)
def test_next_state_matches_the_threshold_rule(key):
    entry = ENTRIES[key]
    for values in vectors(entry):
        for state in (0, 1):
            assert function.next_state(entry, values, state) == reference(key, values, state), (values, state)


@pytest.mark.parametrize("key", ENTRIES)
def test_asserts_exactly_at_threshold(key):
    entry = ENTRIES[key]
    weight = dict(zip(entry.inputs, entry.weights))
    for order in itertools.permutations(entry.inputs):
        raised, steps, expected = {}, [], []
        for pin in order:
            raised[pin] = 1
            steps.append(awake(entry, **raised))
            expected.append(int(sum(weight[name] for name in raised) >= entry.m))
        assert run(entry, steps, 0) == expected, order


@pytest.mark.parametrize("key", ["th22r", "th23", "th34w2", "th33", "th44", "th24"])
def test_static_holds_through_partial_null(key):
    entry = ENTRIES[key]
    for order in itertools.permutations(entry.inputs):
        lowered = {pin: 1 for pin in entry.inputs}
        steps = []
        for pin in order:
            lowered[pin] = 0
            steps.append(awake(entry, **lowered))
        assert run(entry, steps, 1) == [1] * (entry.n - 1) + [0], order


def test_smtncl1_holds_until_sleep():
    entry = ENTRIES["th23s1"]
    for order in itertools.permutations(entry.inputs):
        lowered = {pin: 1 for pin in entry.inputs}
        steps = []
        for pin in order:
            lowered[pin] = 0
            steps.append(awake(entry, **lowered))
        asleep = dict(steps[-1], SLEEP=1)
        assert run(entry, steps + [asleep, steps[-1]], 1) == [1, 1, 1, 0, 0], order


def test_smtncl_has_no_state_while_awake():
    entry = ENTRIES["th23s"]
    steps = [awake(entry, A=1, B=1, C=1), awake(entry, A=1), awake(entry, A=1, C=1), awake(entry)]
    assert run(entry, steps, 0) == [1, 0, 1, 0]
    for values in vectors(entry):
        assert function.next_state(entry, values, 0) == function.next_state(entry, values, 1)


@pytest.mark.parametrize("key", ["th23s", "th23s1"])
def test_sleep_forces_null(key):
    entry = ENTRIES[key]
    for values in vectors(entry):
        if values["SLEEP"]:
            assert function.next_state(entry, values, 1) == 0, values


def test_reset_forces_null():
    plain = ENTRIES["th22r"]
    inverted = make("ncl_th22ri_1", 2, [1, 1], reset="null", inverted=True)
    for entry in (plain, inverted):
        for values in vectors(entry):
            if values["RESET_B"] == 0:
                for state in (0, 1):
                    assert function.next_state(entry, values, state) == 0
    assert function.output(plain, 0) == 0
    assert function.output(inverted, 0) == 1
    assert function.output(inverted, 1) == 0


def test_set_terms_of_the_weighted_gate():
    assert function.set_terms(ENTRIES["th34w2"]) == [("A", "B"), ("A", "C"), ("A", "D"), ("B", "C", "D")]
    assert function.gate_name(ENTRIES["th34w2"]) == "TH34w2"


def test_set_terms_with_the_threshold_above_the_input_count():
    assert function.set_terms(ENTRIES["th54w22"]) == [("A", "B", "C"), ("A", "B", "D")]
    assert function.gate_name(ENTRIES["th54w22"]) == "TH54w22"
    assert function.liberty_set(ENTRIES["th54w22"]) == "(A*B*C)+(A*B*D)"


def table_next(rows, values, state, pins):
    """The next state that the one matching row gives, node r in bit r."""
    bits = [(state >> bit) & 1 for bit in range(len(rows[0][1]))]
    matches = []
    for symbols, current, after in rows:
        if all(symbol == "-" or symbol == "LH"[values[pin]] for symbol, pin in zip(symbols, pins)):
            if all(symbol == "-" or symbol == "LH"[level] for symbol, level in zip(current, bits)):
                matches.append(after)
    assert len(matches) == 1, (values, state, matches)
    levels = [{"L": 0, "H": 1, "N": level}[symbol] for symbol, level in zip(matches[0], bits)]
    return sum(level << bit for bit, level in enumerate(levels))


@pytest.mark.parametrize("key", ENTRIES)
def test_statetable_agrees_with_next_state(key):
    entry = ENTRIES[key]
    rows = function.statetable(entry)
    for symbols, current, after in rows:
        assert len(symbols) == len(entry.pins)
        assert set(symbols) <= {"L", "H", "-"} and current == ("-",) and len(after) == 1 and after[0] in "LHN"
    for values in vectors(entry):
        for state in (0, 1):
            assert table_next(rows, values, state, entry.pins) == function.next_state(entry, values, state)


def liberty_eval(expression, values):
    text = expression.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return int(eval(text, {}, dict(values)))


def test_liberty_function_of_smtncl():
    entry = ENTRIES["th23s"]
    assert function.liberty_function(entry) == "!SLEEP*((A*B)+(A*C)+(B*C))"
    for values in vectors(entry):
        assert liberty_eval(function.liberty_function(entry), values) == function.next_state(entry, values, 0)
    with pytest.raises(function.FunctionError, match="ncl_th23s1_1"):
        function.liberty_function(ENTRIES["th23s1"])


def test_state_function():
    assert function.state_function(ENTRIES["th22r"]) == "IQ"
    assert function.state_function(make("ncl_th22ri_1", 2, [1, 1], reset="null", inverted=True)) == "!IQ"


def test_kind_without_a_model_names_the_entry():
    entry = dataclasses.replace(make("ncl_nokit_1", 2, [1, 1]), kind="nokit")
    for call in (lambda: function.next_state(entry, {"A": 0, "B": 0}, 0),
                 lambda: function.output(entry, 0),
                 lambda: function.outputs(entry, 0),
                 lambda: function.is_stateful(entry),
                 lambda: function.describe(entry),
                 lambda: function.statetable(entry)):
        with pytest.raises(function.FunctionError, match="ncl_nokit_1: kind 'nokit' has no function model yet"):
            call()


def test_bad_inputs_fail():
    entry = ENTRIES["th23"]
    with pytest.raises(function.FunctionError, match="no value for C"):
        function.next_state(entry, {"A": 1, "B": 1}, 0)
    with pytest.raises(function.FunctionError, match="no pin SLEEP"):
        function.next_state(entry, {"A": 1, "B": 1, "C": 0, "SLEEP": 0}, 0)
    with pytest.raises(function.FunctionError, match="B = 2"):
        function.next_state(entry, {"A": 1, "B": 2, "C": 0}, 0)
    with pytest.raises(function.FunctionError, match="state"):
        function.next_state(entry, {"A": 1, "B": 0, "C": 0}, None)


# dual-rail register bit

DREG = check_entry(dict(name="ncl_dregs_1", kind="dreg", m=2, n=2, weights=[1, 1], variant="smtncl1",
                        reset="none", inverted=False, drive=1), 0)


def register_reference(values, state):
    after = 0
    for bit, data in enumerate(("D0", "D1")):
        if values["SLEEP"]:
            level = 0
        elif values[data] and values["KI"]:
            level = 1
        else:
            level = (state >> bit) & 1
        after |= level << bit
    return after


def register(**levels):
    values = {"D0": 0, "D1": 0, "KI": 0, "SLEEP": 0}
    values.update(levels)
    return values


def test_register_matches_the_rail_rule_everywhere():
    assert DREG.pins == ["D0", "D1", "KI", "SLEEP"]
    for values in vectors(DREG):
        for state in range(4):
            assert function.next_state(DREG, values, state) == register_reference(values, state), (values, state)


@pytest.mark.parametrize("name, start, steps, expected", [
    ("rail 0 sets", 0, [register(D0=1), register(D0=1, KI=1)], [0, 1]),
    ("rail 1 sets", 0, [register(KI=1), register(D1=1, KI=1)], [0, 2]),
    ("rail 0 holds through KI falling", 0, [register(D0=1, KI=1), register(D0=1), register()], [1, 1, 1]),
    ("rail 1 holds through D1 falling", 0, [register(D1=1, KI=1), register(KI=1), register()], [2, 2, 2]),
    ("rail 0 released by SLEEP", 1, [register(SLEEP=1), register(KI=1), register(D0=1)], [0, 0, 0]),
    ("rail 1 released by SLEEP with its set inputs high", 2, [register(D1=1, KI=1, SLEEP=1), register()], [0, 0]),
    ("both D high sets both rails", 0, [register(D0=1, D1=1), register(D0=1, D1=1, KI=1)], [0, 3]),
    ("one rail sets, the other holds", 2, [register(D0=1, KI=1)], [3]),
    ("stored rail 0 stays while rail 1 is offered", 1, [register(D1=1), register()], [1, 1]),
])
def test_register_sequences(name, start, steps, expected):
    assert run(DREG, steps, start) == expected, name


def test_register_outputs_and_description():
    assert [function.outputs(DREG, state) for state in range(4)] == [
        {"Q0": 0, "Q1": 0}, {"Q0": 1, "Q1": 0}, {"Q0": 0, "Q1": 1}, {"Q0": 1, "Q1": 1}]
    assert function.outputs(ENTRIES["th22r"], 1) == {"X": 1}
    assert function.outputs(make("ncl_th22ri_1", 2, [1, 1], reset="null", inverted=True), 1) == {"Y": 0}
    assert function.is_stateful(DREG)
    assert function.nodes(DREG) == ("IQ0", "IQ1") and function.nodes(ENTRIES["th23"]) == ("IQ",)
    assert function.states(DREG) == (0, 1, 2, 3) and function.states(ENTRIES["th23"]) == (0, 1)
    assert function.state_functions(DREG) == {"Q0": "IQ0", "Q1": "IQ1"}
    assert function.describe(DREG) == ("dual-rail register bit, one SMTNCL1 TH22 per rail "
                                       "(D0 with KI sets Q0 and D1 with KI sets Q1), held until SLEEP, SLEEP high forces NULL")
    assert function.verilog_rail_set(DREG, "D1") == "D1 & KI"


def test_register_related_pins():
    assert function.related_pins(DREG, "Q0") == ["D0", "KI", "SLEEP"]
    assert function.related_pins(DREG, "Q1") == ["D1", "KI", "SLEEP"]
    assert function.related_pins(ENTRIES["th22r"], "X") == ["A", "B", "RESET_B"]
    with pytest.raises(function.FunctionError, match="no output X"):
        function.related_pins(DREG, "X")


@pytest.mark.parametrize("state, message", [(4, "state 4, expected 0 to 3"), (-1, "state -1, expected 0 to 3"),
                                            (None, "state None, expected 0 to 3")])
def test_register_state_out_of_range_fails(state, message):
    with pytest.raises(function.FunctionError, match=re.escape(message)):
        function.next_state(DREG, register(), state)
    with pytest.raises(function.FunctionError, match=re.escape(message)):
        function.outputs(DREG, state)
    assert function.next_state(DREG, register(), 3) == 3


def test_register_bad_inputs_fail():
    with pytest.raises(function.FunctionError, match="no value for KI"):
        function.next_state(DREG, {"D0": 1, "D1": 0, "SLEEP": 0}, 0)
    with pytest.raises(function.FunctionError, match="no pin A"):
        function.next_state(DREG, dict(register(), A=1), 0)
    with pytest.raises(function.FunctionError, match="D1 = 2"):
        function.next_state(DREG, register(D1=2), 0)


def test_register_has_no_single_output():
    with pytest.raises(EntryError, match="outputs Q0, Q1, not one"):
        DREG.output
    with pytest.raises(function.FunctionError, match="ncl_dregs_1: kind 'dreg' is not a single threshold gate"):
        function.output(DREG, 1)
    with pytest.raises(function.FunctionError, match="ncl_dregs_1: SMTNCL1 holds state and has no plain function"):
        function.liberty_function(DREG)


def test_register_statetable():
    rows = function.statetable(DREG)
    assert [" : ".join(" ".join(part) for part in row) for row in rows] == [
        "- - - H : - - : L L",
        "H H H L : - - : H H",
        "H L H L : - - : H N",
        "L H H L : - - : N H",
        "- - L L : - - : N N",
        "L L H L : - - : N N",
    ]
    for values in vectors(DREG):
        for state in range(4):
            assert table_next(rows, values, state, DREG.pins) == function.next_state(DREG, values, state), (values, state)


@pytest.mark.parametrize("fault, message", [
    (lambda state: state ^ 1 if state & 2 else state, "IQ0 depends on another node"),
    (lambda state: state ^ 2, "IQ1 inverts"),
])
def test_statetable_refuses_a_node_it_cannot_write(fault, message, monkeypatch):
    monkeypatch.setattr(function, "next_state", lambda entry, inputs, state: fault(state))
    with pytest.raises(function.FunctionError, match=f"ncl_dregs_1: {message}"):
        function.statetable(DREG)
