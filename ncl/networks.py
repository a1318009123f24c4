"""Transistor networks of a cell, as series-parallel trees, and their flattening into devices."""

import itertools
from dataclasses import dataclass, field

from .entries import DREG_ACKNOWLEDGE, DREG_RAILS, MUTEX_PAIRS, Entry

LENGTH = 0.13

# widths (um); the output inverter has FINGERS fingers of this width per unit of drive
FINGERS = 1
WIDTHS = {
    ("n", "inverter"): 0.74,
    ("p", "inverter"): 1.12,
    ("n", "set"): 0.64,
    ("n", "reset_b"): 0.64,
    ("p", "reset"): 0.84,
    ("p", "reset_b"): 0.42,
    ("n", "hold1"): 0.36,
    ("n", "feedback"): 0.36,
    ("p", "hold0"): 0.42,
    ("p", "feedback"): 0.42,
    ("n", "gating"): 0.74,
    ("p", "keeper"): 0.42,
    ("n", "sleep_inverter"): 0.36,
    ("p", "sleep_inverter"): 0.42,
    ("n", "sleep_pull_down"): 0.36,
    ("p", "header"): 1.12,
    ("p", "hold_gate"): 0.42,
    ("n", "feedback_inverter"): 0.36,
    ("p", "feedback_inverter"): 0.42,
    ("n", "latch"): 0.74,
    ("p", "latch"): 1.12,
    ("n", "filter"): 0.74,
    ("p", "filter"): 1.12,
}

# the leakage study's choice for SMTNCL (doc/leakage.rst): a header PMOS above the
# output inverter, and stacks of two minimum-length devices for the high-Vt roles
OUTPUT_HEADER = True
STACK = 2


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Leaf:
    gate: str
    role: str


@dataclass(frozen=True)
class Series:
    children: tuple
    fixed: bool = False


@dataclass(frozen=True)
class Parallel:
    children: tuple


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    gate: str
    drain: str
    source: str
    width: float
    length: float
    role: str

    def nodes(self):
        return (self.drain, self.source)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        found = set()
        for device in self.devices:
            found.update((device.gate, device.drain, device.source))
        return found


def series(*children, fixed=False):
    flat = []
    for child in children:
        if child is None:
            continue
        if isinstance(child, Series) and not child.fixed and not fixed:
            flat.extend(child.children)
        else:
            flat.append(child)
    if not flat:
        return None
    return flat[0] if len(flat) == 1 else Series(tuple(flat), fixed)


def parallel(*children):
    flat = []
    for child in children:
        if child is None:
            continue
        if isinstance(child, Parallel):
            flat.extend(child.children)
        else:
            flat.append(child)
    if not flat:
        return None
    return flat[0] if len(flat) == 1 else Parallel(tuple(flat))


ALWAYS = "always"


def threshold(m, inputs, role):
    """Conducts when the weights of the conducting inputs add up to m or more."""
    if m <= 0:
        return ALWAYS
    if sum(weight for _, weight in inputs) < m:
        return None
    (gate, weight), rest = inputs[0], inputs[1:]
    with_first = threshold(m - weight, rest, role)
    leaf = Leaf(gate, role)
    taken = leaf if with_first is ALWAYS else (series(leaf, with_first) if with_first is not None else None)
    without_first = threshold(m, rest, role)
    if without_first is ALWAYS:
        raise NetworkError("threshold network reduced to a short")
    return parallel(taken, without_first)


def dual(tree, role):
    if isinstance(tree, Leaf):
        return Leaf(tree.gate, role)
    if isinstance(tree, Series):
        return parallel(*(dual(child, role) for child in tree.children))
    return series(*(dual(child, role) for child in tree.children))


def count(tree):
    if isinstance(tree, Leaf):
        return 1
    return sum(count(child) for child in tree.children)


@dataclass
class Networks:
    """The N-side and P-side trees of each stage, between a rail and an output node."""

    entry: Entry
    stages: list  # (output node, pull-down tree, pull-up tree[, bottom node by polarity])
    groups: list = None  # stage outputs placed side by side, left to right


def require_built(entry, variants):
    if entry.variant not in variants:
        raise NetworkError(f"{entry.name}: variant '{entry.variant}' has no generator yet")
    if entry.kind != "thmn":
        raise NetworkError(f"{entry.name}: kind '{entry.kind}' has no generator yet")
    if entry.inverted and entry.variant != "static":
        raise NetworkError(f"{entry.name}: inverted outputs of variant '{entry.variant}' have no generator yet")
    if entry.inverted and entry.drive > 1:
        raise NetworkError(f"{entry.name}: an inverted output is the node N itself, so drive {entry.drive} has no generator yet")


def output_fingers(entry, node="N"):
    return [Leaf(node, "inverter") for _ in range(FINGERS * entry.drive)]


def stack(gate, role):
    return series(*(Leaf(gate, role) for _ in range(STACK)), fixed=True)


def set_network(entry):
    weighted = list(zip(entry.inputs, entry.weights))
    set_tree = threshold(entry.m, weighted, "set")
    if set_tree is None or set_tree is ALWAYS:
        raise NetworkError(f"{entry.name}: threshold {entry.m} gives no set network")
    return set_tree


def static_networks(entry):
    require_built(entry, ("static",))
    set_tree = set_network(entry)
    hold0 = dual(set_tree, "hold0")
    reset = series(*(Leaf(gate, "reset") for gate in entry.inputs))
    hold1 = parallel(*(Leaf(gate, "hold1") for gate in entry.inputs))

    # an inverted output is the node N itself, and X stays inside to gate the feedback
    node, output = (entry.output, "X") if entry.inverted else ("N", entry.output)
    feedback_n = Leaf(output, "feedback")
    feedback_p = Leaf(output, "feedback")
    keep_low = parallel(set_tree, series(hold1, feedback_n))
    pull_up = parallel(reset, series(hold0, feedback_p))
    if entry.has_reset:
        pull_down = series(keep_low, Leaf("RESET_B", "reset_b"), fixed=True)
        pull_up = parallel(pull_up, Leaf("RESET_B", "reset_b"))
    else:
        pull_down = keep_low
    if entry.inverted:
        inverter = Leaf(node, "feedback_inverter")
        return Networks(entry, [(node, pull_down, pull_up), (output, inverter, inverter)])
    fingers = output_fingers(entry)
    stages = [
        ("N", pull_down, pull_up),
        (output, parallel(*fingers), parallel(*fingers)),
    ]
    return Networks(entry, stages)


def sleep_output(entry, node, output):
    """Output stage of a sleep gate: inverter under the header, and a pull-down on SLEEP."""
    fingers = output_fingers(entry, node)
    return (output, parallel(*fingers, Leaf("SLEEP", "sleep_pull_down")),
            series(parallel(*fingers), Leaf("SLEEP", "header"), fixed=True))


def smtncl_networks(entry, header=None):
    """SMTNCL: set gated at its foot by SLEEP_B, hold0 its exact complement, N kept high and X pulled low in sleep."""
    require_built(entry, ("smtncl",))
    if entry.has_reset:
        raise NetworkError(f"{entry.name}: an SMTNCL gate has no reset input")
    header = OUTPUT_HEADER if header is None else header
    set_tree = set_network(entry)
    hold0 = dual(set_tree, "hold0")

    # N must not float in sleep with DATA at the inputs, so a keeper holds it high
    pull_down = series(set_tree, stack("SLEEP_B", "gating"), fixed=True)
    pull_up = parallel(hold0, stack("SLEEP_B", "keeper"))
    output = sleep_output(entry, "N", entry.output)
    if not header:
        output = (entry.output, output[1], parallel(*output_fingers(entry)))
    stages = [
        ("SLEEP_B", Leaf("SLEEP", "sleep_inverter"), stack("SLEEP", "sleep_inverter")),
        ("N", pull_down, pull_up),
        output,
    ]
    return Networks(entry, stages)


def smtncl1_networks(entry):
    """SMTNCL1: SMTNCL with a feedback NMOS gated by X beside set, above the gating stack, and a PMOS gated by X
    in series with hold0 on its VDD side, so X holds through a partial NULL until sleep (design review R2)."""
    require_built(entry, ("smtncl1",))
    if entry.has_reset:
        raise NetworkError(f"{entry.name}: an SMTNCL1 gate has no reset input")
    set_tree = set_network(entry)
    hold0 = dual(set_tree, "hold0")
    output = entry.output
    pull_down = series(parallel(set_tree, Leaf(output, "feedback")), stack("SLEEP_B", "gating"), fixed=True)
    pull_up = parallel(series(hold0, Leaf(output, "hold_gate"), fixed=True), stack("SLEEP_B", "keeper"))
    stages = [
        ("SLEEP_B", Leaf("SLEEP", "sleep_inverter"), stack("SLEEP", "sleep_inverter")),
        ("N", pull_down, pull_up),
        sleep_output(entry, "N", output),
    ]
    return Networks(entry, stages)


FOOT = "FOOT"


def register_networks(entry):
    """Two SMTNCL1 TH22 rails of D and KI over one shared foot, with one SLEEP inverter.

    Each rail holds its output through a partial NULL with a feedback NMOS beside set, and
    the output-gated PMOS in series with hold0 keeps hold0 and that feedback from both
    conducting when KI falls with D still high.
    """
    if entry.kind != "dreg" or entry.variant != "smtncl1" or entry.inverted or entry.has_reset:
        raise NetworkError(f"{entry.name}: a register bit is an SMTNCL1 dreg with no reset and no inversion")
    stages = [("SLEEP_B", Leaf("SLEEP", "sleep_inverter"), stack("SLEEP", "sleep_inverter"))]
    outputs = []
    for index, (data, output) in enumerate(DREG_RAILS):
        node = f"N{index}"
        set_tree = series(Leaf(data, "set"), Leaf(DREG_ACKNOWLEDGE, "set"))
        hold0 = dual(set_tree, "hold0")
        pull_down = parallel(set_tree, Leaf(output, "feedback"))
        pull_up = parallel(series(hold0, Leaf(output, "hold_gate"), fixed=True), stack("SLEEP_B", "keeper"))
        stages.append((node, pull_down, pull_up, {"n": FOOT}))
        outputs.append(sleep_output(entry, node, output))
    stages.append((FOOT, stack("SLEEP_B", "gating"), None))
    groups = [["N0", "Q0"], ["SLEEP_B", FOOT], ["N1", "Q1"]]
    return Networks(entry, stages + outputs, groups)


def mutex_networks(entry):
    """A cross-coupled NAND latch, N1 low granting G1, and the metastability filter: each grant's inverter takes
    its PMOS source from the other latch node, so a grant rises only once the two nodes are a threshold apart."""
    if entry.kind != "mutex" or entry.drive != 1:
        raise NetworkError(f"{entry.name}: a MUTEX has drive 1 only")
    nodes = [f"N{index + 1}" for index in range(len(MUTEX_PAIRS))]
    stages = []
    for index, (request, _) in enumerate(MUTEX_PAIRS):
        other = nodes[1 - index]
        stages.append((nodes[index], series(Leaf(request, "latch"), Leaf(other, "latch"), fixed=True),
                       parallel(Leaf(request, "latch"), Leaf(other, "latch"))))
    for index, (_, grant) in enumerate(MUTEX_PAIRS):
        stages.append((grant, Leaf(nodes[index], "filter"), Leaf(nodes[index], "filter"), {"p": nodes[1 - index]}))
    return Networks(entry, stages)


def build(entry):
    if entry.kind == "mutex":
        return mutex_networks(entry)
    if entry.kind == "dreg":
        return register_networks(entry)
    if entry.variant == "smtncl":
        return smtncl_networks(entry)
    if entry.variant == "smtncl1":
        return smtncl1_networks(entry)
    return static_networks(entry)


def orderings(tree, limit=5000):
    """Every tree reached by permuting the children of free series nodes."""
    if isinstance(tree, Leaf):
        return [tree]
    options = [orderings(child, limit) for child in tree.children]
    combined = []
    for choice in itertools.product(*options):
        if isinstance(tree, Parallel):
            combined.append(Parallel(tuple(choice)))
        elif tree.fixed:
            combined.append(Series(tuple(choice), True))
        else:
            seen = set()
            for order in itertools.permutations(choice):
                if order not in seen:
                    seen.add(order)
                    combined.append(Series(tuple(order)))
        if len(combined) >= limit:
            break
    return combined[:limit]


def flatten(tree, top, bottom, polarity, namer):
    """Devices of a tree between node top (output side) and node bottom (rail side)."""
    if isinstance(tree, Leaf):
        return [(polarity, tree.gate, top, bottom, tree.role)]
    if isinstance(tree, Parallel):
        devices = []
        for child in tree.children:
            devices.extend(flatten(child, top, bottom, polarity, namer))
        return devices
    devices = []
    upper = top
    for position, child in enumerate(tree.children):
        lower = bottom if position == len(tree.children) - 1 else namer(polarity)
        devices.extend(flatten(child, upper, lower, polarity, namer))
        upper = lower
    return devices


def width_of(entry, polarity, role):
    try:
        return WIDTHS[(polarity, role)]
    except KeyError:
        raise NetworkError(f"no width for a {polarity}-device of role {role}") from None
