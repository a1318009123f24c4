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

import numpy

from .geometry import Rect, Shape

PITCH = 85
SEED = 1


@dataclass(frozen=True)
class Layer:
    name: str
    half: int
    space: int
    edge: int
    step: float
    min_area: int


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
    "gatpoly": Layer("gatpoly", 65, 180, 90, 3.0, 90000),
    "metal1": Layer("metal1", 80, 180, 90, 1.0, 90000),
    "metal2": Layer("metal2", 100, 210, 105, 2.0, 144000),
}
VIAS = (
    Via("cont", "gatpoly", "metal1", 80, 180, (150, 130), 6.0),
    Via("via1", "metal1", "metal2", 95, 220, (145, 145), 12.0),
)
POLY_TO_ACTIV = 70
HISTORY_COST = 1.0
BEND_COST = 2.0
GROWTH = 1.3
PIN_POINTS = 3


class RouteError(RuntimeError):
    pass


@dataclass
class Problem:
    width: int
    rows: tuple                 # lowest and highest grid row for wires
    shapes: list                # fixed Shape objects
    terminals: dict             # net -> list of (layer, Rect)
    pins: list                  # nets that need Metal1 for a pin
    layers: tuple = ("gatpoly", "metal1", "metal2")
    rounds: int = 60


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
    return found


class Blockage:
    """How many shapes of each net block each grid point, per map."""

    def __init__(self, grid):
        self.grid = grid
        self.total = {}
        self.by_net = {}

    def _map(self, store, key):
        if key not in store:
            store[key] = numpy.zeros(self.grid.shape, dtype=numpy.int32)
        return store[key]

    def change(self, shape, sign):
        for key, half, space in effects(shape):
            found = self.grid.near(shape.rect, half, space)
            if found is None:
                continue
            (a0, a1, b0, b1), mask = found
            self._map(self.total, key)[a0:a1, b0:b1] += sign * mask
            self._map(self.by_net.setdefault(shape.net, {}), key)[a0:a1, b0:b1] += sign * mask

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
        for key in ("metal1", "via1", "cont"):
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
        self.fixed = Blockage(self.grid)
        for item in problem.shapes:
            self.fixed.change(item, 1)
        self.routed = Blockage(self.grid)
        self.history = {layer.name: numpy.zeros(shape) for layer in self.layers}
        self.wires = {}
        self.paths = {}
        self.pieces = {}
        for net, terminals in problem.terminals.items():
            pieces = []
            for layer, rect in terminals:
                points = {(layer, int(a), int(b)) for a, b in zip(*numpy.nonzero(self.grid.inside(rect)))}
                if not points:
                    raise RouteError(f"net {net}: terminal {rect} on {layer} has no grid point")
                pieces.append(points)
            self.pieces[net] = pieces

    def hard(self, net):
        """Points that no path of this net may use."""
        maps = {}
        for layer in self.layers:
            maps[layer.name] = self.static[layer.name] | self.fixed.others(net, layer.name)
        for via in self.vias:
            maps[via.name] = self.static[via.name] | self.fixed.others(net, via.name) | self.fixed.any(via.name + "_cut")
        return maps

    def soft(self, net):
        """Points that other nets' routed wires block; a path may take them at a growing cost."""
        maps = {}
        for layer in self.layers:
            maps[layer.name] = self.routed.others(net, layer.name)
        for via in self.vias:
            maps[via.name] = self.routed.others(net, via.name) | self.routed.others(net, via.name + "_cut")
        return maps

    def route(self):
        nets = sorted(self.problem.terminals, key=lambda net: (-len(self.pieces[net]), net))
        shuffler = random.Random(SEED)
        sharing = 0.5
        contested = set()
        for round_number in range(1, self.problem.rounds + 1):
            if round_number > 1:
                shuffler.shuffle(nets)
            for net in nets:
                self.rip(net)
                self.route_net(net, sharing)
            contested = self.contested()
            if not contested:
                shapes = []
                for net in sorted(self.wires):
                    shapes.extend(self.wires[net])
                return Result(shapes=shapes, rounds=round_number)
            for layer, a, b in contested:
                if layer in self.history:
                    self.history[layer][a, b] += 1
            sharing = min(sharing * GROWTH, 1000.0)
        raise RouteError(f"no route after {self.problem.rounds} rounds; {len(contested)} points still shared")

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
        pieces = self.pieces[net]
        tree = set(pieces[0])
        remaining = [piece for piece in pieces[1:] if not piece & tree]
        paths = []
        while remaining:
            targets = set().union(*remaining)
            path = self.search(tree, targets, hard, soft, sharing)
            if path is None:
                raise RouteError(f"net {net}: a terminal is out of reach")
            paths.append(path)
            tree.update(path)
            for piece in remaining:
                if piece & tree:
                    tree.update(piece)
            remaining = [piece for piece in remaining if not piece & tree]
        if net in self.problem.pins and not any(point[0] == "metal1" for point in tree):
            path = self.search(tree, None, hard, soft, sharing)
            if path is None:
                raise RouteError(f"net {net}: no room for a pin")
            paths.append(path)
            tree.update(path)
        if net in self.problem.pins:
            bar = self.pin_bar(tree, hard, soft)
            if bar:
                paths.append(bar)
        shapes = []
        for path in paths:
            shapes.extend(self.shapes_of(net, path))
        self.wires[net] = shapes
        self.paths[net] = paths
        for shape in shapes:
            self.routed.change(shape, 1)

    def search(self, sources, targets, hard, soft, sharing):
        """Cheapest path from the tree to a target; targets None means any new Metal1 point."""
        limit_a, limit_b = self.grid.shape
        frontier = []
        best = {}
        parent = {}
        counter = itertools.count()
        for node in sorted(sources):
            best[node] = 0.0
            parent[node] = None
            heapq.heappush(frontier, (0.0, next(counter), node))
        while frontier:
            cost, _, node = heapq.heappop(frontier)
            if cost > best.get(node, float("inf")):
                continue
            layer, a, b = node
            if node not in sources and (node in targets if targets is not None else layer == "metal1"):
                path = []
                while node is not None:
                    path.append(node)
                    node = parent[node]
                return path
            moves = []
            previous = parent.get(node)
            heading = (a - previous[1], b - previous[2]) if previous is not None and previous[0] == layer else None
            step = LAYERS[layer].step
            for da, db in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                na, nb = a + da, b + db
                if 0 <= na < limit_a and 0 <= nb < limit_b:
                    bend = BEND_COST if heading is not None and heading != (da, db) else 0.0
                    moves.append(((layer, na, nb), step + bend))
            for via in self.vias:
                if layer not in (via.lower, via.upper) or hard[via.name][a, b]:
                    continue
                other = via.upper if layer == via.lower else via.lower
                moves.append(((other, a, b), via.cost * (1.0 + sharing * soft[via.name][a, b])))
            for target, move_cost in moves:
                t_layer, ta, tb = target
                known = target in sources or (targets is not None and target in targets)
                if not known:
                    if hard[t_layer][ta, tb]:
                        continue
                    move_cost = (move_cost + HISTORY_COST * self.history[t_layer][ta, tb]) * (1.0 + sharing * soft[t_layer][ta, tb])
                new_cost = cost + move_cost
                if new_cost < best.get(target, float("inf")):
                    best[target] = new_cost
                    parent[target] = node
                    heapq.heappush(frontier, (new_cost, next(counter), target))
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

    def pin_bar(self, tree, hard, soft):
        """Metal1 points that lengthen the pin upright to PIN_POINTS, where there is room."""
        best = []
        for _, a, b in sorted(point for point in tree if point[0] == "metal1"):
            for direction in (1, -1):
                run = [(a, b)]
                nb = b
                while len(run) < PIN_POINTS:
                    nb += direction
                    if not 0 <= nb < self.grid.shape[1] or hard["metal1"][a, nb] or soft["metal1"][a, nb]:
                        break
                    run.append((a, nb))
                if len(run) > len(best):
                    best = run
            if len(best) >= PIN_POINTS:
                break
        if len(best) < 2:
            return []
        return [("metal1", a, b) for a, b in best]


def fill_gaps(shapes, layer, space):
    """Join shapes of one net that lie closer than the spacing rule, which would be a notch.

    A fill that would come closer than the rule to another net is refused, and
    the caller then fails this layout.
    """
    width = 2 * LAYERS[layer].half
    ours = [shape for shape in shapes if shape.layer == layer and shape.net is not None]
    added = []

    def legal(net, rect):
        return all(shape.net == net or shape.rect.distance(rect) >= space for shape in ours + added)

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
                corner_x = low.right if low.right < high.left else low.left
                far_x = high.left if low.right < high.left else high.right
                left, right = sorted((corner_x, far_x))
                options = [
                    (Rect(left - width, low.top - width, right + width, low.top), Rect(far_x - width if far_x == high.left else far_x, low.top - width, far_x + width if far_x == high.left else far_x + width, high.bottom + width)),
                    (Rect(corner_x - width if corner_x == low.right else corner_x, low.top - width, corner_x + width if corner_x == low.left else corner_x, high.bottom + width), Rect(left - width, high.bottom, right + width, high.bottom + width)),
                ]
            elif dx:
                low, high = max(first.bottom, second.bottom), min(first.top, second.top)
                left, right = min(first.right, second.right), max(first.left, second.left)
                options = [(Rect(left, low, right, high),)] if high > low else []
            else:
                left, right = max(first.left, second.left), min(first.right, second.right)
                low, high = min(first.top, second.top), max(first.bottom, second.bottom)
                options = [(Rect(left, low, right, high),)] if right > left else []
            for option in options:
                if all(legal(net, rect) for rect in option):
                    added.extend(Shape(layer, net, rect) for rect in option)
                    break
            else:
                raise RouteError(f"{layer} shapes of {net} at {first} and {second} are too close and cannot be joined")
    return added
