import itertools

NODE = "IQ"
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


def require_threshold(entry):
    if entry.kind != "thmn":
        raise FunctionError(entry.name, f"kind '{entry.kind}' has no function model yet (only thmn is built)")


def gate_name(entry):
    name = f"TH{entry.m}{entry.n}"
    heavy = [str(weight) for weight in entry.weights if weight > 1]
    return name + ("w" + "".join(heavy) if heavy else "")


def describe(entry):
    require_threshold(entry)
    parts = [f"{STRUCTURES[entry.variant]} {gate_name(entry)}", RELEASES[entry.variant]]
    if entry.has_reset:
        parts.append("RESET_B low forces NULL")
    if entry.has_sleep:
        parts.append("SLEEP high forces NULL")
    if entry.inverted:
        parts.append("inverted output")
    return ", ".join(parts)


def is_stateful(entry):
    require_threshold(entry)
    return entry.variant != "smtncl"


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


def next_state(entry, inputs, state):
    require_threshold(entry)
    values = read_inputs(entry, inputs)
    if state not in (0, 1):
        raise FunctionError(entry.name, f"state {state!r}, expected 0 or 1")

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


def output(entry, state):
    require_threshold(entry)
    if state not in (0, 1):
        raise FunctionError(entry.name, f"state {state!r}, expected 0 or 1")
    return 1 - state if entry.inverted else int(state)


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


def statetable(entry):
    """Rows (input symbols, current symbol, next symbol) over entry.pins, in Liberty's L H - N."""
    require_threshold(entry)
    cubes = {}
    for vector in itertools.product((0, 1), repeat=len(entry.pins)):
        inputs = dict(zip(entry.pins, vector))
        after = (next_state(entry, inputs, 0), next_state(entry, inputs, 1))
        if after[0] == after[1]:
            symbol = "H" if after[0] else "L"
        elif after == (0, 1):
            symbol = "N"
        else:
            raise FunctionError(entry.name, f"state inverts at {inputs}")
        cubes[tuple("H" if value else "L" for value in vector)] = symbol
    _merge(cubes)

    order = {"L": 0, "H": 1, "N": 2}
    rows = sorted(cubes.items(), key=lambda row: (order[row[1]], -row[0].count("-"), row[0]))
    return [(cube, "-", after) for cube, after in rows]


def state_function(entry):
    require_threshold(entry)
    return f"!{NODE}" if entry.inverted else NODE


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


def verilog_clear(entry):
    require_threshold(entry)
    return " & ".join(f"!{pin}" for pin in entry.inputs)
