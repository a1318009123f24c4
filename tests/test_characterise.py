import json
import math
import re
from pathlib import Path

import pytest

from conftest import built
from ncl import characterise, spice

CELL = "ncl_th23_1"


def arc(side):
    return characterise.Arc("A", "rise", "X", "rise", tuple(sorted(side.items())), 0)


def test_slowest_side_is_chosen_in_either_order():
    fast, slow = arc({"B": 0, "C": 1}), arc({"B": 1, "C": 0})
    assert characterise.slowest([(fast, 0.27), (slow, 0.31)]) is slow
    assert characterise.slowest([(slow, 0.31), (fast, 0.27)]) is slow


def test_no_side_state_fails():
    with pytest.raises(characterise.CharacteriseError, match="no side state"):
        characterise.slowest([])


def test_arcs_of_a_threshold_gate():
    found = characterise.arcs(characterise.behaviour(CELL))
    assert sorted(arc.label() for arc in found[("A", "rise", "X")]) == ["A=0 B=0 C=1", "A=0 B=1 C=0"]
    (fall,) = found[("A", "fall", "X")]
    assert fall.label() == "A=1 B=0 C=0" and fall.state == 1 and fall.output_edge == "fall"


def test_side_state_is_reached_by_single_input_steps():
    cell = characterise.behaviour(CELL)
    steps = characterise.path_to(cell, {"A": 0, "B": 0, "C": 0}, 0, {"A": 1, "B": 0, "C": 0}, 1)
    previous = {"A": 0, "B": 0, "C": 0}
    for step in steps:
        assert sum(step[pin] != previous[pin] for pin in step) == 1
        previous = step
    assert steps[-1] == {"A": 1, "B": 0, "C": 0}


@pytest.mark.parametrize("slews,loads,message", [
    ((0.0186,), (0.001, 0.3), "two points"),
    ((0.0, 0.0966), (0.001, 0.3), "zero or less"),
    ((0.0966, 0.0966), (0.001, 0.3), "does not rise"),
    ((0.0186, 0.0966), (0.3, 0.001), "does not rise"),
])
def test_bad_grid_fails(slews, loads, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.check_grid(slews, loads)


def test_grid_edges_are_simulated(tmp_path):
    netlist = built(f"build/extracted/{CELL}.spice")
    runner = characterise.Characteriser(characterise.behaviour(CELL), netlist, "typ_1p20V_25C", tmp_path, 2,
                                        slews=(0.0186, 2.5074), loads=(0.001, 0.3))
    chosen = {("A", "rise", "X"): arc({"B": 1, "C": 0})}
    (_, grid), = runner.tables(chosen).values()
    assert [[point.slew_ns for point in row] for row in grid] == [[0.0186, 0.0186], [2.5074, 2.5074]]
    assert grid[0][0].delay_ns < grid[1][1].delay_ns


def test_window_too_short_fails(tmp_path, monkeypatch):
    netlist = built(f"build/extracted/{CELL}.spice")
    monkeypatch.setattr(characterise, "WINDOW_RETRIES", 0)
    monkeypatch.setattr(characterise, "window_ns", lambda slew, load, corner, scale, estimate=None: slew / 0.6 + 0.01)
    runner = characterise.Characteriser(characterise.behaviour(CELL), netlist, "typ_1p20V_25C", tmp_path, 1)
    with pytest.raises(characterise.CharacteriseError):
        runner.simulate("short", [[arc({"B": 1, "C": 0})]], [(0.174, 0.3)])


def test_window_long_enough_passes(tmp_path):
    netlist = built(f"build/extracted/{CELL}.spice")
    runner = characterise.Characteriser(characterise.behaviour(CELL), netlist, "typ_1p20V_25C", tmp_path, 1)
    (point,), = runner.simulate("long", [[arc({"B": 1, "C": 0})]], [(0.174, 0.3)])
    assert point.delay_ns > 0 and point.transition_ns > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        characterise.Characteriser(characterise.behaviour(CELL), tmp_path / "none.spice", "typ_1p20V_25C", tmp_path)


def test_garbled_netlist_fails_loudly(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} X A B C VDD VSS\nXbroken A B\n")
    runner = characterise.Characteriser(characterise.behaviour(CELL), netlist, "typ_1p20V_25C", tmp_path, 1)
    with pytest.raises(characterise.CharacteriseError):
        runner.simulate("garbled", [[arc({"B": 1, "C": 0})]], [(0.174, 0.039)])


def test_truncated_output_fails():
    text = "delay_0_0 = 2.1e-10\nslew_0_0 = 1.7e-10\n"
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.figures(text, ["delay_0_0", "slew_0_0", "charge_0_0", "pin_0_0"])


def test_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit_cell"):
        characterise.behaviour("nokit_cell")


def test_straight_table_needs_no_point():
    slews, loads = (0.1, 0.2, 0.3), (0.01, 0.02, 0.03)
    grid = [[slew + 10 * load for load in loads] for slew in slews]
    assert characterise.refinements(slews, loads, [grid]) == ([], [])


def test_bend_just_past_the_limit_adds_a_point():
    loads = (0.01, 0.02, 0.03)
    # a middle value that straight interpolation misses by 4 x (limit + margin)
    for margin, expected in ((0.002, [0.015]), (-0.002, [])):
        middle = 1.0 / (1 - 4 * (characterise.BEND_LIMIT + margin))
        grid = [[1.0, middle, 1.0]]
        assert characterise.refinements((0.1,), loads, [grid])[1] == expected


def test_bend_along_slew_adds_a_slew_point_in_the_wider_gap():
    slews = (0.1, 0.2, 0.5)
    grid = [[1.0], [2.0], [1.0]]
    add_slews, add_loads = characterise.refinements(slews, (0.01,), [grid])
    assert add_slews == [0.35] and add_loads == []


# setup waits

def runner_with(estimates, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* no devices are simulated here\n")
    runner = characterise.Characteriser(characterise.behaviour(CELL), netlist, "typ_1p20V_25C", tmp_path, 1)
    runner.estimates = dict(estimates)
    return runner


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_setup_waits_for_the_slowest_arc_in_either_order(tmp_path, order):
    slow, quick = (lambda load: 4.0), (lambda load: 0.5)
    arcs = [arc({"B": 1, "C": 0}), arc({"B": 0, "C": 1})]
    estimates = {arcs[index]: (slow, quick)[index] for index in order}
    expected = characterise.window_ns(characterise.SETUP_EDGE_NS * 0.6, 0.3, spice.corner("typ_1p20V_25C"), 1.0, slow)
    assert runner_with(estimates, tmp_path).setup_ns(0.3, 1.0) == pytest.approx(expected)


def test_setup_without_an_estimate_keeps_the_arc_window(tmp_path):
    assert runner_with({}, tmp_path).setup_ns(0.3, 1.0) == 0.0


def test_a_switching_setup_step_waits_the_setup_time():
    cell = characterise.behaviour(CELL)
    quick, slow = characterise.Sequence(cell, 1.2), characterise.Sequence(cell, 1.2)
    measured = characterise.Arc("A", "fall", "X", "fall", (("B", 0), ("C", 0)), 1)
    quick.edge(measured, 0.1, 1.0)
    slow.edge(measured, 0.1, 1.0, setup_ns=9.0)
    # A rises first and switches X, so it waits the 2 ns floor in one and 9 ns in the other
    assert slow.marks[0][1] - quick.marks[0][1] == pytest.approx(7.0e-9)


# two outputs

REGISTER_CASES = Path(__file__).resolve().parent / "cases" / "dreg"
REGISTER_PINS = ("D0", "D1", "KI", "SLEEP")
REGISTER_PORTS = ("Q0", "Q1") + REGISTER_PINS + ("VDD", "VSS")


def register_next(vector, state):
    after = 0
    for bit, data in enumerate(("D0", "D1")):
        if vector["SLEEP"]:
            level = 0
        elif vector[data] and vector["KI"]:
            level = 1
        else:
            level = (state >> bit) & 1
        after |= level << bit
    return after


def register(exclusive=(("D0", "D1"), ("Q0", "Q1"))):
    """A register bit as the function path describes it: rail r in state bit r, set by Dr and KI, cleared by SLEEP."""
    return characterise.Behaviour("fake_dregs_1", REGISTER_PINS, ("Q0", "Q1"), REGISTER_PORTS, True, register_next,
                                  lambda state: {"Q0": state & 1, "Q1": (state >> 1) & 1},
                                  {pin: 0 for pin in REGISTER_PINS}, (0, 1, 2, 3), ("N0", "N1"), exclusive)


def legal(vector, state):
    return not (vector["D0"] and vector["D1"]) and state != 3


def labels(found, key):
    return sorted((arc.label(), arc.state, arc.output_edge) for arc in found.get(key, []))


def test_an_edge_on_ki_switches_the_output_of_the_rail_whose_data_is_high():
    found = characterise.arcs(register())
    assert labels(found, ("KI", "rise", "Q0")) == [("D0=1 D1=0 KI=0 SLEEP=0", 0, "rise")]
    assert labels(found, ("KI", "rise", "Q1")) == [("D0=0 D1=1 KI=0 SLEEP=0", 0, "rise")]
    assert not [key for key in found if key[:2] == ("KI", "fall")]


def test_register_arcs_per_pin_edge_and_output():
    found = characterise.arcs(register())
    assert sorted(found) == [("D0", "rise", "Q0"), ("D1", "rise", "Q1"), ("KI", "rise", "Q0"), ("KI", "rise", "Q1"),
                             ("SLEEP", "fall", "Q0"), ("SLEEP", "fall", "Q1"), ("SLEEP", "rise", "Q0"),
                             ("SLEEP", "rise", "Q1")]
    assert all(arc.output == key[2] for key, arcs in found.items() for arc in arcs)
    # SLEEP clears a held rail from every legal side state, and never from both rails at once
    assert [state for _, state, _ in labels(found, ("SLEEP", "rise", "Q0"))] == [1] * 5
    assert [edge for _, _, edge in labels(found, ("SLEEP", "rise", "Q1"))] == ["fall"] * 5
    assert labels(found, ("SLEEP", "fall", "Q1")) == [("D0=0 D1=1 KI=1 SLEEP=1", 0, "rise")]


def test_no_illegal_vector_is_used():
    cell = register()
    states = characterise.stable_states(cell)
    assert len(states) == 20 and all(legal(vector, state) for vector, state in states)
    for arcs in characterise.arcs(cell).values():
        for arc in arcs:
            after = dict(arc.before(), **{arc.pin: 1 - arc.before()[arc.pin]})
            assert legal(arc.before(), arc.state)
            assert legal(after, characterise.settle(cell, after, arc.state))
    for vector, state in states:
        start = characterise.start_state(cell)
        current = dict(cell.start)
        for step in characterise.path_to(cell, cell.start, start, vector, state):
            start = characterise.settle(cell, step, start)
            assert legal(step, start), (vector, state, step)
            current = step
        assert (current, start) == (vector, state)


def test_without_the_rule_a_register_has_illegal_arcs():
    found = characterise.arcs(register(exclusive=()))
    assert ("D0=0 D1=1 KI=1 SLEEP=0", 2, "rise") in labels(found, ("D0", "rise", "Q0"))
    assert len(characterise.stable_states(register(exclusive=()))) > 20


def test_every_setup_step_of_a_register_table_is_legal():
    cell = register()
    chosen = [arcs[0] for _, arcs in sorted(characterise.arcs(cell).items())]
    sequence = characterise.Sequence(cell, 1.2)
    for arc in chosen + characterise.quiet_edges(cell, characterise.arcs(cell)):
        sequence.edge(arc, 0.1, 1.0)
    # the sources, sampled at every corner of their waveforms, never hold both rails high
    times = sorted({time for points in sequence.points.values() for time, _ in points})
    for time in times:
        levels = {}
        for pin, points in sequence.points.items():
            before = [level for at, level in points if at <= time]
            levels[pin] = before[-1]
        assert not (levels["D0"] and levels["D1"]), time


def test_quiet_edges_are_the_pin_edges_that_switch_nothing():
    cell = register()
    quiet = characterise.quiet_edges(cell, characterise.arcs(cell))
    assert [(arc.pin, arc.input_edge, arc.output, arc.label(), arc.state) for arc in quiet] == [
        ("D0", "fall", None, "D0=1 D1=0 KI=0 SLEEP=0", 0),
        ("D1", "fall", None, "D0=0 D1=1 KI=0 SLEEP=0", 0),
        ("KI", "fall", None, "D0=0 D1=0 KI=1 SLEEP=0", 0),
    ]
    assert characterise.quiet_edges(characterise.behaviour(CELL), characterise.arcs(characterise.behaviour(CELL))) == []


def test_rising_outputs_of_an_edge():
    cell = register()
    found = characterise.arcs(cell)
    assert characterise.rising_outputs(cell, found[("KI", "rise", "Q1")][0]) == ["Q1"]
    assert characterise.rising_outputs(cell, found[("SLEEP", "rise", "Q0")][0]) == []
    both = characterise.Arc("SLEEP", "fall", "Q0", "rise", (("D0", 1), ("D1", 1), ("KI", 1)), 0)
    assert characterise.rising_outputs(register(exclusive=()), both) == ["Q0", "Q1"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_of_equal_delays_and_labels_goes_to_the_later_state(order):
    side = (("D0", 0), ("D1", 0), ("KI", 0))
    arcs = [characterise.Arc("SLEEP", "rise", "Q0", "fall", side, state) for state in (1, 3)]
    assert characterise.slowest([(arcs[index], 0.2) for index in order]).state == 3


def test_the_real_register_behaves_as_the_fake():
    real = characterise.behaviour("ncl_dregs_1", REGISTER_CASES / "cells.toml")
    fake = register()
    assert (real.inputs, real.outputs, real.ports, real.nodes) == (REGISTER_PINS, ("Q0", "Q1"), REGISTER_PORTS,
                                                                   ("N0", "N1"))
    assert characterise.stable_states(real) == characterise.stable_states(fake)
    assert ({key: labels(characterise.arcs(real), key) for key in characterise.arcs(real)}
            == {key: labels(characterise.arcs(fake), key) for key in characterise.arcs(fake)})


# two outputs without a simulator

def offline(cell, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* no devices are simulated here\n")
    return characterise.Characteriser(cell, netlist, "typ_1p20V_25C", tmp_path, 1, slews=(0.0186, 0.174),
                                      loads=(0.001, 0.3))


def delays_by(table):
    """A simulate() that gives each arc the delay that table holds for its key and label."""
    def simulate(name, chosen_per_job, points):
        return [[characterise.Point(slew, load, table[(characterise.arc_key(arc), arc.label())], 0.1, 0.01, 0.002)
                 for arc in chosen] for (slew, load), chosen in zip(points, chosen_per_job)]
    return simulate


@pytest.mark.parametrize("slow_state", [1, 2])
def test_slowest_side_is_chosen_per_output(tmp_path, slow_state):
    cell = register()
    found = characterise.arcs(cell)
    runner = offline(cell, tmp_path)
    table = {}
    for key, arcs in found.items():
        for number, arc in enumerate(arcs):
            table[(key, arc.label())] = 0.1 + 0.01 * number
    # the slowest SLEEP rise side differs between the outputs, once first in the search and once last
    sides = {1: "D0=0 D1=0 KI=0 SLEEP=0", 2: "D0=1 D1=0 KI=0 SLEEP=0"}
    table[(("SLEEP", "rise", "Q0"), sides[slow_state])] = 0.9
    table[(("SLEEP", "rise", "Q1"), sides[3 - slow_state])] = 0.8
    runner.simulate = delays_by(table)
    chosen, search = runner.slowest_sides(found)
    assert sorted(chosen) == sorted(found)
    assert chosen[("SLEEP", "rise", "Q0")].label() == sides[slow_state]
    assert chosen[("SLEEP", "rise", "Q1")].label() == sides[3 - slow_state]
    assert chosen[("SLEEP", "rise", "Q1")].output == "Q1"
    assert len(search[("SLEEP", "rise", "Q0")]) == 5


def test_register_deck_loads_and_measures_each_output(tmp_path):
    cell = register()
    found = characterise.arcs(cell)
    runner = offline(cell, tmp_path)
    ki = [found[("KI", "rise", "Q0")][0], found[("KI", "rise", "Q1")][0]]
    quiet = [arc for arc in characterise.quiet_edges(cell, found) if arc.pin == "KI"]
    sequence, marks = runner.sequence(ki + quiet, 0.174, 0.039, 1.0)
    deck, expected = runner.transient_deck("table_KI", [(0.039, sequence, marks)])
    assert "cload_q0 q0_load 0 1f\nvmeter_q0 q0 q0_load 0\ncload_q1 q1_load 0 1f\nvmeter_q1 q1 q1_load 0\n" in deck
    assert "alter cload_q0 = 3.9e-14\nalter cload_q1 = 3.9e-14\n" in deck
    assert "targ v(q0) val=0.6 rise=1" in deck.split("delay_0_1")[0]
    assert "targ v(q1) val=0.6 rise=1" in deck.split("delay_0_1")[1]
    assert expected == [f"{figure}_0_{mark}" for mark in (0, 1) for figure in ("delay", "slew", "charge", "pin")] + [
        "load_0_0_q0", "load_0_1_q1", "pin_0_2"] or expected == [
        "delay_0_0", "slew_0_0", "charge_0_0", "pin_0_0", "load_0_0_q0",
        "delay_0_1", "slew_0_1", "charge_0_1", "pin_0_1", "load_0_1_q1", "pin_0_2"]
    assert "meas tran load_0_0_q0 integ i(vmeter_q0)" in deck and "load_0_0_q1" not in deck
    assert "delay_0_2" not in deck and "meas tran pin_0_2 integ i(vki)" in deck


def test_single_output_deck_keeps_its_names(tmp_path):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    sequence, marks = runner.sequence([arc({"B": 1, "C": 0})], 0.174, 0.039, 1.0)
    deck, _ = runner.transient_deck("table_A", [(0.039, sequence, marks)])
    assert "cload x_load 0 1f\nvmeter x x_load 0\n" in deck and "alter cload = 3.9e-14\n" in deck and "v(x)" in deck


def leakage_runs(runner, wrong=None):
    """Stand-in for ngspice on the leakage decks: each output settles where its nodeset puts it."""
    decks = []

    def run(deck, name, expected):
        decks.append(deck)
        figures = {"supply": 1e-10, "total": 1.2e-10}
        for line in deck.splitlines():
            if line.startswith(".nodeset v(q"):
                output, level = line[len(".nodeset v("):].split(")=")
                figures[f"level_{output}"] = float(level)
        if wrong:
            figures[wrong] = 0.6
        assert sorted(figures) == sorted(expected)
        return figures
    runner.run = run
    return decks


def test_register_leakage_sets_every_output_and_node(tmp_path):
    cell = register()
    runner = offline(cell, tmp_path)
    decks = leakage_runs(runner)
    results = runner.leakage()
    assert len(results) == len(decks) == 20
    held = [deck for deck, item in zip(decks, results) if item["state"] == 2 and item["inputs"]["KI"] == 0
            and not item["inputs"]["D0"] and not item["inputs"]["D1"]]
    assert len(held) == 1
    assert ".nodeset v(q0)=0\n.nodeset v(q1)=1.2\n.nodeset v(xdut.n0)=1.2\n.nodeset v(xdut.n1)=0\n" in held[0]
    assert "print supply total level_q0 level_q1" in held[0]
    assert all(item["outputs"] == cell.out(item["state"]) for item in results)


def test_register_leakage_checks_each_output(tmp_path):
    runner = offline(register(), tmp_path)
    leakage_runs(runner, wrong="level_q1")
    with pytest.raises(characterise.CharacteriseError, match="settled with Q1 at 0.600 V"):
        runner.leakage()


def test_register_record_from_stand_in_runs(tmp_path, monkeypatch):
    """characterise() of the register with stand-in tables and leakage, read back by the record reader."""
    from ncl import records
    cell = characterise.behaviour("ncl_dregs_1", REGISTER_CASES / "cells.toml")
    runner = offline(cell, tmp_path)
    monkeypatch.setattr(characterise, "check_netlist", lambda cell, netlist: None)
    found = characterise.arcs(cell)
    runner.slowest_sides = lambda found: ({key: arcs[0] for key, arcs in found.items()},
                                          {key: [(arcs[0], 0.2)] for key, arcs in found.items()})
    charges = {("KI", "rise", "Q0"): 0.004, ("KI", "rise", "Q1"): 0.006, ("KI", "fall", None): 0.003}

    def tables(chosen, quiet=()):
        measured = {}
        for arc in list(chosen.values()) + list(quiet):
            charge = charges.get(characterise.arc_key(arc), 0.005) * 1.2
            grid = [[characterise.Point(slew, load, 0.1 + slew + load, 0.05 + slew, 0.001, charge)
                     for load in runner.loads] for slew in runner.slews]
            measured[characterise.arc_key(arc)] = (arc, grid)
        return measured
    runner.tables = tables
    runner.step_check = lambda chosen, quiet, measured: []
    leakage_runs(runner)
    result = runner.characterise()

    assert [(arc["pin"], arc["input_edge"], arc["output"]) for arc in result["arcs"]] == sorted(found)
    assert result["capacitance_pf"]["KI"]["rise"] == pytest.approx(0.005)
    assert result["capacitance_pf"]["KI"]["fall"] == pytest.approx(0.003)
    assert result["capacitance_pf"]["KI"]["range"] == pytest.approx([0.003, 0.006])
    assert {item["output"] for item in result["side_search"]} == {"Q0", "Q1"}
    path = tmp_path / "records" / "ncl_dregs_1.typ_1p20V_25C.json"
    path.parent.mkdir()
    path.write_text(json.dumps(result))
    record = records.load(path.parent, "ncl_dregs_1", "typ_1p20V_25C", REGISTER_CASES / "cells.toml")
    assert record.outputs == ("Q0", "Q1") and len(record.leakage) == 20


# netlist ports and nodes

def test_extracted_netlist_passes_the_check():
    characterise.check_netlist(characterise.behaviour(CELL), built(f"build/extracted/{CELL}.spice"))


@pytest.mark.parametrize("ports, nodes, message", [
    ("Q0 Q1 D0 D1 KI SLEEP VDD VSS", "n0 n1", None),
    ("Q1 Q0 D0 D1 KI SLEEP VDD VSS", "n0 n1", "has ports Q1 Q0 D0 D1 KI SLEEP VDD VSS, the decks connect Q0 Q1"),
    ("Q0 Q1 D0 D1 KI VDD VSS", "n0 n1", "has ports Q0 Q1 D0 D1 KI VDD VSS"),
    ("Q0 Q1 D0 D1 KI SLEEP VDD VSS", "n0 nx", "has no node N1 to set the stored state on"),
    ("Q0 Q1 D0 D1 KI SLEEP VDD VSS", "na nb", "has no node N0, N1"),
])
def test_register_netlist_must_match_the_decks(tmp_path, ports, nodes, message):
    first, second = nodes.split()
    netlist = tmp_path / "register.spice"
    netlist.write_text(f".subckt fake_dregs_1 {ports}\n"
                       f"X0 {first} D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n"
                       f"X1 Q0 {first} VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       f"X2 {second} D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n"
                       f"X3 Q1 {second} VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    if message is None:
        characterise.check_netlist(register(), netlist)
    else:
        with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
            characterise.check_netlist(register(), netlist)


def test_unreadable_netlist_fails_the_check(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} X A B C VDD VSS\nXbroken A B\n")
    with pytest.raises(characterise.CharacteriseError, match=f"{CELL}: .*subckt {CELL} has no .ends"):
        characterise.check_netlist(characterise.behaviour(CELL), netlist)


# step and reuse rules

@pytest.mark.parametrize("stop,step,message", [(0.0, 100, "after zero"), (-1e-9, 100, "after zero"),
                                               (1e-9, 0, "above zero")])
def test_bad_transient_fails(stop, step, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.tran_line(stop, step)


def test_transient_prints_no_coarser_than_its_step():
    assert characterise.tran_line(5e-9, 100) == "tran 10p 5e-09 0 100p"
    assert characterise.tran_line(5e-9, 5) == "tran 5p 5e-09 0 5p"


@pytest.mark.parametrize("table,reference", [(1.0, 1.0 + 0.0102), (1.0 + 0.0102, 1.0)])
def test_step_check_just_past_the_limit_fails_in_either_order(table, reference):
    with pytest.raises(characterise.CharacteriseError, match="delay_ns"):
        characterise.agreement(arc({"B": 1, "C": 0}), "delay_ns", table, reference)


@pytest.mark.parametrize("table,reference", [(1.0, 1.0098), (1.0098, 1.0), (0.01, 0.0109), (0.0109, 0.01)])
def test_step_check_within_either_limit_passes(table, reference):
    found = characterise.agreement(arc({"B": 1, "C": 0}), "delay_ns", table, reference)
    assert found["table"] == table and found["reference"] == reference


@pytest.mark.parametrize("table,reference", [(0.01, 0.0111), (0.0111, 0.01)])
def test_step_check_past_the_absolute_limit_of_a_small_figure_fails(table, reference):
    with pytest.raises(characterise.CharacteriseError):
        characterise.agreement(arc({"B": 1, "C": 0}), "delay_ns", table, reference)


def recording(runner, delay=0.2, widen=()):
    """A simulate() that records the decks it is asked for and gives each point a delay from its place.

    A deck that holds a point of widen runs at twice the scale it is asked for, as after a failed measure.
    """
    asked = []

    def simulate(name, chosen_per_job, points, max_step_ps=None, first_scale=1.0):
        scale = first_scale * (2 if set(points) & set(widen) else 1)
        asked.append((name, list(points), max_step_ps, scale))
        return [[characterise.Point(slew, load, delay + slew + 10 * load, 0.1, 0.01, 0.002, scale) for _ in chosen]
                for (slew, load), chosen in zip(points, chosen_per_job)]
    runner.simulate = simulate
    return asked


def asked_points(asked):
    return sorted(point for _, points, _, _ in asked for point in points)


def test_a_refinement_runs_only_the_points_it_adds(tmp_path):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    asked = recording(runner)
    chosen = {("A", "rise", "X"): arc({"B": 1, "C": 0})}
    first = runner.tables(chosen)
    assert asked_points(asked) == [(0.0186, 0.001), (0.0186, 0.3), (0.174, 0.001), (0.174, 0.3)]
    asked.clear()
    runner.loads = (0.001, 0.1, 0.3)
    (_, grid), = runner.tables(chosen).values()
    assert asked_points(asked) == [(0.0186, 0.1), (0.174, 0.1)]
    assert [[(point.slew_ns, point.load_pf) for point in row] for row in grid] == [
        [(0.0186, 0.001), (0.0186, 0.1), (0.0186, 0.3)], [(0.174, 0.001), (0.174, 0.1), (0.174, 0.3)]]
    assert grid[0][0] is first[("A", "rise", "X")][1][0][0]


def test_points_of_a_pin_run_again_at_the_wider_scale_of_a_later_deck(tmp_path):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    asked = recording(runner)
    chosen = {("A", "rise", "X"): arc({"B": 1, "C": 0})}
    runner.tables(chosen)
    asked.clear()
    recording(runner, widen=[(0.0186, 0.1)])
    runner.loads = (0.001, 0.1, 0.3)
    asked = []
    inner = runner.simulate

    def simulate(name, chosen_per_job, points, max_step_ps=None, first_scale=1.0):
        rows = inner(name, chosen_per_job, points, max_step_ps, first_scale)
        asked.append((sorted(points), rows[0][0].scale))
        return rows
    runner.simulate = simulate
    (_, grid), = runner.tables(chosen).values()
    assert asked == [([(0.0186, 0.1), (0.174, 0.1)], 2.0),
                     ([(0.0186, 0.001), (0.0186, 0.3), (0.174, 0.001), (0.174, 0.3)], 2.0)]
    assert {point.scale for row in grid for point in row} == {2.0}


def test_a_point_missing_from_a_run_fails(tmp_path):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    runner.simulate = lambda name, chosen_per_job, points, max_step_ps=None, first_scale=1.0: [
        [characterise.Point(slew, load, 0.2, 0.1, 0.01, 0.002) for _ in chosen]
        for (slew, load), chosen in list(zip(points, chosen_per_job))[1:]]
    with pytest.raises(characterise.CharacteriseError, match="3 results for 4 points"):
        runner.tables({("A", "rise", "X"): arc({"B": 1, "C": 0})})


@pytest.mark.parametrize("scale", [0.5, 3.0, 2.0 ** (characterise.WINDOW_RETRIES + 1)])
def test_a_window_scale_off_the_retries_fails(tmp_path, scale):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="not a power of 2"):
        runner.simulate("scale", [[arc({"B": 1, "C": 0})]], [(0.174, 0.039)], first_scale=scale)


@pytest.mark.parametrize("points,decks", [(characterise.MIN_DECK_POINTS * 2 - 1, 1), (characterise.MIN_DECK_POINTS * 2, 2)])
def test_decks_hold_at_least_the_least_number_of_points(tmp_path, points, decks):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    runner.jobs = 8
    runner.slews, runner.loads = (0.1,), tuple(0.001 * (index + 1) for index in range(points))
    asked = recording(runner)
    runner.tables({("A", "rise", "X"): arc({"B": 1, "C": 0})})
    assert sorted(len(points) for _, points, _, _ in asked) == {1: [points], 2: [points // 2] * 2}[decks]


def checked_runner(tmp_path):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    runner.loads = (0.001, characterise.SEARCH_POINT[1], 0.3)
    asked = recording(runner)
    chosen = {("A", "rise", "X"): arc({"B": 1, "C": 0})}
    return runner, asked, chosen, runner.tables(chosen)


def test_step_check_runs_three_points_at_the_reference_step(tmp_path):
    runner, asked, chosen, measured = checked_runner(tmp_path)
    asked.clear()
    compared = runner.step_check(chosen, (), measured)
    assert [(points, step) for _, points, step, _ in asked] == [
        ([characterise.SEARCH_POINT, (0.0186, 0.3), (0.174, 0.001)], characterise.REFERENCE_STEP_PS)]
    assert {item["figure"] for item in compared} == {"delay_ns", "transition_ns", "energy_pj", "pin_charge_pc"}
    assert len(compared) == 3 * 4


@pytest.mark.parametrize("off", [characterise.SEARCH_POINT, (0.0186, 0.3), (0.174, 0.001)])
def test_step_check_fails_on_a_table_off_its_reference_at_any_of_its_points(tmp_path, off):
    runner, asked, chosen, measured = checked_runner(tmp_path)
    inner = runner.simulate

    def simulate(name, chosen_per_job, points, max_step_ps=None, first_scale=1.0):
        rows = inner(name, chosen_per_job, points, max_step_ps, first_scale)
        position = points.index(off)
        rows[position][0].delay_ns *= 1.02
        return rows
    runner.simulate = simulate
    with pytest.raises(characterise.CharacteriseError, match="delay_ns .* at a 100 ps step against"):
        runner.step_check(chosen, (), measured)


def test_step_check_with_an_arc_short_fails(tmp_path):
    runner, asked, chosen, measured = checked_runner(tmp_path)
    runner.simulate = lambda name, chosen_per_job, points, max_step_ps=None, first_scale=1.0: [[] for _ in points]
    with pytest.raises(characterise.CharacteriseError, match="0 step check figures for 1 arcs"):
        runner.step_check(chosen, (), measured)


def test_step_check_of_other_arcs_than_the_tables_fails(tmp_path):
    runner, asked, chosen, measured = checked_runner(tmp_path)
    other = {("B", "rise", "X"): characterise.Arc("B", "rise", "X", "rise", (("A", 1), ("C", 0)), 0)}
    with pytest.raises(characterise.CharacteriseError, match="differ in arcs"):
        runner.step_check({**chosen, **other}, (), measured)


@pytest.mark.parametrize("table,reference", [(math.nan, 0.2), (0.2, math.nan), (math.inf, 0.2)])
def test_step_check_refuses_a_figure_that_is_not_a_number(table, reference):
    with pytest.raises(characterise.CharacteriseError):
        characterise.agreement(arc({"B": 1, "C": 0}), "delay_ns", table, reference)


def test_step_check_needs_the_search_point_in_the_tables(tmp_path):
    runner = offline(characterise.behaviour(CELL), tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="not a point of the tables"):
        runner.step_check({}, (), {})


def test_step_check_fails_on_garbled_ngspice_output(tmp_path, monkeypatch):
    runner, asked, chosen, measured = checked_runner(tmp_path)
    del runner.simulate
    monkeypatch.setattr(characterise, "WINDOW_RETRIES", 0)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": "delay_0_0 = 2.1e-10\nslew_0_0 = garbled\n")
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        runner.step_check(chosen, (), measured)
