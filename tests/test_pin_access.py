"""The parser of ncl.blocks.pin_access on log text."""
import pytest

from ncl.blocks import pin_access

LOG = """[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 70 pins.
#scanned instances     = 14
#unique  instances     = 14
#stdCellGenAp          = 1413
#stdCellValidPlanarAp  = 120
#stdCellValidViaAp     = 593
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 56
[INFO DRT-0166] Complete pin access.
[INFO DRT-0267] cpu time = 00:01:53, elapsed time = 00:01:56, memory = 92.55 (MB), peak = 92.12 (MB)
"""


def test_a_log_gives_the_cpu_per_pattern():
    fields = pin_access.parse(LOG, "x")
    assert (fields["patterns"], fields["access_points"], fields["pins"], fields["cpu_s"]) == (14, 1413, 56, 113)
    # 113 s over 14 patterns, by hand: 8.07 s
    assert fields["cpu_s_per_pattern"] == pytest.approx(8.07, abs=0.01)


def test_hours_count():
    assert pin_access.parse(LOG.replace("00:01:53", "01:00:00"), "x")["cpu_s"] == 3600


@pytest.mark.parametrize("broken", [
    LOG.replace("[INFO DRT-0267] cpu time = 00:01:53", "[INFO DRT-0267] cpu time = garbled"),
    LOG.split("[INFO DRT-0166]")[0],
    LOG.replace("#unique  instances     = 14\n", ""),
    LOG + LOG,
    LOG.replace("= 14\n#stdCellGenAp", "= 0\n#stdCellGenAp"),
    "",
])
def test_a_missing_or_garbled_log_fails(broken):
    with pytest.raises(pin_access.PinAccessError):
        pin_access.parse(broken, "x")


def test_an_unpaired_cell_is_refused(capsys):
    assert pin_access.main(["ncl_nokit_1"]) == 2
    assert "no kit cell" in capsys.readouterr().err


def test_a_missing_block_is_refused(tmp_path, capsys):
    assert pin_access.main(["--odb", str(tmp_path / "none.odb")]) == 2


def test_flow_logs_with_and_without_pin_access(tmp_path):
    grt, route = tmp_path / "5_1_grt.log", tmp_path / "5_2_route.log"
    grt.write_text(LOG)
    route.write_text("detailed_route -no_pin_access\n[INFO DRT-0195] Start 0th optimization iteration.\n")
    lines = pin_access.flow_lines([grt, route])
    assert lines[0].endswith("pin access of 14 patterns, 1413 access points, 113 CPU s, 8.07 per pattern")
    assert lines[1].endswith("no pin access")


def test_a_missing_or_cut_flow_log_fails(tmp_path, capsys):
    cut = tmp_path / "5_1_grt.log"
    cut.write_text(LOG.split("#stdCellGenAp")[0])
    assert pin_access.main(["--flow-logs", str(cut)]) == 1
    assert pin_access.main(["--flow-logs", str(tmp_path / "none.log")]) == 1
