import subprocess
from collections import Counter

import pytest

from conftest import ROOT, built, locked_rows, outside
from ncl import entries, function, hysteresis, networks, spice
from ncl.layout import place

DECK = ROOT / "benches/mutex_race.sp"
ROWS = locked_rows("mutex_race", "signoff/ncl_sg13g2.limits.toml")
FIGURES = ("grants_r1_first", "grants_r2_first", "grants_tie", "loser_peak_pct_r1_first", "loser_peak_pct_r2_first",
           "grant_delay_ps_r1_first", "grant_delay_ps_r2_first")
VDD = 1.2


def mutex():
    return entries.load_one("ncl_mutex_1", ROOT / "cells.toml")


# the race bench on stand-ins whose grants are fixed waveforms; the later request of each race
# crosses 50 % at 1.011 ns, so a grant that crosses at 1.211 ns comes 200 ps after it

def stand_in(folder, g1, g2):
    path = folder / "stand_in.spice"
    path.write_text(
        "* stand-in for ncl_mutex_1, written by tests/test_mutex.py\n"
        ".subckt ncl_mutex_1 G1 G2 R1 R2 VDD VSS\n"
        f"vg1 g1 vss pwl({g1})\n"
        f"vg2 g2 vss pwl({g2})\n"
        ".ends\n"
    )
    return path


GRANT = "0 0 1.201n 0 1.221n 1.2"
LOW = "0 0"


def bump(level):
    return f"0 0 2n 0 2.1n {level:g} 2.2n 0"


def race(tmp_path, g1, g2):
    """What the deck prints with the stand-in, run as signoff would run it at typical."""
    header = spice.header(spice.corner("typ_1p20V_25C")).splitlines()
    body = DECK.read_text().splitlines()
    text = "\n".join([body[0], *header, f'.include "{stand_in(tmp_path, g1, g2)}"', *body[1:]]) + "\n"
    output = spice.run(text, tmp_path / "run", "race")
    return {name: value for name, value in printed_figures_loose(output).items() if name in FIGURES}


def printed_figures_loose(text):
    found = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


@pytest.mark.release
def test_deck_prints_every_figure_of_the_rows(tmp_path):
    figures = race(tmp_path, GRANT, LOW)
    assert set(figures) == set(FIGURES) == set(ROWS)
    assert [name for name in ROWS if outside(ROWS[name], figures[name])] == []


@pytest.mark.release
def test_grant_delay_is_a_hand_figure(tmp_path):
    figures = race(tmp_path, GRANT, LOW)
    assert figures["grant_delay_ps_r1_first"] == pytest.approx(200.0, abs=1.0)
    assert figures["grant_delay_ps_r2_first"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.release
@pytest.mark.parametrize("g1,g2", [(GRANT, bump(0.3)), (bump(0.3), GRANT)], ids=["g1_wins", "g2_wins"])
def test_loser_peak_is_that_of_the_grant_low_at_the_end(tmp_path, g1, g2):
    figures = race(tmp_path, g1, g2)
    assert figures["loser_peak_pct_r1_first"] == pytest.approx(25.0, abs=0.1)
    assert figures["loser_peak_pct_r2_first"] == pytest.approx(25.0, abs=0.1)
    assert figures["grants_r1_first"] == figures["grants_r2_first"] == 1


@pytest.mark.release
@pytest.mark.parametrize("level,failing", [(0.125, True), (0.115, False)])
def test_loser_peak_just_past_and_inside_its_row(tmp_path, level, failing):
    figures = race(tmp_path, GRANT, bump(level))
    assert outside(ROWS["loser_peak_pct_r1_first"], figures["loser_peak_pct_r1_first"]) == failing


@pytest.mark.release
def test_two_grants_are_counted(tmp_path):
    figures = race(tmp_path, GRANT, GRANT)
    assert figures["grants_r1_first"] == figures["grants_r2_first"] == figures["grants_tie"] == 2
    assert outside(ROWS["grants_r1_first"], 2)


@pytest.mark.release
def test_no_grant_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        race(tmp_path, LOW, LOW)


# the networks

@pytest.mark.release
def test_latch_and_filter():
    entry = mutex()
    devices = [device for polarity in ("n", "p") for device in place.realise(entry, networks.build(entry).stages, polarity)[0]]
    assert Counter((device[0], device[4]) for device in devices) == {("n", "latch"): 4, ("p", "latch"): 4, ("n", "filter"): 2,
                                                                     ("p", "filter"): 2}
    filters = {(device[0], device[1]): device[2:4] for device in devices if device[4] == "filter"}
    assert filters == {("n", "N1"): ("G1", "VSS"), ("n", "N2"): ("G2", "VSS"), ("p", "N1"): ("G1", "N2"), ("p", "N2"): ("G2", "N1")}


@pytest.mark.release
def test_mutex_entry_takes_no_threshold_options():
    raw = dict(name="ncl_mutex_1", kind="mutex", m=1, n=2, weights=[1, 1], variant="static", reset="none", inverted=False, drive=1)
    assert entries.check_entry(raw, 0).outputs == ("G1", "G2")
    for key, value in (("m", 2), ("n", 3), ("variant", "smtncl"), ("reset", "null"), ("inverted", True)):
        with pytest.raises(entries.EntryError, match=f"field '{key}': a mutex cell takes"):
            entries.check_entry({**raw, key: value, "weights": [1, 1, 1] if key == "n" else [1, 1]}, 0)


# the function path

@pytest.mark.release
def test_grant_waits_and_passes():
    entry = mutex()
    walk = [(0, 0, 0), (1, 0, 1), (1, 1, 1), (0, 1, 2), (1, 1, 2), (1, 0, 1), (0, 0, 0)]
    state = 0
    for r1, r2, after in walk:
        state = function.next_state(entry, {"R1": r1, "R2": r2}, state)
        assert state == after
        assert function.outputs(entry, state) == {"G1": state & 1, "G2": state >> 1}


@pytest.mark.release
def test_tie_is_x_in_the_statetable():
    rows = function.statetable(mutex())
    assert (("H", "H"), ("L", "L"), ("X", "X")) in rows
    assert all(after != ("H", "H") for _, _, after in rows)


VERILOG_BENCH = """
`timescale 1ns/10ps
module bench;
  reg R1 = 0, R2 = 0;
  wire G1, G2;
  ncl_mutex_1 dut (.G1(G1), .G2(G2), .R1(R1), .R2(R2));
  initial begin
    #1 R1 = 1; #1 $display("%b%b", G1, G2);
    R2 = 1; #1 $display("%b%b", G1, G2);
    R1 = 0; #1 $display("%b%b", G1, G2);
    R2 = 0; #1 $display("%b%b", G1, G2);
    R1 = 1; R2 = 1; #1 $display("%b%b", G1, G2);
    R1 = 0; #1 $display("%b%b", G1, G2);
    R2 = 0; #1 $display("%b%b", G1, G2);
    $finish;
  end
endmodule
"""


@pytest.mark.release
def test_verilog_model_passes_the_grant_and_gives_x_on_a_tie(tmp_path):
    (tmp_path / "bench.v").write_text(VERILOG_BENCH)
    done = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(ROOT / "verilog/ncl_mutex_1.v")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    ran = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True)
    assert ran.stdout.split()[:7] == ["10", "10", "01", "00", "xx", "01", "00"]


# the switch-level check on the extracted cell, and on copies that break it

@pytest.mark.release
def test_orders_hold_every_handover():
    steps = [order for order in hysteresis.read_cases(ROOT / "tests/cases/hysteresis/ncl_mutex_1.txt", mutex())]
    assert len(steps) == 9
    hysteresis.check_mutex_coverage(mutex(), steps, "ncl_mutex_1.txt")
    with pytest.raises(hysteresis.HysteresisError, match="has R1 wait for the other grant"):
        hysteresis.check_mutex_coverage(mutex(), [order for order in steps if order.number < 4], "ncl_mutex_1.txt")


def own_node_filter(tmp_path):
    """A copy of the extracted cell whose G1 filter PMOS takes its source from N1, its own gate, in place of N2."""
    text = built("build/extracted/ncl_mutex_1.spice").read_text()
    (line,) = [line for line in text.splitlines() if line.startswith("X") and "pmos" in line and line.split()[2] == "n1"
               and "G1" in (line.split()[1], line.split()[3])]
    tokens = line.split()
    side = 3 if tokens[1] == "G1" else 1
    assert tokens[side] == "n2"
    tokens[side] = "n1"
    path = tmp_path / "changed" / "ncl_mutex_1.spice"
    path.parent.mkdir()
    path.write_text(text.replace(line, " ".join(tokens)))
    return path


@pytest.mark.release
@pytest.mark.parametrize("broken", [False, True])
def test_grants_never_overlap_on_the_extracted_cell(tmp_path, broken):
    netlist = own_node_filter(tmp_path) if broken else built("build/extracted/ncl_mutex_1.spice")
    result = hysteresis.check("ncl_mutex_1", ROOT / "cells.toml", netlist.parent, ROOT / "tests/cases/hysteresis", tmp_path / "out")
    assert result.orders == 9
    assert bool(result.misses) == broken
