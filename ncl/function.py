import dataclasses
import itertools

from .entries import DREG_ACKNOWLEDGE, DREG_RAILS, MUTEX_PAIRS

NODE = "IQ"
MODELLED = ("thmn", "dreg", "mutex")
STRUCTURES = {
    "static": "static",
    "smtncl": "SMTNCL",
    "smtncl1": "SMTNCL1",
}
RELEASES = {
    "static": "held until every input is low",
    "smtncl": "no state while awake",
    "smtncl1": "held until SLEEP",
}


class FunctionError(ValueError):
    def __init__(self, entry, message):
        self.entry = entry
        super().__init__(f"{entry}: {message}")


def require_model(entry):
    if entry.kind not in MODELLED:
        raise FunctionError(entry.name, f"kind '{entry.kind}' has no function model yet "
                                        f"(only {' and '.join(MODELLED)} are built)")


def require_threshold(entry):
    require_model(entry)
    if entry.kind != "thmn":
        raise FunctionError(entry.name, f"kind '{entry.kind}' is not a single threshold gate (only thmn is handled here)")


def nodes(entry):
    """Internal state nodes, node r held in bit r of a state."""
    require_model(entry)
    if entry.kind == "dreg":
        return tuple(f"{NODE}{number}" for number in range(len(DREG_RAILS)))
    if entry.kind == "mutex":
        return tuple(f"{NODE}{number + 1}" for number in range(len(MUTEX_PAIRS)))
    return (NODE,)


def states(entry):
    """Every state; a MUTEX never holds both grants."""
    if entry.kind == "mutex":
        return (0,) + tuple(1 << bit for bit in range(len(MUTEX_PAIRS)))
    return tuple(range(2 ** len(nodes(entry))))


def rail_gate(entry):
    """The threshold gate of one register rail: its data input and KI, as inputs A and B."""
    require_model(entry)
    if entry.kind != "dreg":
        raise FunctionError(entry.name, f"kind '{entry.kind}' has no rails")
    return dataclasses.replace(entry, kind="thmn")


def rail_terms(entry, data):
    """Set terms of the rail fed by data, in the register's pin names."""
    gate = rail_gate(entry)
    names = dict(zip(gate.inputs, (data, DREG_ACKNOWLEDGE)))
    return [tuple(names[pin] for pin in term) for term in set_terms(gate)]


def gate_name(entry):
    name = f"TH{entry.m}{entry.n}"
    heavy = [str(weight) for weight in entry.weights if weight > 1]
    return name + ("w" + "".join(heavy) if heavy else "")


def describe(entry):
    require_model(entry)
    if entry.kind == "mutex":
        return ("two-way mutual exclusion element: a grant follows its request while the other grant is low, and a "
                "request that meets the other grant waits for it to fall")
    if entry.kind == "dreg":
        rails = " and ".join(f"{data} with {DREG_ACKNOWLEDGE} sets {output}" for data, output in DREG_RAILS)
        gate = f"{STRUCTURES[entry.variant]} {gate_name(rail_gate(entry))}"
        return f"dual-rail register bit, one {gate} per rail ({rails}), {RELEASES[entry.variant]}, SLEEP high forces NULL"
    parts = [f"{STRUCTURES[entry.variant]} {gate_name(entry)}", RELEASES[entry.variant]]
    if entry.has_reset:
        parts.append("RESET_B low forces NULL")
    if entry.has_sleep:
        parts.append("SLEEP high forces NULL")
    if entry.inverted:
        parts.append("inverted output")
    return ", ".join(parts)


def is_stateful(entry):
    require_model(entry)
    return entry.kind in ("dreg", "mutex") or entry.variant != "smtncl"


def set_terms(entry):
    """Smallest groups of inputs whose weights reach the threshold."""
    require_threshold(entry)
    weight = dict(zip(entry.inputs, entry.weights))
    terms = []
    for size in range(1, entry.n + 1):
        for group in itertools.combinations(entry.inputs, size):
            if sum(weight[pin] for pin in group) < entry.m:
                continue
            if any(set(term) <= set(group) for term in terms):
                continue
            terms.append(group)
    return terms


def read_inputs(entry, inputs):
    missing = [pin for pin in entry.pins if pin not in inputs]
    if missing:
        raise FunctionError(entry.name, f"no value for {', '.join(missing)}")
    unknown = sorted(set(inputs) - set(entry.pins))
    if unknown:
        raise FunctionError(entry.name, f"no pin {', '.join(unknown)}")
    values = {}
    for pin in entry.pins:
        value = inputs[pin]
        if value not in (0, 1):
            raise FunctionError(entry.name, f"{pin} = {value!r}, expected 0 or 1")
        values[pin] = int(value)
    return values


def threshold_met(entry, values):
    count = sum(weight for pin, weight in zip(entry.inputs, entry.weights) if values[pin])
    return count >= entry.m


def check_state(entry, state):
    known = states(entry)
    if state not in known:
        expected = "0 or 1" if len(known) == 2 else f"0 to {known[-1]}"
        raise FunctionError(entry.name, f"state {state!r}, expected {expected}")
    return int(state)


def next_state(entry, inputs, state):
    """The state after inputs settle; for a dreg bit r holds rail r (Q0 is bit 0)."""
    require_model(entry)
    values = read_inputs(entry, inputs)
    state = check_state(entry, state)
    if entry.kind == "dreg":
        return _register_next(entry, values, state)
    if entry.kind == "mutex":
        return mutex_next(values, state)

    if entry.has_reset and not values["RESET_B"]:
        return 0
    if entry.has_sleep and values["SLEEP"]:
        return 0

    met = threshold_met(entry, values)
    if entry.variant == "smtncl":
        return int(met)
    if met:
        return 1
    if entry.variant == "static" and not any(values[pin] for pin in entry.inputs):
        return 0
    return int(state)


def mutex_next(values, state):
    # a grant falls with its request, then a waiting request takes the free grant; the characteriser changes
    # one request at a time, and only so that every vector has a next state does a tie from idle go to G1
    for bit, (request, _) in enumerate(MUTEX_PAIRS):
        if not values[request]:
            state &= ~(1 << bit)
    for bit, (request, _) in enumerate(MUTEX_PAIRS):
        if values[request] and not state:
            state |= 1 << bit
    return state


def _register_next(entry, values, state):
    gate = rail_gate(entry)
    after = 0
    for bit, (data, _) in enumerate(DREG_RAILS):
        inputs = dict(zip(gate.inputs, (values[data], values[DREG_ACKNOWLEDGE])), SLEEP=values["SLEEP"])
        after |= next_state(gate, inputs, (state >> bit) & 1) << bit
    return after


def output(entry, state):
    require_threshold(entry)
    state = check_state(entry, state)
    return 1 - state if entry.inverted else state


def outputs(entry, state):
    """Every output pin's level in a state."""
    require_model(entry)
    if entry.kind in ("dreg", "mutex"):
        state = check_state(entry, state)
        return {output: (state >> bit) & 1 for bit, output in enumerate(entry.outputs)}
    return {entry.output: output(entry, state)}


def related_pins(entry, pin):
    """Inputs whose change alone can move output pin, in entry.pins order."""
    if pin not in entry.outputs:
        raise FunctionError(entry.name, f"no output {pin}")
    related = []
    for candidate in entry.pins:
        for vector in itertools.product((0, 1), repeat=len(entry.pins)):
            inputs = dict(zip(entry.pins, vector))
            flipped = dict(inputs, **{candidate: 1 - inputs[candidate]})
            if any(outputs(entry, next_state(entry, inputs, state))[pin] !=
                   outputs(entry, next_state(entry, flipped, state))[pin] for state in states(entry)):
                related.append(candidate)
                break
    return related


# liberty statetable

def _merge(cubes):
    width = len(next(iter(cubes)))
    merged = True
    while merged:
        merged = False
        for position in range(width):
            pairs = {}
            for cube, after in cubes.items():
                rest = cube[:position] + cube[position + 1:]
                pairs.setdefault((rest, after), {})[cube[position]] = cube
            for (rest, after), sides in pairs.items():
                if "L" in sides and "H" in sides:
                    del cubes[sides["L"]], cubes[sides["H"]]
                    cubes[rest[:position] + ("-",) + rest[position:]] = after
                    merged = True
    return cubes


def _node_symbol(entry, inputs, bit):
    """The next-state symbol of one node, L, H or N, which exists only while the node depends on no other."""
    seen = {0: set(), 1: set()}
    for state in states(entry):
        seen[(state >> bit) & 1].add((next_state(entry, inputs, state) >> bit) & 1)
    if len(seen[0]) != 1 or len(seen[1]) != 1:
        raise FunctionError(entry.name, f"{nodes(entry)[bit]} depends on another node at {inputs}")
    after = (seen[0].pop(), seen[1].pop())
    if after[0] == after[1]:
        return "H" if after[0] else "L"
    if after == (0, 1):
        return "N"
    raise FunctionError(entry.name, f"{nodes(entry)[bit]} inverts at {inputs}")


def mutex_statetable(entry):
    """The MUTEX's rows: a grant follows its request while the other is free, both hold while both are requested,
    and a tie from idle is X, since the circuit grants either side."""
    return [
        (("L", "L"), ("-", "-"), ("L", "L")),
        (("H", "L"), ("-", "-"), ("H", "L")),
        (("L", "H"), ("-", "-"), ("L", "H")),
        (("H", "H"), ("L", "L"), ("X", "X")),
        (("H", "H"), ("H", "L"), ("N", "N")),
        (("H", "H"), ("L", "H"), ("N", "N")),
    ]


def statetable(entry):
    """Rows (input symbols, current symbols, next symbols) over entry.pins and nodes(entry), in Liberty's L H - N."""
    if entry.kind == "mutex":
        return mutex_statetable(entry)
    names = nodes(entry)
    cubes = {}
    for vector in itertools.product((0, 1), repeat=len(entry.pins)):
        inputs = dict(zip(entry.pins, vector))
        after = tuple(_node_symbol(entry, inputs, bit) for bit in range(len(names)))
        cubes[tuple("H" if value else "L" for value in vector)] = after
    _merge(cubes)

    order = {"L": 0, "H": 1, "N": 2}
    rows = sorted(cubes.items(), key=lambda row: (tuple(order[symbol] for symbol in row[1]), -row[0].count("-"), row[0]))
    return [(cube, ("-",) * len(names), after) for cube, after in rows]


def state_function(entry):
    require_threshold(entry)
    return f"!{NODE}" if entry.inverted else NODE


def state_functions(entry):
    """Each output pin's state_function."""
    if entry.kind in ("dreg", "mutex"):
        return dict(zip(entry.outputs, nodes(entry)))
    return {entry.output: state_function(entry)}


def liberty_set(entry):
    products = ["(" + "*".join(term) + ")" if len(term) > 1 else term[0] for term in set_terms(entry)]
    return "+".join(products)


def liberty_function(entry):
    """Output function of a cell without state (SMTNCL)."""
    if is_stateful(entry):
        raise FunctionError(entry.name, f"{STRUCTURES[entry.variant]} holds state and has no plain function")
    factors = []
    if entry.has_reset:
        factors.append("RESET_B")
    if entry.has_sleep:
        factors.append("!SLEEP")
    terms = set_terms(entry)
    body = liberty_set(entry)
    if factors:
        body = "*".join(factors + [f"({body})" if len(terms) > 1 else body])
    return f"!({body})" if entry.inverted else body


# verilog expressions

def verilog_set(entry):
    return " | ".join(" & ".join(term) for term in set_terms(entry))


def verilog_rail_set(entry, data):
    return " | ".join(" & ".join(term) for term in rail_terms(entry, data))


def verilog_clear(entry):
    require_threshold(entry)
    return " & ".join(f"!{pin}" for pin in entry.inputs)
