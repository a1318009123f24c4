import pytest

from conftest import built
from ncl import characterise, spice

CELL = "ncl_th23_1"


def arc(side):
    return characterise.Arc("A", "rise", "rise", tuple(sorted(side.items())), 0)


def test_slowest_side_is_chosen_in_either_order():
    fast, slow = arc({"B": 0, "C": 1}), arc({"B": 1, "C": 0})
    assert characterise.slowest([(fast, 0.27), (slow, 0.31)]) is slow
    assert characterise.slowest([(slow, 0.31), (fast, 0.27)]) is slow


def test_no_side_state_fails():
    with pytest.raises(characterise.CharacteriseError, match="no side state"):
        characterise.slowest([])


def test_arcs_of_a_threshold_gate():
    found = characterise.arcs(characterise.behaviour(CELL))
    assert sorted(arc.label() for arc in found[("A", "rise")]) == ["A=0 B=0 C=1", "A=0 B=1 C=0"]
    (fall,) = found[("A", "fall")]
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
    chosen = {("A", "rise"): arc({"B": 1, "C": 0})}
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
    measured = characterise.Arc("A", "fall", "fall", (("B", 0), ("C", 0)), 1)
    quick.edge(measured, 0.1, 1.0)
    slow.edge(measured, 0.1, 1.0, setup_ns=9.0)
    # A rises first and switches X, so it waits the 2 ns floor in one and 9 ns in the other
    assert slow.marks[0][1] - quick.marks[0][1] == pytest.approx(7.0e-9)
