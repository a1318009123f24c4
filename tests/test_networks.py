from collections import Counter
from pathlib import Path

import pytest

from ncl import entries, networks
from ncl.layout import place

CASES = Path(__file__).resolve().parent / "cases" / "function"


def register():
    return entries.load_one("ncl_dregs_1", CASES / "dreg.toml")


def flattened(entry, polarity):
    return place.realise(entry, networks.build(entry).stages, polarity)[0]


def test_register_devices_by_role():
    entry = register()
    roles = Counter(device[4] for polarity in ("n", "p") for device in flattened(entry, polarity))
    assert roles == {"set": 4, "feedback": 2, "gating": 2, "sleep_inverter": 3, "inverter": 4,
                     "sleep_pull_down": 2, "hold0": 4, "hold_gate": 2, "keeper": 4, "header": 2}


def test_both_rails_share_one_foot_and_one_sleep_inverter():
    entry = register()
    nmos = flattened(entry, "n")
    on_foot = [device for device in nmos if device[3] == networks.FOOT]
    assert sorted(device[4] for device in on_foot) == ["feedback", "feedback", "set", "set"]
    gating = [device for device in nmos if device[4] == "gating"]
    assert gating[0][2] == networks.FOOT and gating[-1][3] == "VSS"
    assert sum(device[4] == "sleep_inverter" for device in nmos) == 1
    assert {device[2] for device in nmos if device[4] == "feedback"} == {"N0", "N1"}
    assert {device[1] for device in nmos if device[4] == "feedback"} == {"Q0", "Q1"}


def test_output_gated_pmos_sits_between_hold0_and_vdd():
    pmos = flattened(register(), "p")
    for node, output in (("N0", "Q0"), ("N1", "Q1")):
        (gate,) = [device for device in pmos if device[4] == "hold_gate" and device[1] == output]
        assert gate[3] == "VDD"
        hold0 = [device for device in pmos if device[4] == "hold0" and device[2] == node]
        assert len(hold0) == 2 and {device[3] for device in hold0} == {gate[2]}


@pytest.mark.parametrize("field, value", [("variant", "smtncl"), ("inverted", True)])
def test_register_networks_refuse_other_structures(field, value):
    entry = register()
    changed = entries.Entry(**{**entry.__dict__, field: value})
    with pytest.raises(networks.NetworkError, match="register bit"):
        networks.register_networks(changed)


def test_a_grouped_cell_gets_the_larger_round_budget():
    from ncl.layout import cell
    assert cell.budget_of(register()) == cell.GROUPED_ROUND_BUDGET
    assert cell.budget_of(entries.load_one("ncl_th23_1", Path(__file__).resolve().parents[1] / "cells.toml")) == cell.ROUND_BUDGET


@pytest.mark.parametrize("drive,budget_name,last_extra", [(1, "ROUND_BUDGET", 6), (2, "GROUPED_ROUND_BUDGET", 10), (3, "GROUPED_ROUND_BUDGET", 14)])
def test_a_stronger_drive_tries_wider_cells_with_the_larger_budget(drive, budget_name, last_extra):
    from ncl.layout import cell
    gate = entries.Entry(**{**entries.load_one("ncl_th23_1", Path(__file__).resolve().parents[1] / "cells.toml").__dict__,
                            "name": f"ncl_th23_{drive}", "drive": drive})
    assert cell.budget_of(gate) == getattr(cell, budget_name)
    assert list(cell.spare_sites(gate, 6)) == list(range(last_extra + 1))


def test_register_is_placed_rail_by_rail():
    assert networks.build(register()).groups == [["N0", "Q0"], ["SLEEP_B", networks.FOOT], ["N1", "Q1"]]


def test_grouped_placement_keeps_each_rail_in_its_own_columns():
    entry = register()
    last, n_option, p_option, columns = place.candidates(entry, 480)[0]
    xs = [x for x, _, _ in columns]
    assert xs == sorted(xs) and len(set(xs)) == len(xs) and last == xs[-1]
    placed = {("n", n) for _, n, _ in columns if n is not None} | {("p", p) for _, _, p in columns if p is not None}
    assert placed == {("n", index) for index in range(len(n_option[1]))} | {("p", index) for index in range(len(p_option[1]))}

    def span(gates):
        found = [x for x, n, p in columns
                 if (n is not None and n_option[1][n][1] in gates) or (p is not None and p_option[1][p][1] in gates)]
        return min(found), max(found)

    assert span({"D0", "Q0", "N0"})[1] < span({"D1", "Q1", "N1"})[0]
    # each group numbers its own internal nodes, so no two groups share one by accident
    internal = {node for device in n_option[1] + p_option[1] for node in device[2:4] if node[:2] in ("nn", "pn")}
    assert {int(name[2:]) // place.NODES_PER_GROUP for name in internal} == {0, 1, 2}


# the inverting TH22 with reset: its output is the stored node, and X inside gates the feedback

def inverting():
    return entries.load_one("ncl_th22ri_1", Path(__file__).resolve().parents[1] / "cells.toml")


@pytest.mark.release
def test_inverted_output_is_the_stored_node():
    devices = [device for polarity in ("n", "p") for device in flattened(inverting(), polarity)]
    assert not any("N" in device[1:4] for device in devices)
    inverter = [device for device in devices if device[4] == "feedback_inverter"]
    assert sorted((polarity, gate, top, bottom) for polarity, gate, top, bottom, _ in inverter) == [
        ("n", "Y", "X", "VSS"), ("p", "Y", "X", "VDD")]
    assert sorted(device[1] for device in devices if device[4] == "feedback") == ["X", "X"]
    assert Counter(device[4] for device in devices) == {"set": 2, "reset": 2, "hold0": 2, "hold1": 2, "feedback": 2,
                                                        "reset_b": 2, "feedback_inverter": 2}
    pulled = {(device[0], device[4]) for device in devices if "Y" in device[2:4]}
    assert {("n", "set"), ("p", "reset"), ("p", "reset_b")} <= pulled
    assert not {role for _, role in pulled} & {"feedback_inverter", "inverter"}


@pytest.mark.release
@pytest.mark.parametrize("changes,message", [
    (dict(drive=2), "drive 2 has no generator yet"),
    (dict(variant="smtncl", reset="none"), "inverted outputs of variant 'smtncl' have no generator yet"),
])
def test_inverted_outputs_the_generator_cannot_draw(changes, message):
    entry = entries.Entry(**{**inverting().__dict__, **changes})
    with pytest.raises(networks.NetworkError, match=message):
        networks.build(entry)


# an SMTNCL1 threshold gate: SMTNCL with the two devices of the register's rails

def smtncl1(m=2, n=3):
    return entries.check_entry(dict(name=f"ncl_th{m}{n}s1_1", kind="thmn", m=m, n=n, weights=[1] * n, variant="smtncl1",
                                    reset="none", inverted=False, drive=1), 0)


def test_smtncl1_devices_by_role():
    devices = [device for polarity in ("n", "p") for device in flattened(smtncl1(), polarity)]
    assert Counter(device[4] for device in devices) == {"set": 5, "hold0": 5, "feedback": 1, "hold_gate": 1, "gating": 2,
                                                        "keeper": 2, "sleep_inverter": 3, "inverter": 2, "header": 1,
                                                        "sleep_pull_down": 1}


def test_smtncl1_feedback_sits_beside_set_above_the_gating_stack():
    nmos = flattened(smtncl1(), "n")
    (feedback,) = [device for device in nmos if device[4] == "feedback"]
    assert feedback[1:3] == ("X", "N")
    foot = feedback[3]
    assert [device[4] for device in nmos if device[2] == foot] == ["gating"]
    assert any(device[4] == "set" and device[3] == foot for device in nmos)


def test_smtncl1_hold_gate_sits_between_hold0_and_vdd():
    pmos = flattened(smtncl1(), "p")
    (gate,) = [device for device in pmos if device[4] == "hold_gate"]
    assert gate[1] == "X" and gate[3] == "VDD"
    assert {device[4] for device in pmos if gate[2] in device[2:4] and device is not gate} == {"hold0"}


def test_smtncl1_refuses_reset():
    entry = entries.Entry(**{**smtncl1().__dict__, "reset": "null"})
    with pytest.raises(networks.NetworkError, match="an SMTNCL1 gate has no reset input"):
        networks.build(entry)
