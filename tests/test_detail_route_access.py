"""flow/detail_route_access.tcl on the routed sampler_core: -no_pin_access stays only while every signal pin has
an access point from global route."""
import subprocess

from conftest import ROOT, built

SCRIPT = """
read_db {odb}
source {hook}
proc ncl_detailed_route_with_access {{ args }} {{ puts "ROUTED $args" }}
puts "MISSING [ncl_pins_without_access]"
detailed_route -verbose 1 -no_pin_access
{change}
puts "MISSING [ncl_pins_without_access]"
detailed_route -verbose 1 -no_pin_access
"""

# a kit cell put in the block after global route, on a net of its own
ADDED = """
set block [ord::get_db_block]
set added [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_inv_1] added_after_route]
[$added findITerm A] connect [odb::dbNet_create $block added_net]
"""


def run(tmp_path, change):
    script = tmp_path / "hook.tcl"
    script.write_text(SCRIPT.format(odb=built("build/blocks/sampler_core/5_1_grt.odb"),
                                    hook=ROOT / "flow/detail_route_access.tcl", change=change))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line for line in done.stdout.splitlines() if line.startswith(("MISSING", "ROUTED"))]


def test_access_points_kept_while_every_pin_has_one(tmp_path):
    assert run(tmp_path, "") == ["MISSING 0", "ROUTED -verbose 1 -no_pin_access"] * 2


def test_an_added_instance_brings_pin_access_back(tmp_path):
    assert run(tmp_path, ADDED) == ["MISSING 0", "ROUTED -verbose 1 -no_pin_access", "MISSING 1", "ROUTED -verbose 1"]
