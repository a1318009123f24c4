"""Timing, capacitance, energy and leakage of a cell, from its extracted netlist in ngspice."""

import argparse
import itertools
import json
import math
import os
import sys
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import entries, function, spice, switchlevel

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SEARCH_POINT = (0.174, 0.039)
SETUP_EDGE_NS = 0.05
SETUP_GAP_NS = 2.0
QUIET_GAP_NS = 1.0
# the truncation error control (trtol) sets the step through an edge; the maximum step only
# bounds the quiet stretches between edges, where a 5 ps bound cost most of the time points
PRINT_STEP_PS = 10
MAX_STEP_PS = 100
# the step check runs each arc once more at REFERENCE_STEP_PS at three points of the grid
# (step_points); the tables' figures there must agree within STEP_CHECK_RELATIVE or STEP_CHECK_ABSOLUTE
REFERENCE_STEP_PS = 5
STEP_CHECK_RELATIVE = 0.01
STEP_CHECK_ABSOLUTE = {"delay_ns": 0.001, "transition_ns": 0.002, "energy_pj": 0.0001, "pin_charge_pc": 0.00002}
# points of one pin go into decks of at least this many, so that ngspice's start does not
# outweigh a deck of short transients
MIN_DECK_POINTS = 12
LEAK_SETTLE_NS = 20.0
WINDOW_RETRIES = 2
# a midpoint is added where straight interpolation between two grid points may miss by
# more than half of signoff's 5 % bar, estimated from the curvature through three points
BEND_LIMIT = 0.025
REFINEMENTS = 2
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
KIT_CELLS = {
    "sg13g2_and2_1": (("A", "B"), "X", lambda vector: vector["A"] & vector["B"]),
    "sg13g2_or2_1": (("A", "B"), "X", lambda vector: vector["A"] | vector["B"]),
}


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Behaviour:
    """What a cell does, from the function path: next stored state and the level of each output.

    A state is an int whose bit r holds the r-th stored value, and nodes names the netlist node
    that holds the complement of each bit. No group of pins in exclusive (the two rails of a
    dual-rail signal) is ever high twice, and legal() refuses the vectors and states that are.
    """

    name: str
    inputs: tuple
    outputs: tuple
    ports: tuple
    stateful: bool
    rule: object
    drive: object
    start: dict
    states: tuple = (0, 1)
    nodes: tuple = ()
    exclusive: tuple = ()

    def next(self, vector, state):
        return self.rule(vector, state)

    def out(self, state):
        """{output: level} in a state."""
        return dict(self.drive(state))

    def legal(self, vector, state):
        levels = {**vector, **self.out(state)}
        return all(sum(levels[pin] for pin in group) <= 1 for group in self.exclusive)


def behaviour(name, cells_path="cells.toml"):
    if name in KIT_CELLS:
        inputs, output, logic = KIT_CELLS[name]
        return Behaviour(name, inputs, (output,), (output,) + inputs + ("VDD", "VSS"), False,
                         lambda vector, state: logic(vector), lambda state: {output: state}, {pin: 0 for pin in inputs})
    entry = entries.load_one(name, cells_path)
    start = {pin: 0 for pin in entry.pins}
    if entry.has_reset:
        start["RESET_B"] = 1
    # a sleep cell that holds its output at NULL is bistable there while awake, so it
    # powers up asleep, where the operating point has one solution
    if entry.has_sleep and function.is_stateful(entry):
        start["SLEEP"] = 1
    outputs = tuple(entry.outputs)
    nodes, exclusive = ("N",), ()
    if entry.inverted:
        # an inverted output is the stored node itself, so setting the output sets the state
        nodes = ()
    if entry.kind == "dreg":
        # the generator names rail r's internal node N<r>, and a rail pair is never high together
        nodes = tuple(f"N{bit}" for bit in range(len(outputs)))
        exclusive = (tuple(data for data, _ in entries.DREG_RAILS), outputs)
    if entry.kind == "mutex":
        # latch node N<r> is low while grant r is high, and the grants are never high together
        nodes = tuple(f"N{bit + 1}" for bit in range(len(outputs)))
        exclusive = (outputs,)
    return Behaviour(
        name,
        tuple(entry.pins),
        outputs,
        tuple(entry.ports),
        function.is_stateful(entry),
        lambda vector, state: function.next_state(entry, vector, state),
        lambda state: function.outputs(entry, state),
        start,
        function.states(entry),
        nodes,
        exclusive,
    )


def key(vector, state):
    return tuple(sorted(vector.items())), state


def settle(cell, vector, state):
    """The state that a vector leaves, applied long enough."""
    for _ in range(4):
        after = cell.next(vector, state)
        if after == state:
            return state
        state = after
    raise CharacteriseError(f"{cell.name}: {vector} does not settle")


def stable_states(cell):
    """Every legal (vector, state) that the vector holds."""
    found = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, values))
        for state in cell.states:
            if not cell.legal(vector, state):
                continue
            if cell.next(vector, state) == state and (cell.stateful or state == cell.next(vector, 0)):
                found.append((vector, state))
    return found


def start_state(cell):
    return settle(cell, cell.start, 0)


def path_to(cell, vector, state, target_vector, target_state):
    """Legal input vectors, one input changing at a time, that lead from one stable state to another."""
    begin = key(vector, state)
    goal = key(target_vector, target_state)
    queue = deque([(dict(vector), state)])
    parent = {begin: None}
    while queue:
        current, current_state = queue.popleft()
        if key(current, current_state) == goal:
            steps = []
            node = goal
            while parent[node] is not None:
                steps.append(dict(node[0]))
                node = parent[node]
            return list(reversed(steps))
        for pin in cell.inputs:
            changed = dict(current, **{pin: 1 - current[pin]})
            after = settle(cell, changed, current_state)
            node = key(changed, after)
            if node not in parent and cell.legal(changed, after):
                parent[node] = key(current, current_state)
                queue.append((changed, after))
    raise CharacteriseError(f"{cell.name}: {target_vector} with state {target_state} cannot be reached")


@dataclass(frozen=True)
class Arc:
    """An edge on pin and the output it switches; a quiet edge (output None) only has its pin charge measured."""

    pin: str
    input_edge: str
    output: object
    output_edge: object
    side: tuple          # ((pin, value), ...) of the other inputs before the edge
    state: int           # stored state before the edge

    def before(self):
        vector = dict(self.side)
        vector[self.pin] = 0 if self.input_edge == "rise" else 1
        return vector

    def label(self):
        return " ".join(f"{pin}={value}" for pin, value in sorted(self.before().items()))


def flips(cell):
    """(vector, state, pin, state after) of every legal edge from a stable state."""
    for vector, state in stable_states(cell):
        for pin in cell.inputs:
            after_vector = dict(vector, **{pin: 1 - vector[pin]})
            after = settle(cell, after_vector, state)
            if cell.legal(after_vector, after):
                yield vector, state, pin, after


def side_of(vector, pin):
    return tuple(sorted((name, value) for name, value in vector.items() if name != pin))


def arcs(cell):
    """Every side state in which an edge on a pin switches an output, per pin, edge and output."""
    found = {}
    for vector, state, pin, after in flips(cell):
        edge = "rise" if vector[pin] == 0 else "fall"
        before_out, after_out = cell.out(state), cell.out(after)
        for output in cell.outputs:
            if before_out[output] == after_out[output]:
                continue
            output_edge = "rise" if after_out[output] > before_out[output] else "fall"
            arc = Arc(pin, edge, output, output_edge, side_of(vector, pin), state)
            found.setdefault((pin, edge, output), []).append(arc)
    return found


def quiet_edges(cell, found):
    """One edge for each pin edge that switches no output anywhere, from the first stable state that allows it.

    Such an edge has no table, but the pin still loads its driver, so its charge is measured.
    """
    switching = {(pin, edge) for pin, edge, _ in found}
    quiet = {}
    for vector, state, pin, after in flips(cell):
        edge = "rise" if vector[pin] == 0 else "fall"
        if (pin, edge) not in switching and (pin, edge) not in quiet and cell.out(after) == cell.out(state):
            quiet[(pin, edge)] = Arc(pin, edge, None, None, side_of(vector, pin), state)
    return [quiet[pin_edge] for pin_edge in sorted(quiet)]


def rising_outputs(cell, arc):
    """Outputs that an arc's edge raises; each one's load charge is taken off the edge's energy."""
    after_vector = dict(arc.before(), **{arc.pin: 1 - arc.before()[arc.pin]})
    before_out, after_out = cell.out(arc.state), cell.out(settle(cell, after_vector, arc.state))
    return [output for output in cell.outputs if after_out[output] > before_out[output]]


def slowest(measured):
    """The arc of the longest delay among (arc, delay) pairs; equal delays go to the later label, then state."""
    if not measured:
        raise CharacteriseError("no side state was measured")
    return max(measured, key=lambda item: (item[1], item[0].label(), item[0].state))[0]


def arc_key(arc):
    return arc.pin, arc.input_edge, arc.output


def bend(index, values):
    """Largest estimated miss of straight interpolation, and the gap it falls in, along one axis."""
    worst = (0.0, None)
    for middle in range(1, len(index) - 1):
        low, mid, high = index[middle - 1], index[middle], index[middle + 1]
        straight = values[middle - 1] + (values[middle + 1] - values[middle - 1]) * (mid - low) / (high - low)
        miss = abs(values[middle] - straight) / abs(values[middle]) / 4
        gap = middle - 1 if mid - low >= high - mid else middle
        if miss > worst[0]:
            worst = (miss, gap)
    return worst


def refinements(slews, loads, grids):
    """Midpoints to add to the slew and load indices where a table bends past BEND_LIMIT."""
    add_slews, add_loads = set(), set()
    for grid in grids:
        for row in grid:
            miss, gap = bend(loads, row)
            if miss > BEND_LIMIT:
                add_loads.add(round((loads[gap] + loads[gap + 1]) / 2, 6))
        for column in range(len(loads)):
            miss, gap = bend(slews, [row[column] for row in grid])
            if miss > BEND_LIMIT:
                add_slews.add(round((slews[gap] + slews[gap + 1]) / 2, 6))
    return sorted(add_slews), sorted(add_loads)


def check_grid(slews, loads):
    for name, values in (("slew", slews), ("load", loads)):
        if len(values) < 2:
            raise CharacteriseError(f"the {name} index needs two points or more, not {list(values)}")
        if any(value <= 0 for value in values):
            raise CharacteriseError(f"the {name} index holds a value of zero or less: {list(values)}")
        if any(second <= first for first, second in zip(values, values[1:])):
            raise CharacteriseError(f"the {name} index does not rise: {list(values)}")


# decks

def ramp(points, vdd):
    return " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points)


class Sequence:
    """Piecewise-linear input waveforms built edge by edge, and the windows to measure."""

    def __init__(self, cell, vdd):
        self.cell = cell
        self.vdd = vdd
        self.vector = dict(cell.start)
        self.state = start_state(cell)
        self.time = 0.3e-9
        self.points = {pin: [(0.0, self.vector[pin])] for pin in cell.inputs}
        self.marks = []

    def move(self, pin, value, duration):
        start = self.time
        self.points[pin].append((start, self.vector[pin]))
        self.points[pin].append((start + duration, value))
        self.vector[pin] = value
        self.state = settle(self.cell, self.vector, self.state)
        return start

    def reach(self, vector, state, settle_ns=SETUP_GAP_NS):
        """Setup steps; one that switches an output waits settle_ns, one that does not only a short gap."""
        for step in path_to(self.cell, self.vector, self.state, vector, state):
            (pin,) = [name for name in step if step[name] != self.vector[name]]
            before = self.cell.out(self.state)
            self.move(pin, step[pin], SETUP_EDGE_NS * 1e-9)
            switched = self.cell.out(self.state) != before
            self.time += (max(SETUP_GAP_NS, settle_ns) if switched else QUIET_GAP_NS) * 1e-9

    def edge(self, arc, slew_ns, window_ns, setup_ns=0.0):
        self.reach(arc.before(), arc.state, max(window_ns, setup_ns))
        duration = slew_ns / 0.6 * 1e-9
        start = self.move(arc.pin, 1 - arc.before()[arc.pin], duration)
        self.marks.append((arc, start, start + duration, start + window_ns * 1e-9))
        self.time = start + window_ns * 1e-9
        return start

    def sources(self):
        lines = []
        for pin in self.cell.inputs:
            points = self.points[pin] + [(1.0, self.vector[pin])]
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({ramp(points, self.vdd)})")
        return lines

    def alters(self):
        lines = []
        for pin in self.cell.inputs:
            points = self.points[pin] + [(1.0, self.vector[pin])]
            values = " ".join(f"{time:.6g} {level * self.vdd:.6g}" for time, level in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        return lines


def window_ns(slew_ns, load_pf, corner, scale, estimate=None):
    """Time after an edge starts that the measures need; estimate gives delay plus transition at a load."""
    if estimate is None:
        base = slew_ns / 0.6 + 1.0 + 12.0 * load_pf
        return base * (2.0 if corner.process == "ss" else 1.0) * scale
    return (1.5 * slew_ns / 0.6 + 2.0 * estimate(load_pf) + 0.3) * scale


def figures_of(cell, arc, tag):
    """The names of the figures that one measured edge prints."""
    if arc.output is None:
        return [f"pin_{tag}"]
    return ([f"{figure}_{tag}" for figure in ("delay", "slew", "charge", "pin")]
            + [f"load_{tag}_{output.lower()}" for output in rising_outputs(cell, arc)])


def meter(cell, output):
    """The zero-volt source that an output's load hangs from."""
    return per_output(cell, "vmeter", output)


def agreement(arc, name, table, reference):
    """One figure of the tables against the same transient at the reference step; too far apart fails."""
    if not (math.isfinite(table) and math.isfinite(reference)):
        raise CharacteriseError(f"{arc.pin} {arc.input_edge} {arc.output or 'quiet'}: {name} {table} against {reference}")
    differ = abs(table - reference)
    if differ > STEP_CHECK_ABSOLUTE[name] and differ > STEP_CHECK_RELATIVE * abs(reference):
        raise CharacteriseError(f"{arc.pin} {arc.input_edge} {arc.output or 'quiet'}: {name} {table:.6g} at a "
                                f"{MAX_STEP_PS} ps step against {reference:.6g} at {REFERENCE_STEP_PS} ps, beyond "
                                f"{STEP_CHECK_RELATIVE:.0%} and {STEP_CHECK_ABSOLUTE[name]:g}")
    return {"pin": arc.pin, "input_edge": arc.input_edge, "output": arc.output, "figure": name,
            "table": table, "reference": reference}


def tran_line(stop, max_step_ps=MAX_STEP_PS):
    """The transient of one job: from zero to stop seconds, no step longer than max_step_ps."""
    if not stop > 0:
        raise CharacteriseError(f"a transient must end after zero, not at {stop}")
    if not max_step_ps > 0:
        raise CharacteriseError(f"the maximum step must be above zero, not {max_step_ps} ps")
    return f"tran {min(PRINT_STEP_PS, max_step_ps):g}p {stop:.6g} 0 {max_step_ps:g}p"


def linear(first, second):
    """Delay plus transition against load, through two measured points."""
    (load_a, value_a), (load_b, value_b) = first, second
    slope = (value_b - value_a) / (load_b - load_a)
    return lambda load: max(value_a, value_a + slope * (load - load_a))


def deck_head(cell, netlist, corner, title):
    return spice.deck_head(title, corner, netlist, cell.name, cell.ports)


def per_output(cell, name, output):
    """A deck name that one output has for itself; a cell of one output keeps the bare name of its earlier decks."""
    return name if len(cell.outputs) == 1 else f"{name}_{output.lower()}"


def check_netlist(cell, netlist):
    """The subckt must take the deck's ports in order, and hold the node of every stored bit."""
    try:
        model = switchlevel.read(netlist, cell.name)
    except switchlevel.NetlistError as error:
        raise CharacteriseError(f"{cell.name}: {error}") from None
    if [port.lower() for port in model.ports] != [port.lower() for port in cell.ports]:
        raise CharacteriseError(f"{netlist}: subckt {cell.name} has ports {' '.join(model.ports)}, "
                                f"the decks connect {' '.join(cell.ports)}")
    if cell.stateful:
        nets = {net.lower() for net in model.nets}
        missing = [node for node in cell.nodes if node.lower() not in nets]
        if missing:
            raise CharacteriseError(f"{netlist}: subckt {cell.name} has no node {', '.join(missing)} "
                                    f"to set the stored state on")


@dataclass
class Point:
    slew_ns: float
    load_pf: float
    delay_ns: float = 0.0
    transition_ns: float = 0.0
    energy_pj: float = 0.0
    pin_charge_pc: float = 0.0
    # the window scale that the point's deck ran at (window_ns)
    scale: float = 1.0


class Characteriser:
    def __init__(self, cell, netlist, corner_name, work, jobs=1, slews=SLEWS_NS, loads=LOADS_PF):
        self.cell = cell
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}")
        self.corner = spice.corner(corner_name)
        self.work = Path(work)
        self.jobs = jobs
        check_grid(slews, loads)
        self.estimates = {}
        self.slews = tuple(slews)
        self.loads = tuple(loads)
        self.runs = 0
        # (a pin's arcs in run order, (slew, load)) -> that point's row of Points
        self.done = {}
        self.passes = 0

    def run(self, deck, name, expected):
        output = spice.run(deck, self.work / name, name)
        self.runs += 1
        return spice.figures(output, expected)

    def transient_deck(self, name, jobs, max_step_ps=None):
        """One deck that runs a transient per job; a job is (load, sequence, marks)."""
        max_step_ps = MAX_STEP_PS if max_step_ps is None else max_step_ps
        vdd = self.corner.vdd
        first_sequence = jobs[0][1]
        lines = deck_head(self.cell, self.netlist, self.corner, f"{name} at {self.corner.name}")
        lines += first_sequence.sources()
        loads = [(per_output(self.cell, "cload", output), output.lower()) for output in self.cell.outputs]
        # each load hangs from a meter, so that the charge it takes is measured on the same time points as the supply's
        for load, out in loads:
            lines += [f"{load} {out}_load 0 1f", f"{meter(self.cell, out)} {out} {out}_load 0"]
        lines += [f".option {OPTIONS} abstol={vdd * 1e-9:.3g}", ".control"]
        expected = []
        for index, (load_pf, sequence, marks) in enumerate(jobs):
            if index:
                lines += sequence.alters()
            lines += [f"alter {load} = {load_pf * 1e-12:.6g}" for load, _ in loads]
            stop = sequence.time
            lines.append(tran_line(stop, max_step_ps))
            for mark_index, (arc, start, end, window_end) in enumerate(marks):
                tag = f"{index}_{mark_index}"
                lines += self.measure_lines(tag, arc, start, end, window_end)
                expected += figures_of(self.cell, arc, tag)
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", expected

    def measure_lines(self, tag, arc, start, end, stop):
        pin = arc.pin.lower()
        if arc.output is None:
            return [f"meas tran pin_{tag} integ i(v{pin}) from={start:.6g} to={end:.6g}"]
        vdd = self.corner.vdd
        out = arc.output.lower()
        half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
        first, second = (low, high) if arc.output_edge == "rise" else (high, low)
        after = f"td={start:.6g}"
        return [
            f"meas tran delay_{tag} trig v({pin}) val={half:.6g} {arc.input_edge}=1 {after} "
            f"targ v({out}) val={half:.6g} {arc.output_edge}=1 {after}",
            f"meas tran slew_{tag} trig v({out}) val={first:.6g} {arc.output_edge}=1 {after} "
            f"targ v({out}) val={second:.6g} {arc.output_edge}=1 {after}",
            f"meas tran charge_{tag} integ i(vvdd) from={start:.6g} to={stop:.6g}",
            f"meas tran pin_{tag} integ i(v{pin}) from={start:.6g} to={end:.6g}",
        ] + [f"meas tran load_{tag}_{output.lower()} integ i({meter(self.cell, output)}) from={start:.6g} to={stop:.6g}"
             for output in rising_outputs(self.cell, arc)]

    def sequence(self, chosen, slew_ns, load_pf, scale):
        sequence = Sequence(self.cell, self.corner.vdd)
        setup = self.setup_ns(load_pf, scale)
        for arc in chosen:
            sequence.edge(arc, slew_ns, window_ns(slew_ns, load_pf, self.corner, scale, self.estimates.get(arc)), setup)
        return sequence, sequence.marks

    def setup_ns(self, load_pf, scale):
        """Wait after a setup step that switches the output: the window of the cell's slowest arc at this load.

        A setup step is driven by another pin than the measured one, and its output edge can be much
        slower (a sleep cell's X rise under its header), so the measured edge must not start on its tail.
        """
        slew = SETUP_EDGE_NS * 0.6
        return max((window_ns(slew, load_pf, self.corner, scale, estimate) for estimate in self.estimates.values()),
                   default=0.0)

    def simulate(self, name, chosen_per_job, points, max_step_ps=None, first_scale=1.0):
        """Delay, transition, energy and pin charge of each arc at each point; windows widen on a failed measure.

        The windows start at first_scale and double on each retry, up to 2 ** WINDOW_RETRIES.
        """
        first = round(math.log2(first_scale))
        if first_scale != 2.0 ** first or not 0 <= first <= WINDOW_RETRIES:
            raise CharacteriseError(f"a window scale of {first_scale} is not a power of 2 up to {2 ** WINDOW_RETRIES}")
        for attempt in range(first, WINDOW_RETRIES + 1):
            scale = 2.0 ** attempt
            jobs = []
            for (slew_ns, load_pf), chosen in zip(points, chosen_per_job):
                sequence, marks = self.sequence(chosen, slew_ns, load_pf, scale)
                jobs.append((load_pf, sequence, marks))
            deck, expected = self.transient_deck(name, jobs, max_step_ps)
            try:
                figures = self.run(deck, name, expected)
                break
            except spice.SpiceError as error:
                if attempt == WINDOW_RETRIES:
                    raise CharacteriseError(f"{self.cell.name} {self.corner.name} {name}: {error}") from None
        results = []
        for index, (load_pf, sequence, marks) in enumerate(jobs):
            row = []
            for mark_index, (arc, start, end, stop) in enumerate(marks):
                tag = f"{index}_{mark_index}"
                if arc.output is None:
                    row.append(Point(points[index][0], load_pf, pin_charge_pc=figures[f"pin_{tag}"] * 1e12, scale=scale))
                    continue
                delay = figures[f"delay_{tag}"]
                transition = figures[f"slew_{tag}"]
                if delay <= 0 or transition <= 0:
                    raise CharacteriseError(f"{self.cell.name} {name}: delay {delay} or transition {transition} is not positive")
                supplied = -figures[f"charge_{tag}"] * self.corner.vdd
                # the charge that the rising loads took, from their meters over the same window
                load_energy = sum(figures[f"load_{tag}_{output.lower()}"] for output in rising_outputs(self.cell, arc)) * self.corner.vdd
                row.append(Point(points[index][0], load_pf, delay * 1e9, transition * 1e9,
                                 (supplied - load_energy) * 1e12, figures[f"pin_{tag}"] * 1e12, scale))
            results.append(row)
        return results

    def slowest_sides(self, found):
        """The side state of each pin, edge and output with the longest delay at one grid point.

        The chosen arcs are then run at the largest load too, so that each table
        point gets a window sized to its arc's delay and transition.
        """
        pins = sorted({pin for pin, _, _ in found})

        def search_pin(pin):
            candidates = [arc for edge in ("rise", "fall") for output in self.cell.outputs
                          for arc in found.get((pin, edge, output), [])]
            rows = self.simulate(f"side_{pin}", [[arc] for arc in candidates], [SEARCH_POINT] * len(candidates))
            return [(arc, row[0]) for arc, row in zip(candidates, rows)]

        search = {}
        for measured in self.pool(search_pin, pins):
            for arc, point in measured:
                search.setdefault(arc_key(arc), []).append((arc, point))
        chosen = {key: slowest([(arc, point.delay_ns) for arc, point in measured]) for key, measured in search.items()}

        arcs_chosen = [chosen[key] for key in sorted(chosen)]
        heavy = (SEARCH_POINT[0], self.loads[-1])
        rows = self.simulate("side_loaded", [[arc] for arc in arcs_chosen], [heavy] * len(arcs_chosen))
        for arc, row in zip(arcs_chosen, rows):
            light = next(point for candidate, point in search[arc_key(arc)] if candidate is arc)
            self.estimates[arc] = linear((SEARCH_POINT[1], light.delay_ns + light.transition_ns),
                                         (heavy[1], row[0].delay_ns + row[0].transition_ns))
        delays = {key: [(arc, point.delay_ns) for arc, point in measured] for key, measured in search.items()}
        return chosen, delays

    def pool(self, work, items):
        with ThreadPoolExecutor(max_workers=max(1, self.jobs)) as executor:
            return list(executor.map(work, items))

    def orders(self, chosen, quiet=()):
        """The arcs of each pin in the order that one transient runs them: rise, then fall, then quiet edges."""
        pins = sorted({arc.pin for arc in list(chosen.values()) + list(quiet)})
        order = [(edge, output) for edge in ("rise", "fall") for output in self.cell.outputs]
        return {pin: tuple(sorted((arc for arc in chosen.values() if arc.pin == pin),
                                  key=lambda arc: order.index((arc.input_edge, arc.output)))
                           + [arc for arc in quiet if arc.pin == pin]) for pin in pins}

    def tables(self, chosen, quiet=()):
        """Every chosen arc and quiet edge of a pin in one transient per grid point, keyed by arc_key.

        A point is simulated once. A refinement pass only runs the points that it adds,
        since every point is its own transient whose sequence depends only on the point
        and the window scale. Each pin's points keep one scale: when a deck had to widen
        its windows, the pin's points at a smaller scale run again at the wider one. Each
        pin's new points are split into decks for the workers, each of at least
        MIN_DECK_POINTS points.
        """
        orders = self.orders(chosen, quiet)
        points = [(slew, load) for slew in self.slews for load in self.loads]
        for _ in range(WINDOW_RETRIES + 1):
            pieces = []
            for pin, arcs_run in orders.items():
                scale = self.scale_of(arcs_run)
                new = [point for point in points
                       if (arcs_run, point) not in self.done or self.done[(arcs_run, point)][0].scale < scale]
                if new:
                    count = max(1, min(self.jobs, len(new) // MIN_DECK_POINTS))
                    pieces += [(pin, new[index::count], scale) for index in range(count)]
            if not pieces:
                break
            self.passes += 1
            self.run_pieces(orders, pieces)
        else:
            raise CharacteriseError(f"{self.cell.name}: the window scales of a pin's points did not settle")
        found = {}
        for pin, arcs_run in orders.items():
            for position, arc in enumerate(arcs_run):
                grid = [[self.done[(arcs_run, (slew, load))][position] for load in self.loads] for slew in self.slews]
                found[arc_key(arc)] = (arc, grid)
        return found

    def scale_of(self, arcs_run):
        """The widest window scale among a pin's simulated points."""
        return max((row[0].scale for (key, _), row in self.done.items() if key == arcs_run), default=1.0)

    def run_pieces(self, orders, pieces):
        def one(numbered):
            index, (pin, part, scale) = numbered
            name = f"table_{pin}_{self.passes}_{index}"
            return pin, part, self.simulate(name, [orders[pin]] * len(part), part, first_scale=scale)

        for pin, part, results in self.pool(one, list(enumerate(pieces))):
            if len(results) != len(part):
                raise CharacteriseError(f"{self.cell.name} {pin}: {len(results)} results for {len(part)} points")
            for point, row in zip(part, results):
                self.done[(orders[pin], point)] = row

    def step_points(self):
        """The search point and the two far corners of the grid, where the step check runs."""
        slew, load = SEARCH_POINT
        if slew not in self.slews or load not in self.loads:
            raise CharacteriseError(f"the search point {SEARCH_POINT} is not a point of the tables")
        return [SEARCH_POINT, (self.slews[0], self.loads[-1]), (self.slews[-1], self.loads[0])]

    def step_check(self, chosen, quiet, measured):
        """Every arc of the tables once more at three points with REFERENCE_STEP_PS.

        The run repeats the table's transients at step_points() with the shorter maximum
        step and the pin's window scale, and each figure must agree within
        STEP_CHECK_RELATIVE or STEP_CHECK_ABSOLUTE.
        """
        points = self.step_points()
        orders = self.orders(chosen, quiet)
        missing = sorted(set(map(arc_key, (arc for arcs_run in orders.values() for arc in arcs_run))) ^ set(measured),
                         key=str)
        if missing:
            raise CharacteriseError(f"{self.cell.name}: the step check and the tables differ in arcs {missing}")

        def one(pin):
            scale = self.scale_of(orders[pin])
            return pin, self.simulate(f"step_{pin}", [orders[pin]] * len(points), points, REFERENCE_STEP_PS, scale)

        compared = []
        for pin, rows in self.pool(one, sorted(orders)):
            if len(rows) != len(points):
                raise CharacteriseError(f"{self.cell.name} {pin}: {len(rows)} step check results for {len(points)} points")
            for (slew, load), reference in zip(points, rows):
                if len(reference) != len(orders[pin]):
                    raise CharacteriseError(f"{self.cell.name} {pin}: {len(reference)} step check figures for "
                                            f"{len(orders[pin])} arcs")
                for arc, point in zip(orders[pin], reference):
                    table = measured[arc_key(arc)][1][self.slews.index(slew)][self.loads.index(load)]
                    names = ("pin_charge_pc",) if arc.output is None else ("delay_ns", "transition_ns", "energy_pj", "pin_charge_pc")
                    for name in names:
                        found = agreement(arc, name, getattr(table, name), getattr(point, name))
                        compared.append(dict(found, slew_ns=slew, load_pf=load))
        return compared

    def leakage(self):
        """Supply current of every stable state, by operating point with the outputs and stored nodes set."""
        states = stable_states(self.cell)
        vdd = self.corner.vdd
        results = []
        for index, (vector, state) in enumerate(states):
            lines = deck_head(self.cell, self.netlist, self.corner, f"leakage {index} at {self.corner.name}")
            for pin in self.cell.inputs:
                lines.append(f"v{pin.lower()} {pin.lower()} 0 {vector[pin] * vdd:g}")
            levels = self.cell.out(state)
            for output in self.cell.outputs:
                lines.append(f".nodeset v({output.lower()})={levels[output] * vdd:g}")
            if self.cell.stateful:
                for bit, node in enumerate(self.cell.nodes):
                    lines.append(f".nodeset v(xdut.{node.lower()})={vdd - ((state >> bit) & 1) * vdd:g}")
            # gate current drawn through a high input is leakage too, so every source counts
            total = " + ".join([f"-i(vvdd) * {vdd:g}"] + [f"-i(v{pin.lower()}) * {vdd:g}" for pin in self.cell.inputs if vector[pin]])
            names = {output: per_output(self.cell, "level", output) for output in self.cell.outputs}
            lines += [f".option {OPTIONS} abstol=1e-15", ".control", "op",
                      "let supply = -i(vvdd)", f"let total = {total}"]
            lines += [f"let {names[output]} = v({output.lower()})" for output in self.cell.outputs]
            lines += [f"print supply total {' '.join(names.values())}", "quit", ".endc", ".end"]
            name = f"leak_{index}"
            figures = self.run("\n".join(lines) + "\n", name, ["supply", "total", *names.values()])
            for output in self.cell.outputs:
                found = figures[names[output]]
                if abs(found - levels[output] * vdd) > 0.1 * vdd:
                    raise CharacteriseError(f"{self.cell.name}: state {vector} {state} settled with {output} "
                                            f"at {found:.3f} V")
            results.append({"inputs": vector, "state": state, "outputs": levels,
                            "current_na": figures["supply"] * 1e9, "power_pw": figures["total"] * 1e12})
        return results

    def characterise(self):
        started = time.time()
        clock = os.times()
        check_netlist(self.cell, self.netlist)
        found = arcs(self.cell)
        if not found:
            raise CharacteriseError(f"{self.cell.name}: no arc")
        quiet = quiet_edges(self.cell, found)
        chosen, search = self.slowest_sides(found)
        measured = self.tables(chosen, quiet)
        for _ in range(REFINEMENTS):
            grids = [[[getattr(point, name) for point in row] for row in grid] for arc, grid in measured.values()
                     if arc.output is not None for name in ("delay_ns", "transition_ns")]
            add_slews, add_loads = refinements(self.slews, self.loads, grids)
            if not add_slews and not add_loads:
                break
            self.slews = tuple(sorted(set(self.slews) | set(add_slews)))
            self.loads = tuple(sorted(set(self.loads) | set(add_loads)))
            measured = self.tables(chosen, quiet)
        tables = {key: item for key, item in measured.items() if item[0].output is not None}
        step_check = self.step_check(chosen, quiet, measured)
        leakage = self.leakage()

        # a pin edge that several outputs follow is averaged over all of their tables
        charges = {}
        for arc, grid in measured.values():
            charge = [abs(point.pin_charge_pc) for row in grid for point in row]
            charges.setdefault((arc.pin, arc.input_edge), []).append(charge)
        capacitance = {}
        for (pin, edge), grids in charges.items():
            values = [charge for grid in grids for charge in grid]
            entry = capacitance.setdefault(pin, {})
            entry[edge] = sum(values) / len(values) / self.corner.vdd
            for grid in grids:
                entry.setdefault("range", []).extend([min(grid) / self.corner.vdd, max(grid) / self.corner.vdd])
        result = {
            "cell": self.cell.name,
            "corner": self.corner.name,
            "process": self.corner.process,
            "vdd": self.corner.vdd,
            "temperature": self.corner.temp,
            "netlist": str(self.netlist),
            "slews_ns": list(self.slews),
            "loads_pf": list(self.loads),
            "arcs": [],
            "side_search": [],
            "capacitance_pf": {},
            "leakage": leakage,
            "step_check": step_check,
            "ngspice_runs": self.runs,
            "cpu_seconds": round(sum(os.times()[2:4]) - sum(clock[2:4]), 1),
            "wall_seconds": round(time.time() - started, 1),
        }
        for (pin, edge, output), candidates in sorted(search.items()):
            for arc, delay in candidates:
                result["side_search"].append({"pin": pin, "input_edge": edge, "output": output, "from": arc.label(),
                                              "state": arc.state, "delay_ns": delay,
                                              "chosen": arc is chosen[(pin, edge, output)]})
        for (pin, edge, output), (arc, grid) in sorted(tables.items()):
            result["arcs"].append({
                "pin": pin,
                "output": output,
                "input_edge": edge,
                "output_edge": arc.output_edge,
                "from": arc.label(),
                "state": arc.state,
                "delay_ns": [[point.delay_ns for point in row] for row in grid],
                "transition_ns": [[point.transition_ns for point in row] for row in grid],
                "energy_pj": [[point.energy_pj for point in row] for row in grid],
            })
        for pin, values in sorted(capacitance.items()):
            low, high = min(values["range"]), max(values["range"])
            # the middle of the measured range by ratio, since pin capacitance is judged by a factor
            result["capacitance_pf"][pin] = {
                "rise": values.get("rise", 0.0),
                "fall": values.get("fall", 0.0),
                "range": [low, high],
                "value": (low * high) ** 0.5,
            }
        return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.characterise",
                                     description="Characterise one cell at one corner in ngspice and write its record.")
    parser.add_argument("--cell", required=True, help="cell, an entry of the file or a kit cell")
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS), help="corner of the runs")
    parser.add_argument("--netlist", required=True, help="netlist to simulate, the one that signoff extract writes")
    parser.add_argument("--out", required=True, help="record to write, CELL.CORNER.json")
    parser.add_argument("--work", default="build/characterise", help="folder for the decks and logs (default: build/characterise)")
    parser.add_argument("--cells", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (default: the CPU count)")
    args = parser.parse_args(argv)
    try:
        cell = behaviour(args.cell, args.cells)
        result = Characteriser(cell, args.netlist, args.corner, Path(args.work) / args.cell / args.corner, args.jobs).characterise()
    except (CharacteriseError, spice.SpiceError, entries.EntryError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"{args.cell} {args.corner}: {len(result['arcs'])} arc tables, {result['ngspice_runs']} ngspice runs, "
          f"{result['cpu_seconds']} s CPU, {result['wall_seconds']} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
