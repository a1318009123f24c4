from types import SimpleNamespace

import pytest

from ncl.layout import cell, route
from ncl.layout.geometry import Rect, Shape

FAKE = SimpleNamespace(entry=SimpleNamespace(name="ncl_test_1"))


def span(polarity, height):
    return cell.Builder.span(FAKE, polarity, height)


def test_widest_devices_fit_their_rows():
    assert span("n", cell.NMOS_TOP - cell.NMOS_LOWEST) == (cell.NMOS_LOWEST, cell.NMOS_TOP)
    assert span("p", cell.PMOS_HIGHEST - cell.PMOS_BOTTOM) == (cell.PMOS_BOTTOM, cell.PMOS_HIGHEST)


@pytest.mark.parametrize("polarity,height", [("n", cell.NMOS_TOP - cell.NMOS_LOWEST + 5), ("p", cell.PMOS_HIGHEST - cell.PMOS_BOTTOM + 5)])
def test_a_device_past_its_row_is_refused(polarity, height):
    with pytest.raises(cell.LayoutError, match="does not fit its row"):
        span(polarity, height)


def metal(net, *box):
    return Shape("metal1", net, Rect(*box))


def test_notch_between_shapes_of_one_net_is_filled():
    added, failed = route.gap_fills([metal("a", 0, 0, 160, 400), metal("a", 260, 0, 420, 400)], "metal1", 180)
    assert failed == []
    assert [shape.rect for shape in added] == [Rect(160, 0, 260, 400)]


def test_fill_next_to_another_net_is_refused():
    shapes = [metal("a", 0, 0, 160, 400), metal("a", 260, 0, 420, 400), metal("b", 200, 500, 360, 900)]
    added, failed = route.gap_fills(shapes, "metal1", 180)
    assert added == [] and len(failed) == 1


def test_fill_that_would_leave_a_neck_is_refused():
    added, failed = route.gap_fills([metal("a", 0, 0, 160, 300), metal("a", 260, 250, 420, 600)], "metal1", 180)
    assert added == [] and len(failed) == 1


def test_gap_at_the_rule_is_left_alone():
    added, failed = route.gap_fills([metal("a", 0, 0, 160, 400), metal("a", 340, 0, 500, 400)], "metal1", 180)
    assert added == [] and failed == []


def test_small_piece_grows_to_the_minimum_area():
    added, failed = route.grow_small([metal("a", 1000, 1000, 1160, 1260)], 4320, (6, 38))
    assert failed == []
    grown = added[0].rect
    assert grown.width() * grown.height() >= route.LAYERS["metal1"].min_area


def test_small_piece_with_no_room_is_reported():
    boxed = [metal("a", 1000, 1000, 1160, 1260)]
    boxed += [metal("b", 1000, 1440, 1160, 1800), metal("b", 1000, 460, 1160, 820), metal("b", 440, 1000, 840, 1260), metal("b", 1340, 1000, 1740, 1260)]
    _, failed = route.grow_small(boxed, 4320, (6, 38))
    assert failed == [(Rect(1000, 1000, 1160, 1260), "metal1")]


# router round budget

def th22r():
    from ncl import entries
    from conftest import ROOT
    return entries.load_one("ncl_th22r_1", ROOT / "cells.toml")


def test_cell_routes_within_its_budget():
    drawn = cell.generate(th22r())
    assert drawn.route_tries >= 1 and drawn.rounds_spent >= drawn.route_rounds >= 1
    again = cell.generate(th22r(), round_budget=drawn.rounds_spent)
    assert again.rounds_spent == drawn.rounds_spent and again.width == drawn.width


def test_budget_one_round_short_stops_with_the_counts():
    needed = cell.generate(th22r()).rounds_spent
    with pytest.raises(cell.LayoutError, match=rf"ncl_th22r_1: no placement routed after \d+ tries and {needed - 1} router rounds \(budget {needed - 1}\), widths [\d.]+ to [\d.]+ um"):
        cell.generate(th22r(), round_budget=needed - 1)


# giving up a try

@pytest.mark.parametrize("rounds,points", route.ABANDON)
def test_try_just_past_a_limit_is_given_up(rounds, points):
    assert route.hopeless(rounds, points + 1)


@pytest.mark.parametrize("rounds,points", route.ABANDON)
def test_try_at_a_limit_goes_on(rounds, points):
    assert not route.hopeless(rounds, points)
    assert not route.hopeless(rounds - 1, points + 1)


def test_try_without_a_count_is_refused():
    with pytest.raises(TypeError):
        route.hopeless(route.ABANDON[0][0], None)


def test_notch_made_by_three_shapes_is_filled():
    shapes = [metal("a", 0, 0, 160, 400), metal("a", 0, 400, 145, 500), metal("a", 0, 500, 160, 900)]
    added, failed = route.notch_fills(shapes, "metal1", 180)
    assert failed == []
    assert [shape.rect for shape in added] == [Rect(145, 400, 160, 500)]


def test_notch_next_to_another_net_is_reported():
    shapes = [metal("a", 0, 0, 160, 400), metal("a", 0, 400, 145, 500), metal("a", 0, 500, 160, 900), metal("b", 300, 300, 460, 600)]
    added, failed = route.notch_fills(shapes, "metal1", 180)
    assert added == [] and failed == [(Rect(145, 400, 160, 500), Rect(145, 400, 160, 500))]


def test_clean_net_needs_no_notch_fill():
    added, failed = route.notch_fills([metal("a", 0, 0, 160, 400), metal("a", 0, 400, 400, 560)], "metal1", 180)
    assert added == [] and failed == []


def test_poly_fill_keeps_clear_of_diffusion():
    poly = [Shape("gatpoly", "a", Rect(0, 0, 130, 400)), Shape("gatpoly", "a", Rect(0, 500, 130, 900))]
    added, failed = route.gap_fills(poly + [Shape("activ", None, Rect(199, 380, 600, 520))], "gatpoly", 180)
    assert added == [] and len(failed) == 1
    added, failed = route.gap_fills(poly + [Shape("activ", None, Rect(200, 380, 600, 520))], "gatpoly", 180)
    assert [shape.rect for shape in added] == [Rect(0, 400, 130, 500)] and failed == []


def test_fill_on_a_narrow_overlap_spans_both_shapes():
    poly = [Shape("gatpoly", "B", Rect(275, 275, 405, 660)), Shape("gatpoly", "B", Rect(190, 785, 320, 1170))]
    added, failed = route.gap_fills(poly, "gatpoly", 180)
    assert failed == [] and [shape.rect for shape in added] == [Rect(190, 660, 405, 785)]
    assert route.width_spots(poly + added, "gatpoly", 130) == []


def test_neck_left_by_a_fill_is_a_spot():
    poly = [Shape("gatpoly", "B", Rect(275, 275, 405, 660)), Shape("gatpoly", "B", Rect(230, 660, 360, 785))]
    assert {layer for _, layer in route.width_spots(poly, "gatpoly", 130)} == {"gatpoly"}
    added, spots = route.finish(poly + [Shape("gatpoly", "B", Rect(190, 785, 320, 1170))], 3000, (0, 40))
    assert spots and all(layer == "gatpoly" for _, layer in spots)
