"""A cell's layout: diffusion rows from a placement, wiring from the router, and the template."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import template as kit_template
from .. import networks
from ..networks import Circuit
from . import place, route
from .geometry import PITCH, Rect, Shape

NM = 1000

# kit rules (nm), by the deck's rule names
GATE_HALF = 65            # Gat.a, 0.13 um gates
ENDCAP = 180              # Gat.c
CONTACT_HALF = 80         # Cnt.a
CONTACT_TO_GATE = 110     # Cnt.f
ACTIV_ENCLOSURE = 70      # Cnt.c
CONTACT_PITCH = 340       # Cnt.a + Cnt.b
METAL_ENDCAP = 50         # M1.c1
POLY_TO_ACTIV = 70        # Gat.d
ACTIV_SPACE = 210         # Act.b

# rows (nm): both rows meet the channel, so narrow devices leave Metal1 tracks
# free along the rails; contact centres fall on the 85 nm grid
NMOS_TOP = 1255
PMOS_BOTTOM = 2145
NMOS_FIRST_CONTACT = 1105
PMOS_FIRST_CONTACT = 2295
# pSD.j and pSD.i: gates keep 0.30 um from the tap's and the PMOS region's pSD
NMOS_LOWEST = 480
PMOS_HIGHEST = 3300
WIRE_ROWS = (6, 38)
FULL_COLUMN_NETS = ("VSS", "VDD")


class LayoutError(RuntimeError):
    pass


@dataclass
class CellLayout:
    name: str
    width: int
    circuit: Circuit
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    route_rounds: int = 0
    route_tries: int = 0
    rounds_spent: int = 0
    metal2_wiring: bool = False

    def by_layer(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def area_um2(self):
        return self.width * kit_template.read().row_height / NM


def nm(value_um):
    return int(round(value_um * NM))


def site_nm():
    return nm(kit_template.read().site_width)


def spread(columns, room):
    """Share room spare grid units evenly among the gaps between columns and the two row ends."""
    gaps = len(columns) + 1
    if room <= 0:
        return columns
    extra = [room // gaps + (1 if index < room % gaps else 0) for index in range(gaps)]
    order = sorted(range(gaps), key=lambda gap: abs(gap - (gaps - 1) / 2))
    extra = [extra[order.index(index)] for index in range(gaps)]
    shifted, offset = [], 0
    for index, (x, n_index, p_index) in enumerate(columns):
        offset += extra[index]
        shifted.append((x + offset, n_index, p_index))
    return shifted


class Builder:
    def __init__(self, entry, placement, extra_sites=0, metal2_wiring=False):
        self.entry = entry
        self.metal2_wiring = metal2_wiring
        last, self.n_option, self.p_option, columns = placement
        self.template = kit_template.read()
        needed = last * PITCH + place.EDGE_NM
        sites = math.ceil(needed / site_nm()) + extra_sites
        self.width = sites * site_nm()
        room = (self.width - place.EDGE_NM) // PITCH - last
        self.columns = spread(columns, room)
        self.gate_x = {}
        for x, n_index, p_index in self.columns:
            if n_index is not None:
                self.gate_x[("n", n_index)] = x * PITCH
            if p_index is not None:
                self.gate_x[("p", p_index)] = x * PITCH
        self.shapes = []
        self.terminals = {}
        self.circuit, self.names = place.to_circuit(entry, self.n_option[1], self.p_option[1])
        self.widths = {}
        for polarity, option in (("n", self.n_option), ("p", self.p_option)):
            for index, device in enumerate(option[1]):
                self.widths[(polarity, index)] = nm(place.device_width(entry, device))

    def add(self, layer, net, rect):
        self.shapes.append(Shape(layer, net, rect))

    def terminal(self, net, layer, rect):
        self.terminals.setdefault(net, []).append((layer, rect))

    def span(self, polarity, height):
        low, high = (NMOS_TOP - height, NMOS_TOP) if polarity == "n" else (PMOS_BOTTOM, PMOS_BOTTOM + height)
        if low < NMOS_LOWEST or high > PMOS_HIGHEST:
            raise LayoutError(f"{self.entry.name}: a {height} nm {polarity}-device does not fit its row")
        return low, high

    def contact_rows(self, polarity, height, net):
        low, high = self.span(polarity, height)
        margin = ACTIV_ENCLOSURE + CONTACT_HALF
        if polarity == "n":
            rows = list(range(NMOS_FIRST_CONTACT, low + margin - 1, -CONTACT_PITCH))
        else:
            rows = list(range(PMOS_FIRST_CONTACT, high - margin + 1, CONTACT_PITCH))
        if not rows:
            raise LayoutError(f"{self.entry.name}: a {height} nm device has no room for a contact")
        if net in FULL_COLUMN_NETS or net in self.entry.outputs:
            return rows
        return rows[:1]

    def contact_column(self, polarity, net, x, height):
        rows = self.contact_rows(polarity, height, net)
        for y in rows:
            self.add("cont", net, Rect.around(x, y, CONTACT_HALF))
        low, high = min(rows), max(rows)
        pad = Rect(x - CONTACT_HALF, low - CONTACT_HALF - METAL_ENDCAP, x + CONTACT_HALF, high + CONTACT_HALF + METAL_ENDCAP)
        if net == "VSS":
            pad = pad.union_box(Rect(x - CONTACT_HALF, 0, x + CONTACT_HALF, pad.top))
            self.add("metal1", net, pad)
        elif net == "VDD":
            pad = pad.union_box(Rect(x - CONTACT_HALF, pad.bottom, x + CONTACT_HALF, nm(self.template.row_height)))
            self.add("metal1", net, pad)
        else:
            self.add("metal1", net, pad)
            self.terminal(net, "metal1", pad)

    def rows(self):
        for polarity, option in (("n", self.n_option), ("p", self.p_option)):
            devices, segments, free = option[1], option[2], option[3]
            for segment in segments:
                self.segment(polarity, devices, segment, free)

    def segment(self, polarity, devices, segment, free):
        gates = [segment[position] for position in range(1, len(segment), 2)]
        nodes = [segment[position] for position in range(0, len(segment), 2)]
        xs = [self.gate_x[(polarity, gate)] for gate in gates]
        heights = [self.widths[(polarity, gate)] for gate in gates]
        reach = GATE_HALF + CONTACT_TO_GATE + CONTACT_HALF

        for x, height in zip(xs, heights):
            low, high = self.span(polarity, height)
            self.add("activ", None, Rect(x - GATE_HALF, low, x + GATE_HALF, high))

        # row ends
        for end, (x, height, node) in enumerate(((xs[0], heights[0], nodes[0]), (xs[-1], heights[-1], nodes[-1]))):
            contact_x = x - reach if end == 0 else x + reach
            outer = contact_x - CONTACT_HALF - ACTIV_ENCLOSURE if end == 0 else contact_x + CONTACT_HALF + ACTIV_ENCLOSURE
            low, high = self.span(polarity, height)
            edge = x - GATE_HALF if end == 0 else x + GATE_HALF
            self.add("activ", None, Rect(min(outer, edge), low, max(outer, edge), high))
            self.contact_column(polarity, node, contact_x, height)

        # between gates
        for index in range(len(gates) - 1):
            left_x, right_x = xs[index], xs[index + 1]
            left_h, right_h = heights[index], heights[index + 1]
            node = nodes[index + 1]
            common = min(left_h, right_h)
            low, high = self.span(polarity, common)
            self.add("activ", None, Rect(left_x + GATE_HALF, low, right_x - GATE_HALF, high))
            if left_h != right_h:
                taller = max(left_h, right_h)
                low, high = self.span(polarity, taller)
                if left_h < right_h:
                    self.add("activ", None, Rect(left_x + GATE_HALF + POLY_TO_ACTIV, low, right_x - GATE_HALF, high))
                else:
                    self.add("activ", None, Rect(left_x + GATE_HALF, low, right_x - GATE_HALF - POLY_TO_ACTIV, high))
            if node in free:
                continue
            contact_x = max((left_x + right_x) // 2 // PITCH * PITCH, left_x + reach)
            if right_x - contact_x < reach:
                raise LayoutError(f"{self.entry.name}: no room for a contact between {left_x} and {right_x}")
            self.contact_column(polarity, node, contact_x, common)

    def gates(self):
        """Poly over each row's gates with its end caps; the router joins a column's two halves."""
        for x_units, n_index, p_index in self.columns:
            x = x_units * PITCH
            if n_index is not None:
                net = self.n_option[1][n_index][1]
                height = self.widths[("n", n_index)]
                rect = Rect(x - GATE_HALF, NMOS_TOP - height - ENDCAP, x + GATE_HALF, NMOS_TOP + ENDCAP)
                self.add("gatpoly", net, rect)
                self.terminal(net, "gatpoly", rect)
            if p_index is not None:
                net = self.p_option[1][p_index][1]
                height = self.widths[("p", p_index)]
                rect = Rect(x - GATE_HALF, PMOS_BOTTOM - ENDCAP, x + GATE_HALF, PMOS_BOTTOM + height + ENDCAP)
                self.add("gatpoly", net, rect)
                self.terminal(net, "gatpoly", rect)

    def frame(self):
        t = self.template
        width = self.width
        self.add("metal1", "VSS", Rect(0, nm(t.vss_rail[0]), width, nm(t.vss_rail[1])))
        self.add("metal1", "VDD", Rect(0, nm(t.vdd_rail[0]), width, nm(t.vdd_rail[1])))
        self.add("activ", None, Rect(0, nm(t.ptap_activ_y[0]), width, nm(t.ptap_activ_y[1])))
        self.add("activ", None, Rect(0, nm(t.ntap_activ_y[0]), width, nm(t.ntap_activ_y[1])))
        contact = nm(t.tap_contact)
        x = nm(t.tap_contact_first)
        while x + contact <= width - nm(t.tap_contact_first):
            for rail in (t.vss_rail, t.vdd_rail):
                centre = nm((rail[0] + rail[1]) / 2)
                self.add("cont", "VSS" if rail is t.vss_rail else "VDD", Rect(x, centre - contact // 2, x + contact, centre + contact // 2))
            x += nm(t.tap_contact_pitch)
        overhang = nm(t.nwell_overhang)
        self.add("nwell", None, Rect(-overhang, nm(t.nwell_y[0]), width + overhang, nm(t.nwell_y[1])))
        overhang = nm(t.psd_overhang)
        self.add("psd", None, Rect(-overhang, nm(t.psd_pmos_y[0]), width + overhang, nm(t.psd_pmos_y[1])))
        self.add("psd", None, Rect(-overhang, nm(t.psd_tap_y[0]), width + overhang, nm(t.psd_tap_y[1])))
        self.add("boundary", None, Rect(0, 0, width, nm(t.row_height)))

    def build(self, rounds=route.Problem.rounds):
        self.frame()
        self.rows()
        self.gates()
        pins = list(self.entry.pins) + list(self.entry.outputs)
        problem = route.Problem(
            width=self.width,
            rows=WIRE_ROWS,
            shapes=list(self.shapes),
            terminals=self.terminals,
            pins=pins,
            rounds=rounds,
            metal2_wiring=self.metal2_wiring,
        )
        self.router = route.Router(problem)
        result = self.router.route()
        shapes = self.shapes + result.shapes
        return CellLayout(self.entry.name, self.width, self.circuit, shapes, list(self.entry.ports), result.rounds,
                          metal2_wiring=self.metal2_wiring)


# a 4-input cell needs about 260 router rounds over 13 tries; the budget stops a
# network that cannot route after a few minutes instead of trying every width
ROUND_BUDGET = 700
# a cell placed group by group starts with spare sites: the register bit routed only
# with six, after 1657 rounds spent on narrower widths
GROUPED_ROUND_BUDGET = 2000
GROUPED_SPARE_SITES = 6


# each drive step above 1 widens the output stage, and the widths tried reach this many
# sites further: ncl_th23_2 routed only at seven spare sites, after 1000 rounds spent on
# narrower widths
DRIVE_SPARE_SITES = 4


def budget_of(entry):
    return GROUPED_ROUND_BUDGET if networks.build(entry).groups or entry.drive > 1 else ROUND_BUDGET


def spare_sites(entry, max_extra_sites):
    if networks.build(entry).groups:
        return range(GROUPED_SPARE_SITES, GROUPED_SPARE_SITES + max_extra_sites + 1)
    return range(max_extra_sites + DRIVE_SPARE_SITES * (entry.drive - 1) + 1)


def generate(entry, max_placements=8, max_extra_sites=6, round_budget=None):
    if round_budget is None:
        round_budget = budget_of(entry)
    tally = Tally()
    drawn = tally.run(entry, place.candidates(entry, site_nm()), spare_sites(entry, max_extra_sites),
                      max_placements, round_budget, False)
    if drawn is None and tally.short_of_tracks and not networks.build(entry).groups:
        # every placement at the narrowest width was given up as hopeless, and widening adds
        # no tracks, so the dual networks are walked together and Metal2 wires as well
        drawn = tally.run(entry, place.paired(entry, site_nm()), spare_sites(entry, max_extra_sites),
                          max_placements, tally.spent + PAIRED_ROUND_BUDGET, True)
    if drawn is not None:
        return drawn
    reached = f"{min(tally.widths) / NM:g} to {max(tally.widths) / NM:g} um" if tally.widths else "no width"
    raise LayoutError(
        f"{entry.name}: no placement routed after {tally.tries} tries and {tally.spent} router rounds "
        f"(budget {tally.budget}), widths {reached}; last errors: {tally.errors[-3:]}"
    )


# the paired placements of a cell short of tracks get a budget of their own
PAIRED_ROUND_BUDGET = 700


class Tally:
    """Tries, router rounds and widths over the placements of one cell."""

    def __init__(self):
        self.spent, self.tries, self.budget = 0, 0, 0
        self.widths, self.errors = set(), []
        self.short_of_tracks = False

    def run(self, entry, placements, extras, max_placements, round_budget, metal2_wiring):
        self.budget = round_budget
        for number, extra in enumerate(extras):
            given_up = 0
            for placement in placements[:max_placements]:
                if self.spent >= round_budget:
                    break
                builder = None
                self.tries += 1
                try:
                    builder = Builder(entry, placement, extra, metal2_wiring)
                    self.widths.add(builder.width)
                    drawn = builder.build(rounds=min(route.Problem.rounds, round_budget - self.spent))
                except (route.RouteError, LayoutError) as error:
                    self.errors.append(str(error))
                    router = getattr(builder, "router", None)
                    self.spent += router.rounds_run if router else 0
                    given_up += bool(router and router.gave_up)
                    continue
                drawn.route_tries = self.tries
                drawn.rounds_spent = self.spent + drawn.route_rounds
                return drawn
            if number == 0 and 0 < given_up == len(placements[:max_placements]) and not metal2_wiring:
                self.short_of_tracks = True
                return None
        return None


def to_klayout(cell_layout):
    layers = kit_template.read().layers
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_layout.name)
    indexes = {key: layout.layer(*layers[key]) for key in layers}
    merged = {}
    for shape in cell_layout.shapes:
        merged.setdefault(shape.layer, db.Region())
        rect = shape.rect
        merged[shape.layer].insert(db.Box(rect.left, rect.bottom, rect.right, rect.top))
    for layer, region in merged.items():
        top.shapes(indexes[layer]).insert(region.merged())
    for net in cell_layout.ports:
        pieces = db.Region()
        for shape in cell_layout.shapes:
            if shape.layer == "metal1" and shape.net == net:
                pieces.insert(db.Box(shape.rect.left, shape.rect.bottom, shape.rect.right, shape.rect.top))
        pieces.merge()
        if pieces.is_empty():
            raise LayoutError(f"{cell_layout.name}: port {net} has no Metal1")
        top.shapes(indexes["metal1_pin"]).insert(pieces)
        biggest = max(pieces.each(), key=lambda polygon: polygon.area())
        inner = max((piece.bbox() for piece in biggest.decompose_trapezoids(db.Polygon.TD_htrapezoids)), key=lambda box: box.area())
        label = inner.center()
        rails = {"VSS": kit_template.read().vss_rail, "VDD": kit_template.read().vdd_rail}
        if net in rails:
            label = db.Point(cell_layout.width // 2, nm(sum(rails[net]) / 2))
        top.shapes(indexes["metal1_text"]).insert(db.Text(net, db.Trans(label)))
    return layout
