import klayout.db as db
import pytest

from ncl import lef
from ncl import template as kit_template
from ncl.entries import Entry
from ncl.networks import Circuit

ENTRY = Entry(name="ncl_th11_1", kind="thmn", m=1, n=1, weights=(1,), variant="static",
              reset="none", inverted=False, drive=1)


def drawn(extra=()):
    """A one-input cell: X labelled on a Metal1 pad that a Metal2 jumper joins to a second pad."""
    layers = kit_template.read().layers
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ENTRY.name)

    def box(key, *corners):
        top.shapes(layout.layer(*layers[key])).insert(db.Box(*corners))

    def label(text, x, y):
        top.shapes(layout.layer(*layers["metal1_text"])).insert(db.Text(text, db.Trans(x, y)))

    box("boundary", 0, 0, 2400, 3780)
    box("metal1", 0, -220, 2400, 220)
    box("metal1", 0, 3560, 2400, 4000)
    label("VSS", 100, 0)
    label("VDD", 100, 3780)
    box("metal1", 200, 1000, 500, 1300)
    label("X", 350, 1150)
    box("metal1", 1500, 1000, 1800, 1300)
    box("metal1", 900, 2000, 1200, 2300)
    label("A", 1050, 2150)
    for key, corners in (("via1", (300, 1100, 400, 1200)), ("via1", (1600, 1100, 1700, 1200)),
                         ("metal2", (250, 1050, 1750, 1250))) + tuple(extra):
        box(key, *corners)
    return layout


def sections(text):
    pin = text.split("  PIN X", 1)[1].split("  END X", 1)[0]
    obstruction = text.split("  OBS", 1)[1].split("  END\n", 1)[0]
    return pin, obstruction


def test_jumper_and_the_pad_beyond_it_join_the_pin():
    pin, obstruction = sections(lef.write(drawn(), ENTRY, Circuit(ENTRY.name, ENTRY.ports)))
    assert "RECT 0.2 1 0.5 1.3 ;" in pin and "RECT 1.5 1 1.8 1.3 ;" in pin
    assert "LAYER Metal2 ;\n        RECT 0.25 1.05 1.75 1.25 ;" in pin
    assert "Metal2" not in obstruction and "RECT 1.5 1 1.8 1.3" not in obstruction


def test_metal2_without_a_via_to_the_pin_stays_an_obstruction():
    layout = drawn(extra=(("metal2", (900, 2500, 1900, 2700)),))
    pin, obstruction = sections(lef.write(layout, ENTRY, Circuit(ENTRY.name, ENTRY.ports)))
    assert "RECT 0.9 2.5 1.9 2.7 ;" in obstruction and "RECT 0.9 2.5" not in pin


def test_metal2_over_an_input_with_no_via_stays_an_obstruction():
    layout = drawn(extra=(("metal2", (900, 2050, 1200, 2250)),))
    text = lef.write(layout, ENTRY, Circuit(ENTRY.name, ENTRY.ports))
    input_pin = text.split("  PIN A", 1)[1].split("  END A", 1)[0]
    assert "Metal2" not in input_pin
    assert "RECT 0.9 2.05 1.2 2.25 ;" in sections(text)[1]


def test_unlabelled_port_fails():
    layout = drawn()
    layout.clear_layer(layout.layer(*kit_template.read().layers["metal1_text"]))
    with pytest.raises(lef.LefError, match="has no label"):
        lef.write(layout, ENTRY, Circuit(ENTRY.name, ENTRY.ports))


def test_the_cell_vias_are_obstructions():
    _, obstruction = sections(lef.write(drawn(), ENTRY, Circuit(ENTRY.name, ENTRY.ports)))
    vias = obstruction.split("LAYER Via1 ;", 1)[1]
    assert "RECT 0.3 1.1 0.4 1.2 ;" in vias and "RECT 1.6 1.1 1.7 1.2 ;" in vias


def test_obstructions_carry_the_width_of_their_widest_shape():
    # obstructions: an unconnected 0.3 um pad on Metal1 and a 0.2 um wire on Metal2
    layout = drawn(extra=(("metal1", (2000, 1500, 2300, 1800)), ("metal2", (900, 2500, 1900, 2700))))
    _, obstruction = sections(lef.write(layout, ENTRY, Circuit(ENTRY.name, ENTRY.ports)))
    assert "LAYER Metal1 DESIGNRULEWIDTH 0.3 ;" in obstruction
    assert "LAYER Metal2 DESIGNRULEWIDTH 0.2 ;" in obstruction


@pytest.mark.parametrize("boxes, width", [
    ([(0, 0, 290, 1000)], 290),                       # even width: exact
    ([(0, 0, 285, 1000)], 286),                       # odd width: 1 dbu over
    ([(0, 0, 200, 1000), (1000, 0, 1300, 1000)], 300),  # the wider of two, narrow one first
    ([(1000, 0, 1300, 1000), (0, 0, 200, 1000)], 300),  # and wide one first
    ([(0, 0, 160, 2000), (0, 0, 2000, 160)], 160),    # an L of 0.16 um arms is 0.16 wide
    ([(0, 0, 150, 1000), (150, 0, 300, 1000)], 300),  # abutting pieces merge
])
def test_widest(boxes, width):
    region = db.Region()
    for corners in boxes:
        region.insert(db.Box(*corners))
    assert lef.widest(region) == width


def test_widest_of_nothing_fails():
    with pytest.raises(lef.LefError, match="no shape"):
        lef.widest(db.Region())
