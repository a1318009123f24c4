from types import SimpleNamespace

import pytest

from ncl import entries, networks
from ncl.layout import cell, place, route

from conftest import ROOT

ENTRY = SimpleNamespace(name="ncl_test_1")


def strip(devices, keep=("N", "VDD", "VSS")):
    return place.Strip(ENTRY, devices, place.free_nodes(devices, set(keep)))


def nand():
    n_devices = [("n", "A", "N", "nn1", "set"), ("n", "B", "nn1", "VSS", "set")]
    p_devices = [("p", "A", "N", "VDD", "reset"), ("p", "B", "N", "VDD", "reset")]
    return strip(n_devices), strip(p_devices)


def covered(strip_, segments):
    devices = [segment[position] for segment in segments for position in range(1, len(segment), 2)]
    assert sorted(devices) == list(range(len(strip_.devices)))
    for segment in segments:
        for position in range(1, len(segment), 2):
            assert {segment[position - 1], segment[position + 1]} == set(strip_.devices[segment[position]][2:4])


# walking both rows

def test_dual_pair_shares_every_column():
    n_strip, p_strip = nand()
    last, lone, n_segments, p_segments, columns = place.walk(n_strip, p_strip)[0]
    assert lone == 0 and len(columns) == 2
    assert all(n is not None and p is not None for _, n, p in columns)
    assert [n_strip.gates[n] for _, n, _ in columns] == [p_strip.gates[p] for _, _, p in columns]
    covered(n_strip, n_segments)
    covered(p_strip, p_segments)
    # A and B meet on the free node nn1 in the NMOS row and on the contacted output in the PMOS row
    assert last == place.FIRST_GATE + place.CONTACTED


def test_signals_that_never_agree_get_a_column_each():
    n_strip = strip([("n", "A", "N", "VSS", "set")])
    p_strip = strip([("p", "B", "N", "VDD", "reset")])
    _, lone, _, _, columns = place.walk(n_strip, p_strip)[0]
    assert lone == 2 and len(columns) == 2


def test_search_is_stopped_by_its_count():
    n_strip, p_strip = nand()
    assert place.walk(n_strip, p_strip, limit=2) == []
    assert place.walk(n_strip, p_strip, limit=6)


def test_nothing_to_walk_is_refused():
    with pytest.raises(place.PlaceError, match="no devices"):
        place.walk(strip([]), strip([]))


def test_fewer_odd_nodes_first():
    chain = [("n", "A", "N", "nn1", "set"), ("n", "B", "nn1", "VSS", "set")]
    loop = chain + [("n", "C", "N", "VSS", "set")]
    assert place.odd_nodes(chain) == 2 and place.odd_nodes(loop) == 0


def test_paired_placements_of_a_landed_cell_hold_every_device_once():
    entry = entries.load_one("ncl_th22r_1", ROOT / "cells.toml")
    placements = place.paired(entry, cell.site_nm(), limit_pairs=5)
    assert placements
    for last, n_option, p_option, columns in placements:
        n_strip = place.Strip(entry, n_option[1], n_option[3])
        p_strip = place.Strip(entry, p_option[1], p_option[3])
        covered(n_strip, n_option[2])
        covered(p_strip, p_option[2])
        assert sorted(n for _, n, _ in columns if n is not None) == list(range(len(n_option[1])))
        assert sorted(p for _, _, p in columns if p is not None) == list(range(len(p_option[1])))
        assert [x for x, _, _ in columns] == sorted({x for x, _, _ in columns})
        assert last == columns[-1][0]


# when the paired placements are tried

class FakeBuilder:
    def __init__(self, given_up):
        self.given_up = iter(given_up)

    def __call__(self, entry, placement, extra, metal2_wiring):
        built = SimpleNamespace(width=4800 + 480 * extra, router=None)

        def build(rounds):
            built.router = SimpleNamespace(rounds_run=10, gave_up=next(self.given_up))
            raise route.RouteError("no route")

        built.build = build
        return built


@pytest.mark.parametrize("given_up,short", [(8, True), (7, False)])
def test_a_cell_is_short_of_tracks_only_when_every_narrowest_try_is_given_up(monkeypatch, given_up, short):
    monkeypatch.setattr(cell, "Builder", FakeBuilder([True] * given_up + [False] * 100))
    tally = cell.Tally()
    assert tally.run(ENTRY, [None] * 8, range(3), 8, 700, False) is None
    assert tally.short_of_tracks is short
    assert tally.tries == (8 if short else 24)


def test_no_placement_is_not_short_of_tracks(monkeypatch):
    monkeypatch.setattr(cell, "Builder", FakeBuilder([]))
    tally = cell.Tally()
    assert tally.run(ENTRY, [], range(3), 8, 700, False) is None
    assert not tally.short_of_tracks and tally.tries == 0


def test_paired_tries_never_turn_to_another_layer(monkeypatch):
    monkeypatch.setattr(cell, "Builder", FakeBuilder([True] * 100))
    tally = cell.Tally()
    tally.run(ENTRY, [None] * 8, range(3), 8, 700, True)
    assert not tally.short_of_tracks and tally.tries == 24


# Metal2 as a wiring layer

def router(metal2_wiring):
    problem = route.Problem(width=2400, rows=(6, 38), shapes=[], terminals={}, pins=["A"], metal2_wiring=metal2_wiring)
    return route.Router(problem)


def costs_of(router_, net):
    """Sideways Metal2 step and Via1 cost that a search of this net pays on free ground."""
    _, _, _, vias, steps = router_.costs(router_.hard(net), router_.soft(net), 1.0, net)
    plane = router_.grid.shape[0] * router_.grid.shape[1]
    node = 2 * plane + router_.grid.shape[1] + 5
    sideways = [cost for delta, cost in steps[node] if abs(delta) == router_.grid.shape[1]]
    via1 = [costs[0] for lower, upper, _, costs in vias if (lower, upper) == (1, 2)]
    return sideways[0], via1[0]


def test_metal2_is_a_jumper_unless_a_cell_is_short_of_tracks():
    assert costs_of(router(False), "N") == costs_of(router(False), "A") == (12.0, 12.0)
    assert costs_of(router(True), "N") == (2.0, 6.0)
    # Metal1 stays the cheapest way in either case
    assert route.LAYERS["metal1"].step < route.METAL2_WIRING.step


def test_pin_nets_keep_metal2_to_jumpers():
    assert costs_of(router(True), "A") == (12.0, 12.0)


# flattenings searched for Euler trails

def flattenings(name, polarity, limit):
    entry = entries.load_one(name, ROOT / "cells.toml")
    return place.realise(entry, networks.build(entry).stages, polarity, limit=limit)


def test_widest_landed_network_is_searched_whole():
    assert len(flattenings("ncl_th34w2_1", "p", place.TRAIL_FLATTENINGS)) == 864 < place.TRAIL_FLATTENINGS


def test_flattenings_stop_at_their_count():
    assert len(flattenings("ncl_th24_1", "p", place.TRAIL_FLATTENINGS)) == place.TRAIL_FLATTENINGS
    assert len(flattenings("ncl_th34w2_1", "p", 863)) == 863
