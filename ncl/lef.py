"""LEF abstract of a drawn cell."""

import klayout.db as db

from . import template as kit_template

DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


class LefError(RuntimeError):
    pass


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"a shape at {box} is not Manhattan")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def widest(region):
    """Width of the widest part of a region, at most 1 dbu over: the region shrunk by half that width is empty."""
    merged = region.merged()
    if merged.is_empty():
        raise LefError("no shape to take a width from")
    low, high = 0, max(max(box.width(), box.height()) for box in (polygon.bbox() for polygon in merged.each()))
    # the largest shrink that leaves something, by bisection
    while low < high:
        middle = (low + high + 1) // 2
        if merged.sized(-middle).is_empty():
            high = middle - 1
        else:
            low = middle
    return 2 * low + 2


def obstruction_layer(name, region):
    """An OBS layer of routing metal with the design-rule width of its widest shape. OpenROAD then takes each
    rectangle on its own instead of merging all of a cell's obstructions into one net for every check, which made
    pin access about 2.5 times dearer (doc/budget.rst), and spaces to it as to metal of that width."""
    return [f"      LAYER {name} DESIGNRULEWIDTH {micron(widest(region))} ;"] + [rect_line(box) for box in rectangles(region)]


def micron(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rect_line(box):
    return f"        RECT {micron(box.left)} {micron(box.bottom)} {micron(box.right)} {micron(box.top)} ;"


def write(layout, entry, circuit):
    """The abstract: pins from the labelled Metal1 of each port and the metal joined to it, everything else as OBS."""
    template = kit_template.read()
    top = layout.top_cell()
    if top is None or top.name != entry.name:
        raise LefError(f"{entry.name}: the layout's top cell is {top.name if top else 'missing'}")
    layers = template.layers

    def region(key):
        return kit_template.drawn_region(layout, top, key)

    boundary = region("boundary").bbox()
    metal1 = region("metal1")
    metal2 = region("metal2")
    via1 = region("via1")
    labels = {}
    text_index = layout.find_layer(*layers["metal1_text"])
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    gate_area = {}
    for device in circuit.devices:
        gate_area[device.gate] = gate_area.get(device.gate, 0.0) + device.width * device.length

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {entry.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {entry.name} 0 0 ;",
        f"  SIZE {micron(boundary.width())} BY {micron(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site_name} ;",
    ]
    pins = {"Metal1": db.Region(), "Metal2": db.Region()}
    for port in entry.ports:
        points = labels.get(port)
        if not points:
            raise LefError(f"{entry.name}: port {port} has no label")
        pieces = db.Region()
        for polygon in metal1.each():
            if any(polygon.inside(point) for point in points):
                pieces.insert(polygon)
        if pieces.is_empty():
            raise LefError(f"{entry.name}: no Metal1 under the label of {port}")
        direction, use = DIRECTIONS.get(port, ("OUTPUT" if port in entry.outputs else "INPUT", "SIGNAL"))

        # a signal's Metal2 jumpers and the Metal1 beyond them belong to the pin, because as
        # an obstruction they keep the block's router at spacing from its own net
        upper = db.Region()
        while use == "SIGNAL":
            grown = metal2.interacting(via1.interacting(pieces))
            lower = pieces + metal1.interacting(via1.interacting(grown))
            if grown.count() == upper.count() and lower.merged().count() == pieces.merged().count():
                break
            upper, pieces = grown, lower.merged()
        shapes = {"Metal1": pieces, "Metal2": upper}
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        elif direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area.get(port, 0.0):.4f} LAYER Metal1 ;"]
        lines.append("    PORT")
        for layer, found in shapes.items():
            if found.is_empty():
                continue
            pins[layer] += found
            lines.append(f"      LAYER {layer} ;")
            lines += [rect_line(box) for box in rectangles(found)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name, obstruction in (("Metal1", metal1 - pins["Metal1"]), ("Metal2", metal2 - pins["Metal2"])):
        if not obstruction.is_empty():
            lines += obstruction_layer(name, obstruction)

    # the cell's own vias, so that the block's router keeps its vias clear of them on a pin's jumper
    if not via1.is_empty():
        lines.append("      LAYER Via1 ;")
        lines += [rect_line(box) for box in rectangles(via1)]
    lines += ["  END", f"END {entry.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
