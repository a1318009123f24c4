"""The characteriser's record of one cell at one corner, read and checked once for every reader."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, entries, function, spice

EDGES = ("rise", "fall")
# energy is the supply's less the load's share and can come out below zero
TABLES = {"delay_ns": True, "transition_ns": True, "energy_pj": False}
KEYS = ("cell", "corner", "process", "vdd", "temperature", "netlist", "slews_ns", "loads_pf", "arcs", "capacitance_pf",
        "leakage")
ARC_KEYS = ("pin", "output", "input_edge", "output_edge", "from", "state", *TABLES)


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    input_edge: str
    output: str
    output_edge: str
    side: str           # the inputs before the edge, as "from" gives them
    state: int          # stored state before the edge
    levels: dict        # every output's level before the edge
    delay_ns: tuple
    transition_ns: tuple
    energy_pj: tuple


@dataclass(frozen=True)
class Capacitance:
    value: float
    rise: float
    fall: float
    low: float
    high: float


def only(outputs, what):
    """The one output of a record or leakage state, for readers that know only single-output cells."""
    if len(outputs) != 1:
        raise RecordError(f"{what} has outputs {' and '.join(outputs)}, not one")
    return next(iter(outputs))


@dataclass(frozen=True)
class Leakage:
    inputs: dict
    state: int
    outputs: dict       # output -> level
    power_pw: float
    current_na: float

    @property
    def output(self):
        return self.outputs[only(self.outputs, "a leakage state")]


@dataclass(frozen=True)
class Record:
    path: Path
    cell: str
    corner: str
    netlist: str
    pins: tuple
    outputs: tuple
    slews_ns: tuple
    loads_pf: tuple
    arcs: tuple             # in file order
    capacitance_pf: dict    # pin -> Capacitance
    leakage: tuple          # one Leakage per stable state, in the order of characterise.stable_states

    @property
    def output(self):
        return only(self.outputs, f"{self.path}: {self.cell}")


def record_path(folder, cell, corner):
    return Path(folder) / f"{cell}.{corner}.json"


class _Reader:
    def __init__(self, path):
        self.path = path

    def error(self, message):
        return RecordError(f"{self.path}: {message}")

    def number(self, value, label, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise self.error(f"{label} is {value!r}, not a finite number")
        if positive and value <= 0:
            raise self.error(f"{label} is {value}, not above 0")
        return float(value)

    def index(self, values, label):
        if not isinstance(values, list) or len(values) < 2:
            raise self.error(f"{label} needs a list of at least two points")
        numbers = tuple(self.number(value, label, positive=True) for value in values)
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            raise self.error(f"{label} does not increase strictly")
        return numbers

    def grid(self, values, rows, columns, label, positive):
        if not isinstance(values, list) or any(not isinstance(row, list) for row in values):
            raise self.error(f"{label} is not a list of rows")
        if len(values) != rows or any(len(row) != columns for row in values):
            shape = f"{len(values)} rows of {'/'.join(sorted({str(len(row)) for row in values})) or 0}"
            raise self.error(f"{label} has {shape} points, the grid is {rows} slews by {columns} loads")
        return tuple(tuple(self.number(value, label, positive) for value in row) for row in values)

    def arcs(self, raw, cell, expected, stable, rows, columns):
        """The arcs, checked against expected (characterise.arcs of the cell) and its stable states."""
        if not isinstance(raw, list):
            raise self.error("arcs is not a list")
        single = len(cell.outputs) == 1

        def named(pin, edge, output):
            # one output needs no naming, and keeps the messages of single-output records
            return f"{pin} {edge}" if single else f"{pin} {edge} to {output}"

        found, senses = [], set()
        for number, arc in enumerate(raw, 1):
            label = f"arc {number}"
            if not isinstance(arc, dict):
                raise self.error(f"{label} is not an object")
            missing = [key for key in ARC_KEYS if key not in arc]
            if missing:
                raise self.error(f"{label} has no {', '.join(missing)}")
            pin, input_edge, output, output_edge = arc["pin"], arc["input_edge"], arc["output"], arc["output_edge"]
            label = f"arc {pin} {input_edge}"
            if pin not in cell.inputs:
                raise self.error(f"{label}: {cell.name} has no input {pin!r}")
            if output not in cell.outputs:
                known = f"the output is {cell.outputs[0]}" if single else f"the outputs are {' and '.join(cell.outputs)}"
                raise self.error(f"{label} drives {output!r}, {known}")
            label = f"arc {named(pin, input_edge, output)}"
            if input_edge not in EDGES or output_edge not in EDGES:
                raise self.error(f"{label}: edges must be rise or fall, not {input_edge!r} to {output_edge!r}")
            if any((known.pin, known.input_edge, known.output) == (pin, input_edge, output) for known in found):
                raise self.error(f"{label}: a second arc from {named(pin, input_edge, output)}")

            # both edges of a pin reach different edges of an output, which gives the pin one sense to it
            if (pin, output, output_edge) in senses:
                raise self.error(f"{label}: a second arc to {output} {output_edge}")
            senses.add((pin, output, output_edge))
            if not isinstance(arc["from"], str):
                raise self.error(f"{label} starts from {arc['from']!r}, not a list of input levels")
            if isinstance(arc["state"], bool) or arc["state"] not in cell.states:
                raise self.error(f"{label} starts from state {arc['state']!r}, not {state_range(cell)}")
            tables = {key: self.grid(arc[key], rows, columns, f"{label} {key}", positive)
                      for key, positive in TABLES.items()}
            state = int(arc["state"])
            found.append(Arc(pin, input_edge, output, output_edge, arc["from"], state, cell.out(state), **tables))

        present = {(arc.pin, arc.input_edge, arc.output) for arc in found}
        missing = sorted(set(expected) - present)
        if missing:
            raise self.error(f"no arc from {', '.join(named(*key) for key in missing)}")
        extra = sorted(present - set(expected))
        if extra:
            switched = cell.outputs[0] if single else "its output"
            raise self.error(f"arc {', '.join(named(*key) for key in extra)} does not switch {switched} "
                             f"in the function path")

        # an arc starts from a legal stable state; whether it is the side state of that very arc is left to the
        # crosscheck, which compares it with its own decks
        legal = {(" ".join(f"{pin}={vector[pin]}" for pin in sorted(vector)), state) for vector, state in stable}
        for arc in found:
            if (arc.side, arc.state) not in legal:
                raise self.error(f"arc {named(arc.pin, arc.input_edge, arc.output)} starts from '{arc.side}' state "
                                 f"{arc.state}, which is no legal stable state of the function path")
        return tuple(found)

    def capacitance(self, table, cell):
        if not isinstance(table, dict):
            raise self.error("capacitance_pf is not an object")
        unknown = sorted(set(table) - set(cell.inputs))
        if unknown:
            raise self.error(f"capacitance of unknown pin {', '.join(unknown)}")
        found = {}
        for pin in cell.inputs:
            values = table.get(pin)
            if not isinstance(values, dict):
                raise self.error(f"no capacitance for {pin}")
            value, rise, fall = (self.number(values.get(key), f"capacitance of {pin} {key}", positive=True)
                                 for key in ("value", "rise", "fall"))
            span = values.get("range")
            if not isinstance(span, list) or len(span) != 2:
                raise self.error(f"capacitance range of {pin} is {span!r}, not [low, high]")
            low, high = (self.number(item, f"capacitance range of {pin}", positive=True) for item in span)
            if not low <= value <= high:
                raise self.error(f"capacitance of {pin} ({value:g} pF) lies outside its range {low:g} to {high:g} pF")
            found[pin] = Capacitance(value, rise, fall, low, high)
        return found

    def leakage(self, raw, cell, stable):
        if not isinstance(raw, list):
            raise self.error("leakage is not a list")
        single = len(cell.outputs) == 1
        found = {}
        for number, item in enumerate(raw, 1):
            if not isinstance(item, dict) or not isinstance(item.get("inputs"), dict):
                raise self.error(f"leakage state {number} has no inputs")
            inputs, state = item["inputs"], item.get("state")
            levels = [inputs.get(pin) for pin in cell.inputs]
            if (sorted(inputs) != sorted(cell.inputs) or any(level not in (0, 1) for level in levels)
                    or isinstance(state, bool) or state not in cell.states):
                stored = "the state" if single else f"a state of {state_range(cell)}"
                raise self.error(f"leakage state {number} is not a 0/1 value for each of {', '.join(cell.inputs)} "
                                 f"and {stored}")
            values = {pin: int(inputs[pin]) for pin in cell.inputs}
            state = int(state)
            label = state_label(cell.inputs, values, state)
            expected = cell.out(state)

            # records written before cells had two outputs give the one output's level as "output"
            if "outputs" in item:
                given = item["outputs"]
                if not isinstance(given, dict) or sorted(given) != sorted(cell.outputs):
                    raise self.error(f"leakage state {label} gives outputs {given!r}, the cell has "
                                     f"{' and '.join(cell.outputs)}")
            elif single and "output" in item:
                given = {cell.outputs[0]: item["output"]}
            else:
                raise self.error(f"leakage state {label} has no outputs")
            if any(isinstance(given[output], bool) or given[output] != expected[output] for output in cell.outputs):
                shown = " ".join(f"{output}={given[output]!r}" for output in cell.outputs)
                wanted = (str(expected[cell.outputs[0]]) if single
                          else " ".join(f"{output}={expected[output]}" for output in cell.outputs))
                raise self.error(f"leakage state {label} gives {shown}, the function path {wanted}")
            if label in found:
                raise self.error(f"leakage state {label} twice")
            found[label] = Leakage(values, state, expected,
                                   self.number(item.get("power_pw"), f"leakage power of {label}", positive=True),
                                   self.number(item.get("current_na"), f"leakage current of {label}"))

        expected = [state_label(cell.inputs, values, state) for values, state in stable]
        unstable = [label for label in found if label not in expected]
        if unstable:
            raise self.error(f"leakage state {', '.join(unstable)} is not stable")
        missing = [label for label in expected if label not in found]
        if missing:
            raise self.error(f"no leakage for stable state {', '.join(missing)}")
        return tuple(found[label] for label in expected)


def state_range(cell):
    return "0 or 1" if len(cell.states) == 2 else f"0 to {cell.states[-1]}"


def state_label(pins, values, state):
    return " ".join(f"{pin}={values[pin]}" for pin in pins) + f" state={state}"


def load(folder, cell, corner, cells_path="cells.toml"):
    """One record, checked against the corner and against the cell's function path."""
    path = record_path(folder, cell, corner)
    reader = _Reader(path)
    if not path.is_file():
        raise reader.error(f"characterisation missing (run ncl.characterise for {cell} at {corner})")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise reader.error(f"not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise reader.error("not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise reader.error(f"no {', '.join(missing)}")

    # cell and corner
    if data["cell"] != cell:
        raise reader.error(f"cell is {data['cell']!r}, expected {cell}")
    if data["corner"] != corner:
        raise reader.error(f"corner is {data['corner']!r}, expected {corner}")
    if corner not in spice.CORNERS:
        raise reader.error(f"corner {corner} is not one of {', '.join(spice.CORNERS)}")
    process, vdd, temperature = spice.CORNERS[corner]
    if data["process"] != process:
        raise reader.error(f"process is {data['process']!r}, corner {corner} needs {process}")
    for key, expected in (("vdd", vdd), ("temperature", temperature)):
        value = reader.number(data[key], key)
        if abs(value - expected) > 1e-9:
            raise reader.error(f"{key} is {value:g}, corner {corner} needs {expected:g}")
    if not isinstance(data["netlist"], str):
        raise reader.error(f"netlist is {data['netlist']!r}, not a path")

    # what the function path expects
    try:
        behaviour = characterise.behaviour(cell, cells_path)
        expected = characterise.arcs(behaviour)
        stable = characterise.stable_states(behaviour)
    except (entries.EntryError, function.FunctionError, characterise.CharacteriseError, OSError) as error:
        raise reader.error(f"cannot check it against the function path of {cell}: {error}") from None

    # tables
    slews = reader.index(data["slews_ns"], "slews_ns")
    loads = reader.index(data["loads_pf"], "loads_pf")
    arcs = reader.arcs(data["arcs"], behaviour, expected, stable, len(slews), len(loads))
    capacitance = reader.capacitance(data["capacitance_pf"], behaviour)
    leakage = reader.leakage(data["leakage"], behaviour, stable)
    return Record(path, cell, corner, data["netlist"], behaviour.inputs, behaviour.outputs, slews, loads, arcs,
                  capacitance, leakage)
