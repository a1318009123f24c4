import shutil
from pathlib import Path

import pytest

from conftest import ROOT, built
from ncl import liberty, spice, standin

CELLS = ("ncl_th22r_1", "ncl_th23s_1", "ncl_th34w2_1", "sg13g2_or2_1")
PROBES = [["r0n0", "r0n8", "s51"], ["r1n0", "r1n8", "s49"]]

RUSAGE = """\
rises_r0n0 = 4.300000e+01
Total elapsed time (seconds) = 8.229
Total iterations = 23344
Transient iterations = 23136
Transient timepoints = 8339
Accepted timepoints = 6157
Rejected timepoints = 2182
Total analysis time (seconds) = 8.02649
Transient analysis time = 7.97444
Transient iterations for the last time point = 0
ngspice-45 done
"""

LIBERTY = """\
library (test) {
  cell (ncl_th23_1) {
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "%s";
        cell_rise (T) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("%s", "0.30, 0.40");
        }
      }
      timing () {
        related_pin : "%s";
        cell_rise (T) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("%s", "0.50, 0.60");
        }
      }
    }
  }
}
"""


def extracted():
    for cell in CELLS:
        built(f"build/extracted/{cell}.spice")
    return ROOT / "build/extracted"


def library(first="A", second="B", row="0.15, 0.25", first_row="0.10, 0.20"):
    return liberty.read_library(LIBERTY % (first, first_row, second, row), "test.lib")


def test_completion_trees():
    assert standin.completion_tree(9) == {"TH44": 2, "TH33": 1}
    assert standin.completion_tree(7) == {"TH44": 1, "TH33": 1, "TH22r": 1}
    assert standin.completion_tree(5) == {"TH44": 1, "TH22r": 1}
    assert standin.completion_tree(1) == {}
    with pytest.raises(standin.StandinError, match="over 0 signals"):
        standin.completion_tree(0)


def test_adder_bill():
    bill = standin.adder_bill(extracted())
    counts = {part.label: part.count for part in bill}
    assert counts["register rail, ncl_th22r_1"] == 42
    assert counts["TH12, sg13g2_or2_1"] == 21
    assert counts["carry TH23 with sleep, as ncl_th23s_1"] == counts["sum TH34w2 with sleep"] == 8
    assert counts["completion TH44"] == 4 and counts["completion TH33"] == 2
    assert counts["completion TH22r, ncl_th22r_1"] == 2 and counts["inverting TH22r to Ko, as ncl_th22r_1"] == 3
    assert standin.bill_devices(bill) == 1264


def test_deck_device_count():
    folder = extracted()
    target = standin.bill_devices(standin.adder_bill(folder))
    built_standin = standin.build(folder, target, 4.0)
    text = standin.deck(built_standin, folder, spice.corner("typ_1p20V_25C"), 200.0, "capped")
    per_cell = {cell: standin.devices(standin.netlist_of(folder, cell), cell) for cell in CELLS}
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert sum(per_cell[cell] for cell in instances) == built_standin.devices
    assert target - min(per_cell.values()) < built_standin.devices <= target
    assert len(built_standin.rings) == standin.RINGS
    assert "tran 5p 200n 0 5p" in text.splitlines()


def test_ring_closes_through_one_inverter():
    folder = extracted()
    built_standin = standin.build(folder, 2000, 4.0)
    ring = [instance for instance in built_standin.instances if instance.name.startswith("r0n")]
    assert [instance.data for instance in ring[:-1]] == [ring[-1].output] + [instance.output for instance in ring[:-2]]
    assert ring[-1].data == "vdd" and ring[-1].sleep == ring[-2].output
    assert ring[0].reset == "kick0"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="no extracted netlist"):
        standin.adder_bill(tmp_path)
    folder = extracted()
    for cell in CELLS[:-1]:
        shutil.copy(standin.netlist_of(folder, cell), tmp_path)
    with pytest.raises(standin.StandinError, match="no extracted netlist .*sg13g2_or2_1"):
        standin.build(tmp_path, 1264, 4.0)


@pytest.mark.parametrize("text,message", [
    (".subckt ncl_th22r_1 X A B RESET_B VDD VSS\nX0 X A VDD VDD sg13_lv_pmos\n", "no .ends"),
    (".subckt ncl_th22r_1 X A B RESET_B VDD VSS\nC0 X VSS 1f\n.ends\n", "no devices"),
    (".subckt other X VDD VSS\nX0 X VDD VDD sg13_lv_pmos\n.ends\n", "no subckt ncl_th22r_1"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "ncl_th22r_1.spice"
    path.write_text(text)
    with pytest.raises(standin.StandinError, match=message):
        standin.devices(path, "ncl_th22r_1")


def test_statistics():
    assert standin.statistics(RUSAGE) == {"accepted": 6157, "rejected": 2182, "iterations": 23136,
                                          "transient_s": 7.97444}


@pytest.mark.parametrize("change,message", [
    (("Accepted timepoints = 6157\n", ""), "no Accepted timepoints"),
    (("Transient analysis time = 7.97444", "Transient analysis time = lots"), "not a number"),
    (("Transient analysis time = 7.97444", "Transient analysis time = nan"), "Transient analysis time = nan"),
    (("Rejected timepoints = 2182\n", "Rejected timepoints = 2182\nRejected timepoints = 2182\n"), "twice"),
    ((RUSAGE, ""), "printed no"),
])
def test_missing_or_garbled_statistic_fails(change, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.statistics(RUSAGE.replace(*change))


def test_rise_counts():
    probes = standin.Standin(probes=[["r0n0"]])
    assert standin.rise_counts(RUSAGE, probes) == {"r0n0": 43}
    with pytest.raises(standin.StandinError, match="missing"):
        standin.rise_counts(RUSAGE.replace("rises_r0n0", "rises_r0n1"), probes)
    with pytest.raises(standin.StandinError, match="missing"):
        standin.rise_counts(RUSAGE.replace("4.300000e+01", "garbled"), probes)
    with pytest.raises(standin.StandinError, match="not a count"):
        standin.rise_counts(RUSAGE.replace("4.300000e+01", "4.350000e+01"), probes)


def counts(first, second):
    return {"r0n0": first, "r0n8": first, "s51": first, "r1n0": second, "r1n8": second, "s49": second}


@pytest.mark.parametrize("values,failed", [
    ((25, 100), False),
    ((24, 100), True),
    ((25, 101), True),
    ((101, 25), True),
    ((100, 24), True),
])
def test_rise_limits(values, failed):
    assert bool(standin.switching_failures(counts(*values), PROBES, 50)) is failed


@pytest.mark.parametrize("spread,failed", [((40, 41), False), ((41, 40), False), ((40, 42), True), ((42, 40), True)])
def test_ring_moves_together(spread, failed):
    measured = counts(40, 40)
    measured["r0n0"], measured["s51"] = spread
    assert bool(standin.switching_failures(measured, PROBES, 50)) is failed


def test_missing_count_fails():
    measured = counts(40, 40)
    del measured["r1n8"]
    assert standin.switching_failures(measured, PROBES, 50) == ["r1n8: no count of rises"]


@pytest.mark.parametrize("first_row,row", [("0.10, 0.20", "0.95, 0.95"), ("0.95, 0.95", "0.10, 0.20")])
def test_worst_input_is_taken_in_either_order(first_row, row):
    assert standin.cell_delay(library(row=row, first_row=first_row), "ncl_th23_1", "rise", 0.01, 0.001) == 0.95


def test_table_is_interpolated():
    assert standin.cell_delay(library(), "ncl_th23_1", "rise", 0.055, 0.0105) == pytest.approx(0.375)


@pytest.mark.parametrize("row,point,message", [
    ("0.15, garbled", (0.05, 0.01), "does not have 2 numbers"),
    ("0.15", (0.05, 0.01), "does not have 2 numbers"),
    ("0.15, 0.25", (0.2, 0.01), "slew 0.2 is outside"),
    ("0.15, 0.25", (0.05, 0.021), "load 0.021 is outside"),
])
def test_garbled_or_outside_table_fails(row, point, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.cell_delay(library(row=row), "ncl_th23_1", "rise", *point)


def test_missing_cell_or_table_fails():
    with pytest.raises(standin.StandinError, match="no cell ncl_th34w2_1"):
        standin.cell_delay(library(), "ncl_th34w2_1", "rise")
    with pytest.raises(standin.StandinError, match="no cell_fall table"):
        standin.cell_delay(library(), "ncl_th23_1", "fall")
    with pytest.raises(standin.StandinError, match="no cell_rise table"):
        standin.cell_delay(library("RESET_B", "SLEEP"), "ncl_th23_1", "rise")
    with pytest.raises(standin.StandinError, match="no Liberty file"):
        standin.corner_pair_ns("typ_1p20V_25C", "nolib")


def test_pair_time_from_the_committed_tables():
    typical = standin.corner_pair_ns("typ_1p20V_25C", ROOT / "lib")
    slow = standin.corner_pair_ns("slow_1p08V_125C", ROOT / "lib")
    assert 1.0 < typical < slow < 20.0


def test_step_control():
    assert standin.tran_lines("capped", 200) == ["tran 5p 200n 0 5p"]
    assert standin.tran_lines("unset", 200) == ["tran 5p 200n"]
    assert standin.tran_lines("free", 200) == ["set nostepsizelimit", "tran 5p 200n"]
    with pytest.raises(standin.StandinError, match="unknown step"):
        standin.tran_lines("loose", 200)


def test_unknown_port_fails():
    instance = standin.Instance("s0", "ncl_dregs_1", "s0", "r0n0")
    with pytest.raises(standin.StandinError, match="no rule for port Q0"):
        standin.instance_line(instance, ["Q0", "Q1", "D0", "D1", "KI", "SLEEP", "VDD", "VSS"])


def test_failed_ngspice_run_fails(tmp_path):
    for cell in CELLS:
        ports = spice.subckt_ports(standin.netlist_of(extracted(), cell), cell, ())
        (tmp_path / f"{cell}.spice").write_text(
            f".subckt {cell} {' '.join(ports)}\nX0 X A VDD VDD nokit_pmos w=1u l=0.13u\n.ends {cell}\n")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        standin.measure("typ_1p20V_25C", "capped", tmp_path, tmp_path / "out", ROOT / "lib", pairs=1)
