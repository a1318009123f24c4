"""Grid router for a cell's GatPoly, Metal1 and Metal2 wiring.

The grid pitch is 85 nm. A wire is a square of its layer's width at each grid
point it uses, and a via carries a pad on each of its two layers. Every point
is checked against the shapes of other nets with the kit's spacing, so a routed
cell needs no clean-up beyond joining close shapes of one net and growing short
pieces to the minimum area. Nets are routed again and again with a growing cost
on points that two nets share (negotiated congestion), until none is shared.
"""

import heapq
import itertools
import random
from dataclasses import dataclass, field

import klayout.db
import numpy

from .geometry import PITCH, Rect, Shape

SEED = 1


@dataclass(frozen=True)
class Layer:
    name: str
    half: int
    space: int
    edge: int
    step: float
    min_area: int
    across: float = 0.0   # cost of a step in x, where it differs from step


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    half: int
    space: int
    pads: tuple       # (lower pad half, upper pad half)
    cost: float


# kit rules (nm): Gat.a/b/e, M1.a/b/d, M2.a/b/d, Cnt.a/b/d, M1.c1, V1.a/b/c1, M2.c1
LAYERS = {
    "gatpoly": Layer("gatpoly", 65, 180, 90, 3.0, 90000, across=0.0),
    "metal1": Layer("metal1", 80, 180, 90, 1.0, 90000),
    # Metal2 runs upright, as the block router's Metal2 does, and only as a jumper
    "metal2": Layer("metal2", 100, 210, 105, 3.0, 144000, across=12.0),
}
VIAS = (
    Via("cont", "gatpoly", "metal1", 80, 180, (150, 130), 6.0),
    Via("via1", "metal1", "metal2", 95, 220, (145, 145), 12.0),
)
# a cell short of Metal1 tracks wires on Metal2 as well, both ways, still dearer than Metal1
METAL2_WIRING = Layer("metal2", 100, 210, 105, 2.0, 144000, across=2.0)
VIA1_WIRING = Via("via1", "metal1", "metal2", 95, 220, (145, 145), 6.0)
POLY_TO_ACTIV = 70
GRID = 5
HISTORY_COST = 1.0
BEND_COST = 2.0
GROWTH = 1.3
STALL_ROUNDS = 12
# a try still above these contested points after so many rounds is given up;
# of 22 tries that routed in 562 measured, the worst had 171 and 100
ABANDON = ((10, 200), (15, 120))
PIN_POINTS = 2
# a pin bar holds a Via1 with its Metal1 enclosure, and no Metal2 may come near it
PIN_HALF = 145
KEEP_HALF = 100


class RouteError(RuntimeError):
    pass


def hopeless(round_number, fewest):
    """Whether a try with this fewest count of contested points so far is given up after this round."""
    return any(round_number == rounds and fewest > points for rounds, points in ABANDON)


@dataclass
class Problem:
    width: int
    rows: tuple                 # lowest and highest grid row for wires
    shapes: list                # fixed Shape objects
    terminals: dict             # net -> list of (layer, Rect)
    pins: list                  # nets that need Metal1 for a pin
    layers: tuple = ("gatpoly", "metal1", "metal2")
    rounds: int = 60
    metal2_wiring: bool = False


@dataclass
class Result:
    shapes: list = field(default_factory=list)
    rounds: int = 0


class Grid:
    def __init__(self, problem):
        self.columns = numpy.arange(1, problem.width // PITCH + 1)
        self.rows = numpy.arange(problem.rows[0], problem.rows[1] + 1)
        self.x = self.columns * PITCH
        self.y = self.rows * PITCH
        self.shape = (len(self.columns), len(self.rows))
        self.width = problem.width

    def window(self, rect, reach):
        a0 = max(0, int((rect.left - reach) // PITCH) - int(self.columns[0]))
        a1 = min(self.shape[0], int((rect.right + reach) // PITCH) - int(self.columns[0]) + 2)
        b0 = max(0, int((rect.bottom - reach) // PITCH) - int(self.rows[0]))
        b1 = min(self.shape[1], int((rect.top + reach) // PITCH) - int(self.rows[0]) + 2)
        return a0, a1, b0, b1

    def near(self, rect, half, space):
        """Window and mask of points whose square of the given half size lies closer than space to rect."""
        a0, a1, b0, b1 = self.window(rect, half + space)
        if a0 >= a1 or b0 >= b1:
            return None
        xs = self.x[a0:a1, None]
        ys = self.y[None, b0:b1]
        dx = numpy.maximum(0, numpy.maximum(rect.left - (xs + half), (xs - half) - rect.right))
        dy = numpy.maximum(0, numpy.maximum(rect.bottom - (ys + half), (ys - half) - rect.top))
        return (a0, a1, b0, b1), dx * dx + dy * dy < space * space

    def inside(self, rect):
        xs = self.x[:, None]
        ys = self.y[None, :]
        return (xs >= rect.left) & (xs <= rect.right) & (ys >= rect.bottom) & (ys <= rect.top)

    def off_edge(self, half, margin):
        """Points whose square would come closer than margin to the cell's left or right side."""
        mask = (self.x - half < margin) | (self.x + half > self.width - margin)
        return numpy.repeat(mask[:, None], self.shape[1], axis=1)

    def centre(self, a, b):
        return int(self.x[a]), int(self.y[b])


def effects(shape):
    """Maps that a shape blocks, with the half size of the thing placed and the spacing."""
    found = []
    if shape.layer in LAYERS:
        layer = LAYERS[shape.layer]
        found.append((shape.layer, layer.half, layer.space))
        for via in VIAS:
            if shape.layer == via.lower:
                found.append((via.name, via.pads[0], layer.space))
            elif shape.layer == via.upper:
                found.append((via.name, via.pads[1], layer.space))
    for via in VIAS:
        if shape.layer == via.name:
            found.append((via.name + "_cut", via.half, via.space))
    if shape.layer == "metal1":
        found.append(("pinbar", PIN_HALF, LAYERS["metal1"].space))
    if shape.layer == "metal2":
        found.append(("pinbar_metal2", PIN_HALF, LAYERS["metal2"].space))
    if shape.layer == "metal2_keep":
        found.append(("metal2", LAYERS["metal2"].half, LAYERS["metal2"].space))
        found.append(("via1", VIAS[1].pads[1], LAYERS["metal2"].space))
    return found


class Blockage:
    """How many shapes of each net block each grid point, per map."""

    def __init__(self, grid):
        self.grid = grid
        self.total = {}
        self.by_net = {}
        self.reach = {}

    def _map(self, store, key):
        if key not in store:
            store[key] = numpy.zeros(self.grid.shape, dtype=numpy.int32)
        return store[key]

    def change(self, shape, sign):
        # a routed shape comes back round after round, so its masks are kept
        found = self.reach.get((shape.layer, shape.rect))
        if found is None:
            found = []
            for key, half, space in effects(shape):
                near = self.grid.near(shape.rect, half, space)
                if near is not None:
                    found.append((key, near[0], near[1].astype(numpy.int32)))
            self.reach[(shape.layer, shape.rect)] = found
        maps = self.by_net.setdefault(shape.net, {})
        for key, (a0, a1, b0, b1), mask in found:
            if sign > 0:
                self._map(self.total, key)[a0:a1, b0:b1] += mask
                self._map(maps, key)[a0:a1, b0:b1] += mask
            else:
                self._map(self.total, key)[a0:a1, b0:b1] -= mask
                self._map(maps, key)[a0:a1, b0:b1] -= mask

    def any(self, key):
        return self._map(self.total, key) > 0

    def others(self, net, key):
        own = self.by_net.get(net, {}).get(key)
        total = self._map(self.total, key)
        return total > 0 if own is None else (total - own) > 0

    def owners(self, key, a, b, exclude=None):
        return {net for net, maps in self.by_net.items() if net != exclude and key in maps and maps[key][a, b] > 0}


class Router:
    def __init__(self, problem):
        self.problem = problem
        self.grid = Grid(problem)
        self.layers = [LAYERS[name] for name in problem.layers]
        self.vias = [via for via in VIAS if via.lower in problem.layers and via.upper in problem.layers]
        shape = self.grid.shape
        self.static = {}
        for layer in self.layers:
            self.static[layer.name] = self.grid.off_edge(layer.half, layer.edge)
        self.static["pinbar"] = self.grid.off_edge(PIN_HALF, LAYERS["metal1"].edge)
        for key in ("metal1", "via1", "cont", "pinbar"):
            if key in self.static:
                self.static[key][:, 0] = True
        for via in self.vias:
            lower, upper = LAYERS[via.lower], LAYERS[via.upper]
            self.static[via.name] = self.grid.off_edge(via.pads[0], lower.edge) | self.grid.off_edge(via.pads[1], upper.edge)
        for item in problem.shapes:
            if item.layer != "activ":
                continue
            for key, half in (("gatpoly", LAYERS["gatpoly"].half), ("cont", VIAS[0].pads[0])):
                if key not in self.static:
                    continue
                found = self.grid.near(item.rect, half, POLY_TO_ACTIV)
                if found is not None:
                    (a0, a1, b0, b1), mask = found
                    self.static[key][a0:a1, b0:b1] |= mask
        self.steps, self.layer_of = self.step_table(self.layers)
        # a cell short of tracks wires its inner nets on Metal2 both ways; the pin nets keep
        # Metal2 to short upright jumpers, so the block router finds their pins clear
        self.wiring = None
        if problem.metal2_wiring:
            layers = [METAL2_WIRING if layer.name == "metal2" else layer for layer in self.layers]
            vias = [VIA1_WIRING if via.name == "via1" else via for via in self.vias]
            self.wiring = (self.step_table(layers)[0], vias)
        self.fixed = Blockage(self.grid)
        for item in problem.shapes:
            self.fixed.change(item, 1)
        self.routed = Blockage(self.grid)
        self.history = {layer.name: numpy.zeros(shape) for layer in self.layers}
        self.wires = {}
        self.paths = {}
        self.rounds_run = 0
        self.gave_up = False
        self.pieces = {}
        for net, terminals in problem.terminals.items():
            pieces = []
            for layer, rect in terminals:
                points = {(layer, int(a), int(b)) for a, b in zip(*numpy.nonzero(self.grid.inside(rect)))}
                if not points:
                    raise RouteError(f"net {net}: terminal {rect} on {layer} has no grid point")
                pieces.append(points)
            self.pieces[net] = pieces

    def step_table(self, layers):
        """Moves from each node with their costs, and the layer of each node."""
        steps, layer_of = [], []
        limit_a, limit_b = self.grid.shape
        for position, layer in enumerate(layers):
            sideways = layer.across or layer.step
            for a in range(limit_a):
                for b in range(limit_b):
                    moves = []
                    if a + 1 < limit_a:
                        moves.append((limit_b, sideways))
                    if a > 0:
                        moves.append((-limit_b, sideways))
                    if b + 1 < limit_b:
                        moves.append((1, layer.step))
                    if b > 0:
                        moves.append((-1, layer.step))
                    steps.append(tuple(moves))
                    layer_of.append(position)
        return steps, layer_of

    def hard(self, net):
        """Points that no path of this net may use."""
        maps = {}
        for layer in self.layers:
            maps[layer.name] = self.static[layer.name] | self.fixed.others(net, layer.name)
        for via in self.vias:
            maps[via.name] = self.static[via.name] | self.fixed.others(net, via.name) | self.fixed.any(via.name + "_cut")
        maps["pinbar"] = self.static["pinbar"] | self.fixed.others(net, "pinbar")
        return maps

    def soft(self, net):
        """Points that other nets' routed wires block; a path may take them at a growing cost."""
        maps = {}
        for layer in self.layers:
            maps[layer.name] = self.routed.others(net, layer.name)
        for via in self.vias:
            maps[via.name] = self.routed.others(net, via.name) | self.routed.others(net, via.name + "_cut")
        maps["pinbar"] = self.routed.others(net, "pinbar") | self.routed.any("pinbar_metal2")
        return maps

    def route(self):
        nets = sorted(self.problem.terminals, key=lambda net: (-len(self.pieces[net]), net))
        shuffler = random.Random(SEED)
        sharing = 0.5
        contested = set()
        fewest, since = None, 0
        for round_number in range(1, self.problem.rounds + 1):
            self.rounds_run = round_number
            if round_number > 1:
                shuffler.shuffle(nets)
            for net in nets:
                self.rip(net)
                self.route_net(net, sharing)
            contested = self.contested()
            if not contested:
                shapes = []
                for net in sorted(self.wires):
                    shapes.extend(shape for shape in self.wires[net] if shape.layer in LAYERS or shape.layer in {via.name for via in VIAS})
                added, spots = finish([shape for shape in self.problem.shapes if shape.net is not None or shape.layer == "activ"] + shapes, self.problem.width, self.problem.rows)
                contested = self.spots_to_points(spots)
                if not contested:
                    return Result(shapes=shapes + added, rounds=round_number)
            if fewest is None or len(contested) < fewest:
                fewest, since = len(contested), 0
            else:
                since += 1
                if since >= STALL_ROUNDS:
                    break
            if hopeless(round_number, fewest):
                self.gave_up = True
                break
            for layer, a, b in contested:
                if layer in self.history:
                    self.history[layer][a, b] += 1
            sharing = min(sharing * GROWTH, 1000.0)
        raise RouteError(f"no route after {round_number} rounds; {len(contested)} points still shared")

    def spots_to_points(self, spots):
        found = set()
        for rect, layer in spots:
            if layer not in self.history:
                continue
            for a, b in zip(*numpy.nonzero(self.grid.inside(rect.grow(PITCH)))):
                found.add((layer, int(a), int(b)))
        return found

    def rip(self, net):
        for shape in self.wires.pop(net, []):
            self.routed.change(shape, -1)
        self.paths.pop(net, None)

    def via_between(self, first, second):
        for via in self.vias:
            if {first, second} == {via.lower, via.upper}:
                return via
        return None

    def contested(self):
        found = set()
        near_metal2 = self.routed.any("pinbar_metal2")
        for net, paths in self.paths.items():
            if net in self.problem.pins:
                for layer, a, b in paths[-1]:
                    if near_metal2[a, b]:
                        found.add((layer, a, b))
        for net, paths in self.paths.items():
            soft = self.soft(net)
            for path in paths:
                for layer, a, b in path:
                    if soft[layer][a, b]:
                        found.add((layer, a, b))
                for first, second in zip(path, path[1:]):
                    if first[0] != second[0]:
                        via = self.via_between(first[0], second[0])
                        if soft[via.name][first[1], first[2]]:
                            found.add((first[0], first[1], first[2]))
                            found.add((second[0], second[1], second[2]))
        return found

    def route_net(self, net, sharing):
        hard = self.hard(net)
        soft = self.soft(net)
        costs = self.costs(hard, soft, sharing, net)
        pieces = self.pieces[net]
        tree = set(pieces[0])
        remaining = [piece for piece in pieces[1:] if not piece & tree]
        paths = []
        while remaining:
            targets = set().union(*remaining)
            path = self.search(tree, targets, costs)
            if path is None:
                raise RouteError(f"net {net}: a terminal is out of reach")
            paths.append(path)
            tree.update(path)
            for piece in remaining:
                if piece & tree:
                    tree.update(piece)
            remaining = [piece for piece in remaining if not piece & tree]
        bar = None
        if net in self.problem.pins:
            for path in paths:
                for shape in self.shapes_of(net, path):
                    if shape.layer == "metal2":
                        found = self.grid.near(shape.rect, PIN_HALF, LAYERS["metal2"].space)
                        if found is not None:
                            (a0, a1, b0, b1), mask = found
                            hard["pinbar"][a0:a1, b0:b1] |= mask
            path, bar = self.pin_bar(tree, hard, soft, sharing, costs)
            if path is None:
                raise RouteError(f"net {net}: no room for a pin bar")
            paths.append(path)
            tree.update(path)
        shapes = []
        for path in paths:
            shapes.extend(self.shapes_of(net, path))
        if bar is not None:
            shapes += self.bar_shapes(net, bar)
            paths.append([("metal1", a, b) for a, b in bar])
        self.wires[net] = shapes
        self.paths[net] = paths
        for shape in shapes:
            self.routed.change(shape, 1)

    def costs(self, hard, soft, sharing, net):
        """Flat lists of what a search pays at each node, shared by the searches of one net."""
        steps, via_costs = self.steps, self.vias
        if self.wiring and net not in self.problem.pins:
            steps, via_costs = self.wiring
        blocked, scale, added = [], [], []
        for layer in self.layers:
            blocked += hard[layer.name].ravel().tolist()
            scale += (1.0 + sharing * soft[layer.name].ravel()).tolist()
            added += (HISTORY_COST * self.history[layer.name].ravel()).tolist()
        names = [layer.name for layer in self.layers]
        vias = []
        for via in via_costs:
            if via.lower in names and via.upper in names:
                vias.append((names.index(via.lower), names.index(via.upper), hard[via.name].ravel().tolist(), (via.cost * (1.0 + sharing * soft[via.name].ravel())).tolist()))
        return blocked, scale, added, vias, steps

    def search(self, sources, targets, costs, extra=None):
        """Cheapest path from the tree to a target, paying extra[target] on arrival."""
        extra = extra or {}
        limit_a, limit_b = self.grid.shape
        plane = limit_a * limit_b
        names = [layer.name for layer in self.layers]
        index = {name: position for position, name in enumerate(names)}
        blocked, scale, added, vias, steps = costs
        least = min(layer.step for layer in self.layers)

        def number(node):
            return index[node[0]] * plane + node[1] * limit_b + node[2]

        source_numbers = {number(node) for node in sources}
        target_numbers = {number(node): extra.get(node, 0.0) for node in targets}
        free = bytearray(len(names) * plane)
        for value in source_numbers:
            free[value] = 1
        for value in target_numbers:
            free[value] = 1
        points = [(value % plane) // limit_b for value in target_numbers]
        rows = [value % limit_b for value in target_numbers]
        low_a, high_a, low_b, high_b = min(points), max(points), min(rows), max(rows)
        to_a = [low_a - a if a < low_a else a - high_a if a > high_a else 0 for a in range(limit_a)]
        to_b = [low_b - b if b < low_b else b - high_b if b > high_b else 0 for b in range(limit_b)]

        estimate = [least * (x + y) for x in to_a for y in to_b]
        layer_of = self.layer_of

        infinity = float("inf")
        best = [infinity] * len(free)
        parent = [-1] * len(free)
        closed = bytearray(len(free))
        counter = 0
        frontier = []
        push, pop = heapq.heappush, heapq.heappop
        for value in sorted(source_numbers):
            best[value] = 0.0
            push(frontier, (estimate[value % plane], counter, False, value))
            counter += 1
        while frontier:
            _, _, arrived, value = pop(frontier)
            if arrived:
                path = []
                while value != -1:
                    position, rest = divmod(value, plane)
                    path.append((names[position], rest // limit_b, rest % limit_b))
                    value = parent[value]
                return path
            if closed[value]:
                continue
            closed[value] = 1
            cost = best[value]
            if value in target_numbers:
                push(frontier, (cost + target_numbers[value], counter, True, value))
                counter += 1
            position = layer_of[value]
            rest = value - position * plane
            previous = parent[value]
            heading = value - previous if previous != -1 and layer_of[previous] == position else 0
            for delta, move_cost in steps[value]:
                target = value + delta
                if closed[target]:
                    continue
                if heading and delta != heading:
                    move_cost += BEND_COST
                if not free[target]:
                    if blocked[target]:
                        continue
                    move_cost = (move_cost + added[target]) * scale[target]
                new_cost = cost + move_cost
                if new_cost < best[target]:
                    best[target] = new_cost
                    parent[target] = value
                    push(frontier, (new_cost + estimate[rest + delta], counter, False, target))
                    counter += 1
            for lower, upper, via_blocked, via_cost in vias:
                if via_blocked[rest]:
                    continue
                if position == lower:
                    target = upper * plane + rest
                elif position == upper:
                    target = lower * plane + rest
                else:
                    continue
                if closed[target]:
                    continue
                move_cost = via_cost[rest]
                if not free[target]:
                    if blocked[target]:
                        continue
                    move_cost = (move_cost + added[target]) * scale[target]
                new_cost = cost + move_cost
                if new_cost < best[target]:
                    best[target] = new_cost
                    parent[target] = value
                    push(frontier, (new_cost + estimate[rest], counter, False, target))
                    counter += 1
        return None

    def shapes_of(self, net, path):
        shapes = []
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                via = self.via_between(first[0], second[0])
                x, y = self.grid.centre(first[1], first[2])
                shapes.append(Shape(via.name, net, Rect.around(x, y, via.half)))
                shapes.append(Shape(via.lower, net, Rect.around(x, y, via.pads[0])))
                shapes.append(Shape(via.upper, net, Rect.around(x, y, via.pads[1])))
        runs, run = [], [path[0]]
        for node in path[1:]:
            straight = len(run) < 2 or (node[1] == run[0][1] == run[-1][1]) or (node[2] == run[0][2] == run[-1][2])
            if node[0] == run[-1][0] and straight:
                run.append(node)
            else:
                runs.append(run)
                run = [node] if node[0] != run[-1][0] else [run[-1], node]
        runs.append(run)
        for run in runs:
            layer = run[0][0]
            centres = [self.grid.centre(a, b) for _, a, b in run]
            half = LAYERS[layer].half
            xs = [x for x, _ in centres]
            ys = [y for _, y in centres]
            shapes.append(Shape(layer, net, Rect(min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)))
        return shapes

    def bar_anchors(self, hard, soft):
        """Lowest points of every upright run of PIN_POINTS where a pin bar fits, with its extra cost."""
        if self.grid.shape[1] < PIN_POINTS:
            return {}
        windows = numpy.lib.stride_tricks.sliding_window_view
        fits = windows(~hard["pinbar"], PIN_POINTS, axis=1).all(axis=-1)
        shared = windows(soft["pinbar"].astype(int), PIN_POINTS, axis=1).sum(axis=-1)
        history = windows(self.history["metal1"], PIN_POINTS, axis=1).sum(axis=-1)
        anchors = {}
        for a, b in zip(*numpy.nonzero(fits)):
            anchors[("metal1", int(a), int(b))] = int(shared[a, b]), float(history[a, b])
        return anchors

    def pin_bar(self, tree, hard, soft, sharing, costs):
        """A path from the net to the cheapest place for its pin bar, and the bar's points."""
        anchors = self.bar_anchors(hard, soft)
        extra = {node: (HISTORY_COST * history + 10.0) * (1.0 + sharing * shared) for node, (shared, history) in anchors.items()}
        path = self.search(tree, set(anchors), costs, extra)
        if path is None:
            return None, None
        _, a, b = path[0]
        return path, [(a, b + step) for step in range(PIN_POINTS)]

    def bar_shapes(self, net, bar):
        (a, b0), (_, b1) = bar[0], bar[-1]
        x, y0 = self.grid.centre(a, b0)
        _, y1 = self.grid.centre(a, b1)
        return [
            Shape("metal1", net, Rect(x - PIN_HALF, y0 - PIN_HALF, x + PIN_HALF, y1 + PIN_HALF)),
            Shape("metal2_keep", f"{net}:keep", Rect(x - KEEP_HALF, y0 - PIN_HALF, x + KEEP_HALF, y1 + PIN_HALF)),
        ]


def clear(rect, shapes, layer):
    """A fill on GatPoly keeps its distance to diffusion, or it would draw a gate (Gat.d)."""
    if layer != "gatpoly":
        return True
    return all(shape.rect.distance(rect) >= POLY_TO_ACTIV for shape in shapes if shape.layer == "activ")


def gap_fills(shapes, layer, space):
    """Fills that join shapes of one net closer than the spacing rule, and the pairs that none can join.

    A gap between two shapes of one net is a notch. A fill that would come
    closer than the rule to another net is refused.
    """
    width = 2 * LAYERS[layer].half
    ours = [shape for shape in shapes if shape.layer == layer and shape.net is not None]
    added, failed = [], []

    def legal(net, rect):
        return clear(rect, shapes, layer) and all(shape.net == net or shape.rect.distance(rect) >= space for shape in ours + added)

    # narrow spots of a net, by its count of shapes, since each check merges the whole net
    narrow = {}

    def necked(net, option):
        rects = by_net[net] + [shape.rect for shape in added if shape.net == net]
        if covered(rects, option):
            return False
        if (net, len(rects)) not in narrow:
            narrow[net, len(rects)] = narrow_spots(rects, width)
        return narrow_spots(rects + list(option), width) > narrow[net, len(rects)]

    by_net = {}
    for shape in ours:
        by_net.setdefault(shape.net, []).append(shape.rect)
    for net in sorted(by_net):
        for first, second in itertools.combinations(by_net[net], 2):
            dx, dy = first.gap(second)
            if (dx, dy) == (0, 0) or dx >= space or dy >= space or dx * dx + dy * dy >= space * space:
                continue
            if dx and dy:
                low, high = (first, second) if first.bottom < second.bottom else (second, first)
                rightward = low.right < high.left
                corner_x = low.right if rightward else low.left
                far_x = high.left if rightward else high.right
                left, right = sorted((corner_x, far_x))
                up_x = (far_x, far_x + width) if rightward else (far_x - width, far_x)
                side_x = (corner_x - width, corner_x) if rightward else (corner_x, corner_x + width)
                options = [
                    (Rect(left - width, low.top - width, right + width, low.top), Rect(up_x[0], low.top - width, up_x[1], high.bottom + width)),
                    (Rect(side_x[0], low.top - width, side_x[1], high.bottom + width), Rect(left - width, high.bottom, right + width, high.bottom + width)),
                ]
            elif dx:
                low, high = widened(max(first.bottom, second.bottom), min(first.top, second.top), width)
                left, right = min(first.right, second.right), max(first.left, second.left)
                span = (min(first.bottom, second.bottom), max(first.top, second.top))
                options = [(Rect(left, low, right, high),), (Rect(left, span[0], right, span[1]),)]
            else:
                left, right = widened(max(first.left, second.left), min(first.right, second.right), width)
                low, high = min(first.top, second.top), max(first.bottom, second.bottom)
                span = (min(first.left, second.left), max(first.right, second.right))
                options = [(Rect(left, low, right, high),), (Rect(span[0], low, span[1], high),)]
            for option in options:
                if all(legal(net, rect) for rect in option) and not necked(net, option):
                    added.extend(Shape(layer, net, rect) for rect in option)
                    break
            else:
                failed.append((first, second))
    return added, failed


def covered(rects, fill):
    """Whether each piece of a fill lies inside one shape, which a long wire of squares makes common.

    Such a fill leaves the merged net as it is, so it can make no neck.
    """
    return all(
        any(rect.left <= piece.left and rect.bottom <= piece.bottom and piece.right <= rect.right and piece.top <= rect.top for rect in rects)
        for piece in fill
    )


def narrow_spots(rects, width):
    """Places narrower than the layer's width (Gat.a, M1.a); a fill must not add to them."""
    return klayout_region(rects).width_check(width).count()


def width_spots(shapes, layer, width):
    """Places where one net's merged shapes are narrower than the layer's width."""
    spots = []
    for net in sorted({shape.net for shape in shapes if shape.layer == layer and shape.net is not None}):
        region = klayout_region([shape.rect for shape in shapes if shape.layer == layer and shape.net == net])
        for pair in region.width_check(width).each():
            box = pair.bbox()
            spots.append((Rect(box.left, box.bottom, box.right, box.top), layer))
    return spots


def notch_fills(shapes, layer, space):
    """Fills of the notches and gaps left inside one net's merged shapes, and the ones that cannot be filled.

    Pairwise fills miss a notch that three or more shapes make together, such
    as a 15 nm step where a fill meets a gate column.
    """
    ours = [shape for shape in shapes if shape.layer == layer and shape.net is not None]
    added, failed = [], []
    for net in sorted({shape.net for shape in ours}):
        region = klayout_region([shape.rect for shape in ours if shape.net == net])
        boxes = {pair.bbox() for check in (region.notch_check, region.space_check) for pair in check(space).each()}
        for box in sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top)):
            rect = on_grid(Rect(box.left, box.bottom, box.right, box.top))
            if clear(rect, shapes, layer) and all(shape.net == net or shape.rect.distance(rect) >= space for shape in ours + added):
                added.append(Shape(layer, net, rect))
            else:
                failed.append((rect, rect))
    return added, failed


def on_grid(rect):
    """The rectangle grown out to the kit's 5 nm grid.

    A check clips the edges near a corner by Euclidian distance, which can leave a
    notch's box off the grid (Offgrid rules).
    """
    return Rect(rect.left // GRID * GRID, rect.bottom // GRID * GRID, -(-rect.right // GRID) * GRID, -(-rect.top // GRID) * GRID)


def widened(low, high, width):
    """The overlap of two shapes, grown about its middle to at least the layer's width."""
    if high - low >= width:
        return low, high
    middle = (low + high) // 10 * 5
    return middle - width // 2, middle + width - width // 2


def grow_small(shapes, width, rows):
    """Pieces that lengthen shapes below a layer's minimum area, and the pieces with no room."""
    added, failed = [], []
    for name, layer in LAYERS.items():
        ours = [shape for shape in shapes if shape.layer == name]
        for net in sorted({shape.net for shape in ours if shape.net is not None}):
            region = klayout_region([shape.rect for shape in ours if shape.net == net])
            for polygon in region.each():
                if polygon.area() >= layer.min_area:
                    continue
                box = polygon.bbox()
                piece = Rect(box.left, box.bottom, box.right, box.top)
                grown = None
                for direction in ("up", "down", "right", "left"):
                    across = piece.width() if direction in ("up", "down") else piece.height()
                    along = piece.height() if direction in ("up", "down") else piece.width()
                    extra = max(0, -(-layer.min_area // across) - along)
                    extra = -(-extra // 5) * 5
                    candidate = {
                        "up": Rect(piece.left, piece.bottom, piece.right, piece.top + extra),
                        "down": Rect(piece.left, piece.bottom - extra, piece.right, piece.top),
                        "right": Rect(piece.left, piece.bottom, piece.right + extra, piece.top),
                        "left": Rect(piece.left - extra, piece.bottom, piece.right, piece.top),
                    }[direction]
                    if candidate.left < layer.edge or candidate.right > width - layer.edge:
                        continue
                    if candidate.bottom < rows[0] * PITCH - layer.half or candidate.top > rows[1] * PITCH + layer.half:
                        continue
                    if clear(candidate, shapes, name) and all(shape.net == net or shape.rect.distance(candidate) >= layer.space for shape in ours + added):
                        grown = candidate
                        break
                if grown is None:
                    failed.append((piece, name))
                else:
                    added.append(Shape(name, net, grown))
    return added, failed


def klayout_region(rects):
    region = klayout.db.Region()
    for rect in rects:
        region.insert(klayout.db.Box(rect.left, rect.bottom, rect.right, rect.top))
    return region.merged()


def finish(shapes, width, rows):
    """Fills of notches, growth to the minimum area, and fills again; with the spots that fail."""
    added, spots = [], []
    for _ in range(3):
        new = []
        for name, layer in LAYERS.items():
            fills, failed = gap_fills(shapes + added, name, layer.space)
            notches, unfilled = notch_fills(shapes + added + fills, name, layer.space)
            new += fills + notches
            spots += [(first.union_box(second), name) for first, second in failed + unfilled]
        added += new
        if spots:
            return added, spots
        grown, small = grow_small(shapes + added, width, rows)
        added += grown
        spots += [(piece, name) for piece, name in small]
        if spots:
            return added, spots
        if not new and not grown:
            break
    for name, layer in LAYERS.items():
        spots += width_spots(shapes + added, name, 2 * layer.half)
    for via in VIAS:
        cuts = [shape for shape in shapes if shape.layer == via.name]
        for first, second in itertools.combinations(cuts, 2):
            if first.net == second.net and first.rect != second.rect and first.rect.distance(second.rect) < via.space:
                box = first.rect.union_box(second.rect)
                spots += [(box, via.lower), (box, via.upper)]
    return added, spots
