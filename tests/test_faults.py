import itertools
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT, apply_patch, built

# the first flattening of each row, as the placement sees it
DEVICES = """
import json, sys
from ncl import entries, networks
from ncl.layout import place
entry = entries.load_one(sys.argv[1])
built = networks.build(entry)
rows = {polarity: place.realise(entry, built.stages, polarity)[0] for polarity in "np"}
print(json.dumps(rows))
"""


def generate(cell):
    """The command that draws a patched cell, through the run's build cache where .ci/stages sets one."""
    cache = os.environ.get("NCL_BUILD_CACHE")
    return [sys.executable, "-m", "ncl.generate", "--out", "build"] + (["--cache", cache] if cache else []) + [cell]


def devices(folder, cell):
    done = subprocess.run([sys.executable, "-c", DEVICES, cell], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def set_conducts(row, values):
    """N reaches VSS through set devices whose gates are high."""
    joined = {"N"}
    grew = True
    while grew:
        grew = False
        for _, gate, top, bottom, role in row:
            if role == "set" and values.get(gate) and (top in joined) != (bottom in joined):
                joined |= {top, bottom}
                grew = True
    return "VSS" in joined


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    from conftest import copy_project
    return copy_project(tmp_path_factory.mktemp("clean"))


def schematic_devices(path):
    return [line.split()[:5] for line in path.read_text().splitlines() if line.startswith("XM")]


def layer(path, number):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, 0))).merged()


def rebuilt(project_copy, patch, cell):
    """The cell rebuilt with a patch applied, and the schematic devices that the patch took out."""
    apply_patch(project_copy, patch)
    made = subprocess.run(generate(cell), cwd=project_copy, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    before = schematic_devices(ROOT / f"spice/{cell}.spice")
    after = schematic_devices(project_copy / f"build/spice/{cell}.spice")
    return after, [device for device in before if device not in after]


def cut_channels(project_copy, cell):
    """The diffusion that a patch cut out of a cell whose other layers it left alone."""
    import klayout.db as db
    clean, patched = built(f"build/gds/{cell}.gds"), project_copy / f"build/gds/{cell}.gds"
    for number in (5, 6, 8, 10, 19):
        assert (layer(clean, number) ^ layer(patched, number)).is_empty(), number
    removed = layer(clean, 1) - layer(patched, 1)
    assert (layer(patched, 1) - layer(clean, 1)).is_empty()
    assert all(not (layer(clean, 5) & db.Region(piece)).is_empty() for piece in removed.each())
    return removed, layer(patched, 1)


def other_cell_unchanged(project_copy, patch, cell):
    apply_patch(project_copy, patch)
    made = subprocess.run(generate(cell), cwd=project_copy, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    assert (project_copy / f"build/gds/{cell}.gds").read_bytes() == built(f"build/gds/{cell}.gds").read_bytes()


def test_hold1_feedback_is_deleted_as_an_open(project_copy):
    after, gone = rebuilt(project_copy, "tests/faults/th23_no_hold1_feedback.patch", "ncl_th23_1")

    # one NMOS gated by X is gone, and its node keeps only the hold1 devices
    assert len(gone) == 1
    (_, drain, gate, source, bulk) = gone[0]
    assert gate == "X" and bulk == "VSS"
    (inner,) = {drain, source} - {"N"}
    touching = [device for device in after if inner in (device[1], device[3])]
    assert len(touching) == 3 and all(device[2] in "ABC" and "VSS" in (device[1], device[3]) for device in touching)

    # the same wiring, with one gate's channel cut out of the diffusion
    removed, _ = cut_channels(project_copy, "ncl_th23_1")
    assert removed.count() == 1
    assert removed.bbox().width() == 130 and removed.bbox().height() == 360


def test_hold1_fault_leaves_other_cells_alone(project_copy):
    other_cell_unchanged(project_copy, "tests/faults/th23_no_hold1_feedback.patch", "ncl_th22r_1")


def test_weight_swap_moves_the_weight_to_b(clean, project_copy):
    apply_patch(project_copy, "tests/faults/th34w2_weight_swap.patch")
    before, after = devices(clean, "ncl_th34w2_1"), devices(project_copy, "ncl_th34w2_1")
    assert len(after["n"]) == len(before["n"]) and len(after["p"]) == len(before["p"])
    for bits in itertools.product((0, 1), repeat=4):
        values = dict(zip("ABCD", bits))
        a, b, c, d = bits
        assert set_conducts(before["n"], values) == (2 * a + b + c + d >= 3)
        assert set_conducts(after["n"], values) == (a + 2 * b + c + d >= 3)


def test_weight_swap_leaves_unit_weights_alone(clean, project_copy):
    apply_patch(project_copy, "tests/faults/th34w2_weight_swap.patch")
    for cell in ("ncl_th22r_1", "ncl_th23_1"):
        assert devices(project_copy, cell) == devices(clean, cell)


def test_weight_swap_keeps_the_function_path(clean, project_copy):
    apply_patch(project_copy, "tests/faults/th34w2_weight_swap.patch")
    models = []
    for folder in (clean, project_copy):
        made = subprocess.run([sys.executable, "-m", "ncl.verilog", "--out", "build/verilog"], cwd=folder, capture_output=True, text=True)
        assert made.returncode == 0, made.stderr
        models.append((folder / "build/verilog/ncl_th34w2_1.v").read_text())
    assert models[0] == models[1]
    assert "A & B | A & C | A & D | B & C & D" in models[1]


def test_keeper_is_deleted_as_an_open(project_copy):
    after, gone = rebuilt(project_copy, "tests/faults/th23s_no_keeper.patch", "ncl_th23s_1")

    # both keeper PMOS are gone: in series from N to VDD, gated by SLEEP_B, through a node nothing else touches
    assert len(gone) == 2
    assert all(gate == "SLEEP_B" and bulk == "VDD" for _, _, gate, _, bulk in gone)
    first, second = ({drain, source} for _, drain, _, source, _ in gone)
    (inner,) = first & second
    assert first ^ second == {"N", "VDD"}
    assert not any(inner in (device[1], device[3]) for device in after)

    # N keeps only hold0 towards VDD
    pull_up = [device for device in after if device[4] == "VDD" and "N" in (device[1], device[3])]
    assert len(pull_up) == 2 and all(device[2] in "ABC" for device in pull_up)

    # the same wiring, with the two channels cut out of the PMOS row and an island between them
    import klayout.db as db
    removed, diffusion = cut_channels(project_copy, "ncl_th23s_1")
    assert removed.count() == 2
    cuts = [db.Region(cut) for cut in removed.each()]
    assert all(cut.bbox().width() == 130 and cut.bbox().height() == 420 for cut in cuts)
    island = diffusion.interacting(cuts[0].sized(1)).interacting(cuts[1].sized(1))
    assert island.count() == 1 and (island & layer(project_copy / "build/gds/ncl_th23s_1.gds", 6)).is_empty()


def test_keeper_fault_leaves_other_cells_alone(project_copy):
    other_cell_unchanged(project_copy, "tests/faults/th23s_no_keeper.patch", "ncl_th23_1")


def test_hold_gate_is_shorted_after_routing(project_copy):
    apply_patch(project_copy, "tests/faults/dregs_hold_gate_shorted_drawn.patch")
    made = subprocess.run(generate("ncl_dregs_1"), cwd=project_copy, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr

    # each output-gated PMOS keeps its place with both ends on VDD, and hold0 now meets VDD
    before = schematic_devices(ROOT / "spice/ncl_dregs_1.spice")
    after = schematic_devices(project_copy / "build/spice/ncl_dregs_1.spice")
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    shorted = [new for _, new in changed if new[2] in ("Q0", "Q1") and new[1] == new[3] == "VDD"]
    assert len(shorted) == 2
    (inner_0,), (inner_1,) = ({old[1]} - {"VDD"} for old, new in changed if new in shorted)
    assert not any(inner in (device[1], device[3]) for device in after for inner in (inner_0, inner_1))

    # the same devices and wiring, with one Metal1 bar added over each shorted gate
    clean, patched = built("build/gds/ncl_dregs_1.gds"), project_copy / "build/gds/ncl_dregs_1.gds"
    for number in (1, 5, 6, 10, 19):
        assert (layer(clean, number) ^ layer(patched, number)).is_empty(), number
    added = layer(patched, 8) - layer(clean, 8)
    assert (layer(clean, 8) - layer(patched, 8)).is_empty()
    import klayout.db as db
    assert not added.is_empty() and all(not (layer(clean, 5) & db.Region(piece)).is_empty() for piece in added.each())


def test_hold_gate_fault_leaves_other_cells_alone(project_copy):
    other_cell_unchanged(project_copy, "tests/faults/dregs_hold_gate_shorted_drawn.patch", "ncl_th22r_1")


def test_register_keeper_of_rail_1_is_deleted_as_an_open(project_copy):
    after, gone = rebuilt(project_copy, "tests/faults/dregs_no_keeper.patch", "ncl_dregs_1")

    # only the keeper PMOS at N1 is gone; its partner keeps a node that nothing else touches
    assert len(gone) == 1
    (_, drain, gate, source, bulk) = gone[0]
    assert gate == "SLEEP_B" and bulk == "VDD" and "N1" in (drain, source)
    (inner,) = {drain, source} - {"N1"}
    touching = [device for device in after if inner in (device[1], device[3])]
    assert len(touching) == 1 and touching[0][2] == "SLEEP_B" and "VDD" in (touching[0][1], touching[0][3])
    assert sum("N0" in (device[1], device[3]) and device[2] == "SLEEP_B" for device in after) == 1

    # the same wiring, with one channel cut out of the PMOS row
    removed, _ = cut_channels(project_copy, "ncl_dregs_1")
    assert removed.count() == 1
    assert removed.bbox().width() == 130 and removed.bbox().height() == 420


def test_register_keeper_fault_leaves_other_cells_alone(project_copy):
    other_cell_unchanged(project_copy, "tests/faults/dregs_no_keeper.patch", "ncl_th22r_1")
