"""Hysteresis of each cell at switch level: every input order of its case file runs in Icarus Verilog on the
switch model of its extracted netlist, and the output after every single input change must follow the rule of
the cell's function (ncl/function.py, by variant).

The exit status is 1 when any cell misses or cannot be run. For a cell with misses the last line of its report
reads

    CELL: first miss PLACE; RISING

where PLACE is one of "on a rising step", "on a falling step with an input still high", "on a falling step to
NULL", "on a falling step while asleep", "on a reset step", "on a sleep step" or "at power-up", and RISING is
"no miss on a rising step", "1 miss on a rising step" or "N misses on rising steps". The first miss is the one
of the lowest order number, then the lowest step.

A cell without state while awake (SMTNCL) is also run on the orders in which its inputs fall while it is awake.
They are judged against its function, and the report counts those in which the plain hysteresis rule does not
hold. These are not misses.
"""

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import entries, function, spice, switchlevel
from .blocks import sampler
from .entries import DREG_ACKNOWLEDGE, DREG_RAILS, MUTEX_PAIRS

STEP_TIME = 50
QUIET = 25
# the MUTEX latch nodes are held high for this long at power-up, well inside the first quiet window
POWER_UP_TIME = 2
VVP_GUARD_SECONDS = 600
REPORT_LINES = 10

RISING = "rising step"
FALLING_HELD = "falling step with an input still high"
FALLING_NULL = "falling step to NULL"
FALLING_ASLEEP = "falling step while asleep"
RESET_STEP = "reset step"
SLEEP_STEP = "sleep step"
POWER_UP = "power-up"
PLACES = {
    RISING: "on a rising step",
    FALLING_HELD: "on a falling step with an input still high",
    FALLING_NULL: "on a falling step to NULL",
    FALLING_ASLEEP: "on a falling step while asleep",
    RESET_STEP: "on a reset step",
    SLEEP_STEP: "on a sleep step",
    POWER_UP: "at power-up",
}

ORDER_LINE = re.compile(r"(\d+)((?:\s+[+-]\S+)*)\s*$")
SAMPLE_LINE = re.compile(r"sample (\d+) (\d+) ([01xz]+) ([01xz]+) (\d+)$")
END_MARKER = "end of orders"
FINAL_MARKER = "final time reached"


class HysteresisError(RuntimeError):
    pass


@dataclass(frozen=True)
class Order:
    number: int
    steps: tuple


@dataclass(frozen=True)
class Miss:
    order: int
    step: int
    change: str
    kind: str
    expected: str
    seen: str
    output: str = ""


@dataclass
class Result:
    cell: str
    orders: int
    changes: int
    longest_settle: int
    final_time: int
    misses: list = field(default_factory=list)
    vvp_seconds: float = 0.0
    outside_plain: tuple = None  # (awake orders outside the plain rule, awake orders, reason)


# rule of each variant

def weight_high(entry, values):
    return sum(weight for pin, weight in zip(entry.inputs, entry.weights) if values[pin])


def static_next(entry, values, state):
    if entry.has_reset and not values["RESET_B"]:
        return 0
    if weight_high(entry, values) >= entry.m:
        return 1
    if not any(values[pin] for pin in entry.inputs):
        return 0
    return state


def smtncl_next(entry, values, state):
    if entry.has_reset and not values["RESET_B"]:
        return 0
    if values["SLEEP"]:
        return 0
    return int(weight_high(entry, values) >= entry.m)


def register_next(entry, values, state):
    """Bit r holds rail r: SLEEP clears it, Dr with KI sets it, and otherwise it holds."""
    after = 0
    for bit, (data, _) in enumerate(DREG_RAILS):
        if values["SLEEP"]:
            level = 0
        elif values[data] and values[DREG_ACKNOWLEDGE]:
            level = 1
        else:
            level = (state >> bit) & 1
        after |= level << bit
    return after


def mutex_next(entry, values, state):
    """Bit r holds grant r, as in the function path. The orders change one request at a time, so a tie never
    comes up."""
    return function.mutex_next(values, state)


RULES = {"static": static_next, "smtncl": smtncl_next}
PLAIN_RULE = static_next


def rule(entry):
    if entry.kind == "dreg":
        return register_next
    if entry.kind == "mutex":
        return mutex_next
    if entry.kind != "thmn":
        raise HysteresisError(f"{entry.name}: kind {entry.kind} has no hysteresis rule")
    if entry.variant not in RULES:
        raise HysteresisError(f"{entry.name}: variant {entry.variant} has no hysteresis rule yet")
    return RULES[entry.variant]


def start(entry):
    values = {pin: 0 for pin in entry.pins}
    if entry.has_reset:
        values["RESET_B"] = 1

    # a register bit holds at NULL while awake, so only sleep gives it a known state at power-up
    if entry.kind == "dreg":
        values["SLEEP"] = 1
    return values


def change(values, step):
    pin, level = step[1:], int(step[0] == "+")
    return {**values, pin: level}


def walk(entry, steps, next_state=None):
    """(values, state) at power-up and after each step, by the cell's own rule unless another is given."""
    next_state = next_state or rule(entry)
    values = start(entry)
    states = [(values, next_state(entry, values, 0))]
    for step in steps:
        values = change(values, step)
        states.append((values, next_state(entry, values, states[-1][1])))
    return states


def output_text(entry, state):
    """The outputs of a state as the bench prints them, in entry.outputs order."""
    if entry.kind in ("dreg", "mutex"):
        return "".join(str((state >> bit) & 1) for bit in range(len(entry.outputs)))
    return str(state ^ int(entry.inverted))


def output_label(entry, text):
    return " ".join(f"{pin}={level}" for pin, level in zip(entry.outputs, text))


def expected_outputs(entry, steps, next_state=None):
    return [output_text(entry, state) for _, state in walk(entry, steps, next_state)]


def step_kind(entry, steps, index):
    if index == 0:
        return POWER_UP
    step = steps[index - 1]
    if step[1:] == "RESET_B":
        return RESET_STEP
    if step[1:] == "SLEEP" and entry.has_sleep:
        return SLEEP_STEP
    if step[1:] not in entry.inputs:
        raise HysteresisError(f"{entry.name}: no step kind for {step}")
    if step[0] == "+":
        return RISING
    values = walk(entry, steps[:index])[-1][0]
    if entry.has_sleep and values["SLEEP"]:
        return FALLING_ASLEEP
    return FALLING_HELD if any(values[pin] for pin in entry.inputs) else FALLING_NULL


# case files

def read_cases(path, entry):
    path = Path(path)
    if not path.is_file():
        raise HysteresisError(f"no case file {path}")
    orders, seen_cell, pins = [], False, None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        where = f"{path}:{number}"
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if words[0] == "cell":
            if words[1:] != [entry.name]:
                raise HysteresisError(f"{where}: case file is for {' '.join(words[1:])}, not {entry.name}")
            seen_cell = True
            continue
        if words[0] == "pins":
            unknown = [pin for pin in words[1:] if pin not in entry.pins]
            if unknown:
                raise HysteresisError(f"{where}: {unknown[0]} is not a pin of {entry.name}")
            if words[1:] != list(entry.pins):
                raise HysteresisError(f"{where}: pins {' '.join(words[1:])}, {entry.name} has {' '.join(entry.pins)}")
            pins = words[1:]
            continue
        match = ORDER_LINE.match(text)
        if not match:
            raise HysteresisError(f"{where}: cannot parse: {text}")
        if not seen_cell or pins is None:
            raise HysteresisError(f"{where}: order before the cell and pins lines")
        steps = tuple(match[2].split())
        values = start(entry)
        for step in steps:
            if step[1:] not in entry.pins:
                raise HysteresisError(f"{where}: {step[1:]} is not a pin of {entry.name}")
            if values[step[1:]] == int(step[0] == "+"):
                raise HysteresisError(f"{where}: {step} changes nothing")
            values = change(values, step)
        order = Order(int(match[1]), steps)
        if orders and order.number <= orders[-1].number:
            raise HysteresisError(f"{where}: order {order.number} after order {orders[-1].number}")
        orders.append(order)
    if not orders:
        raise HysteresisError(f"{path}: no orders")
    return orders


def read_listed(path):
    """Known misses as a set of (cell, order number, step, output seen)."""
    listed = set()
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 4 or not words[1].isdigit() or not words[2].isdigit() or words[3] not in ("0", "1", "x", "z"):
            raise HysteresisError(f"{path}:{number}: expected a cell, an order number, a step and the output seen, got: {text}")
        listed.add((words[0], int(words[1]), int(words[2]), words[3]))
    return listed


# bench

def check_ports(entry, model, source):
    pins = {pin.lower() for pin in [*entry.outputs, *entry.pins]}
    found = {port.lower() for port in model.signals}
    if found != pins:
        raise HysteresisError(f"{source}: ports {' '.join(model.signals)}, {entry.name} has {' '.join(entry.outputs)} {' '.join(entry.pins)}")


def final_time(orders):
    return (max(len(order.steps) for order in orders) + 2) * STEP_TIME


def power_up(entry, model, prefix):
    """A MUTEX's latch nodes set high at power-up and released. With both nodes x each node's path to VSS
    through the filter looks open, so the model never leaves x, while the circuit with both requests low has
    the one state with both nodes high."""
    if entry.kind != "mutex":
        return []
    latch = [net for net in model.nets if net.lower() in {f"n{bit + 1}" for bit in range(len(MUTEX_PAIRS))}]
    if len(latch) != len(MUTEX_PAIRS):
        raise HysteresisError(f"{entry.name}: latch nodes N1 and N2 are not both in the netlist")
    nodes = [f"{prefix}.{switchlevel.escaped(net)}" for net in latch]
    return ["  initial begin", *(f"    force {node} = 1'b1;" for node in nodes), f"    #{POWER_UP_TIME}",
            *(f"    release {node};" for node in nodes), "  end"]


def bench(entry, model, orders):
    """One instance per order, all run side by side, so no order starts from the state another one left."""
    spelling = {port.lower(): port for port in model.signals}
    lines = ["module bench;", "  integer finished = 0;", ""]
    for order in orders:
        prefix = f"o{order.number}"
        drive = {pin: f"{prefix}_{pin}" for pin in entry.pins}
        net = {pin: f"{prefix}_{pin}_net" for pin in entry.pins}
        net.update({output: f"{prefix}_{output}" for output in entry.outputs})
        values = start(entry)
        connections = ", ".join(f".{switchlevel.identifier(spelling[pin.lower()])}({net[pin]})" for pin in net)
        shown = ", ".join(net[pin] for pin in entry.pins)
        outputs = ", ".join(net[output] for output in entry.outputs)
        sample = f'$display("sample {order.number} {{step}} {"%b" * len(entry.pins)} {"%b" * len(entry.outputs)} %0t", ' \
                 f'{shown}, {outputs}, $time - {prefix}.{switchlevel.CHANGE_TIME});'
        lines += [
            f"  reg {', '.join(f'{drive[pin]} = {values[pin]}' for pin in entry.pins)};",
            f"  wire {', '.join(f'{net[pin]} = {drive[pin]}' for pin in entry.pins)};",
            f"  wire {outputs};",
            f"  {model.cell} {prefix} ({connections});",
        ]
        lines += power_up(entry, model, prefix)
        lines += [
            "  initial begin",
            f"    #{STEP_TIME} {sample.format(step=0)}",
        ]
        for index, step in enumerate(order.steps, start=1):
            lines.append(f"    {drive[step[1:]]} = {int(step[0] == '+')};")
            lines.append(f"    #{STEP_TIME} {sample.format(step=index)}")
        lines += ["    finished = finished + 1;", "  end", ""]
    lines += [
        "  initial begin",
        f"    wait (finished == {len(orders)});",
        f'    $display("{END_MARKER}");',
        "    $finish(0);",
        "  end",
        "",
        "  initial begin",
        f"    #{final_time(orders)};",
        f'    $display("{FINAL_MARKER}");',
        "    $finish(0);",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def tool(command, folder, log, guard=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=guard)
    except FileNotFoundError:
        raise HysteresisError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise HysteresisError(f"{command[0]} was still running after the {guard} s guard") from None
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def parse_samples(text, entry, orders):
    """Output and quiet time of every (order, step); anything missing, doubled or unparsed fails."""
    samples, ended = {}, False
    for line in text.splitlines():
        if line == END_MARKER:
            ended = True
            continue
        if line == FINAL_MARKER:
            raise HysteresisError("the run reached its final time before every order finished")
        match = SAMPLE_LINE.match(line)
        if not match:
            raise HysteresisError(f"unparsed line from vvp: {line}")
        key = (int(match[1]), int(match[2]))
        if key in samples:
            raise HysteresisError(f"order {key[0]} step {key[1]} sampled twice")
        if len(match[4]) != len(entry.outputs):
            raise HysteresisError(f"order {key[0]} step {key[1]}: {len(match[4])} outputs sampled, {entry.name} has {len(entry.outputs)}")
        samples[key] = (match[3], match[4], int(match[5]))
    if not ended:
        raise HysteresisError("vvp did not print its end marker")

    for order in orders:
        for index, (values, _) in enumerate(walk(entry, order.steps)):
            if (order.number, index) not in samples:
                raise HysteresisError(f"order {order.number} step {index} was not sampled")
            driven = "".join(str(values[pin]) for pin in entry.pins)
            if samples[order.number, index][0] != driven:
                raise HysteresisError(f"order {order.number} step {index}: bench drove {samples[order.number, index][0]}, not {driven}")
    extra = set(samples) - {(order.number, index) for order in orders for index in range(len(order.steps) + 1)}
    if extra:
        raise HysteresisError(f"sample of unknown order {min(extra)[0]} step {min(extra)[1]}")
    return {key: (output, quiet) for key, (_, output, quiet) in samples.items()}


def simulate(entry, model, orders, folder, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("model.v", "bench.v", "sim.vvp", "iverilog.log", "vvp.log", "report.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "model.v").write_text(switchlevel.verilog(model, source))
    (folder / "bench.v").write_text(bench(entry, model, orders))

    compiled = tool(["iverilog", "-o", "sim.vvp", "model.v", "bench.v"], folder, "iverilog.log")
    if compiled.returncode != 0 or (compiled.stdout + compiled.stderr).strip():
        raise HysteresisError(f"iverilog did not compile the bench cleanly; see {folder / 'iverilog.log'}")
    began = time.monotonic()
    ran = tool(["vvp", "-n", "sim.vvp"], folder, "vvp.log", guard=VVP_GUARD_SECONDS)
    seconds = time.monotonic() - began
    if ran.returncode != 0 or ran.stderr.strip():
        raise HysteresisError(f"vvp failed (exit {ran.returncode}); see {folder / 'vvp.log'}")
    return parse_samples(ran.stdout, entry, orders), seconds


def judge(entry, orders, samples):
    misses = []
    for order in orders:
        for index, expected in enumerate(expected_outputs(entry, order.steps)):
            output, quiet = samples[order.number, index]
            if output == expected and quiet >= QUIET:
                continue
            seen = output_label(entry, output)
            if quiet < QUIET:
                seen += f", not settled: a node changed at unit {STEP_TIME - quiet} of {STEP_TIME}"
            step = order.steps[index - 1] if index else ""
            kind = step_kind(entry, order.steps, index)
            misses.append(Miss(order.number, index, step, kind, output_label(entry, expected), seen, output))
    return misses


def sleeps(order):
    return any(step[1:] == "SLEEP" for step in order.steps)


def plain_exception(entry):
    """Why the plain hysteresis rule does not bind a cell while awake, or None when it does."""
    if function.is_stateful(entry):
        return None
    return f"{function.STRUCTURES[entry.variant]} has no state while awake; its inputs must fall only while it sleeps"


def outside_plain_rule(entry, orders, samples, misses):
    """Awake orders without a miss in which the output seen leaves the plain rule at some step, and the awake
    orders run; an order with a miss is counted with the misses, not here."""
    missed = {miss.order for miss in misses}
    awake = [order for order in orders if not sleeps(order)]
    outside = 0
    for order in awake:
        seen = [samples[order.number, index][0] for index in range(len(order.steps) + 1)]
        outside += order.number not in missed and seen != expected_outputs(entry, order.steps, PLAIN_RULE)
    return outside, len(awake)


def check_coverage(entry, orders, cases):
    """A cell with SLEEP needs orders that sleep and orders that stay awake, or half its rule goes unchecked."""
    if entry.kind == "dreg":
        check_register_coverage(entry, orders, cases)
        return
    if entry.kind == "mutex":
        check_mutex_coverage(entry, orders, cases)
        return
    if not entry.has_sleep:
        return
    if not any(sleeps(order) for order in orders):
        raise HysteresisError(f"{cases}: no order of {entry.name} changes SLEEP")
    if all(sleeps(order) for order in orders):
        raise HysteresisError(f"{cases}: every order of {entry.name} changes SLEEP, none stays awake")


def check_register_coverage(entry, orders, cases):
    """A register bit powers up asleep, so every order changes SLEEP; it needs orders in which an input falls
    while awake (its hold) and orders that assert SLEEP again after waking (its release)."""
    kinds = {step_kind(entry, order.steps, index) for order in orders for index in range(1, len(order.steps) + 1)}
    if not kinds & {FALLING_HELD, FALLING_NULL}:
        raise HysteresisError(f"{cases}: no order of {entry.name} lets an input fall while awake")
    if not any("+SLEEP" in order.steps for order in orders):
        raise HysteresisError(f"{cases}: no order of {entry.name} asserts SLEEP after power-up")


def check_mutex_coverage(entry, orders, cases):
    """A MUTEX needs orders in which each request waits for the other grant and then takes it."""
    for bit, (request, _) in enumerate(MUTEX_PAIRS):
        waited = False
        for order in orders:
            states = [state for _, state in walk(entry, order.steps)]
            if any(before == 1 << (1 - bit) and after == 1 << bit for before, after in zip(states, states[1:])):
                waited = True
        if not waited:
            raise HysteresisError(f"{cases}: no order of {entry.name} has {request} wait for the other grant")


def run_cell(entry, netlist, cases, folder):
    model = switchlevel.read(netlist, entry.name)
    check_ports(entry, model, netlist)
    orders = read_cases(cases, entry)
    rule(entry)
    check_coverage(entry, orders, cases)
    samples, seconds = simulate(entry, model, orders, folder, netlist)
    misses = judge(entry, orders, samples)
    reason = plain_exception(entry)
    return Result(
        cell=entry.name,
        orders=len(orders),
        changes=sum(len(order.steps) for order in orders),
        longest_settle=STEP_TIME - min(quiet for _, quiet in samples.values()),
        final_time=final_time(orders),
        misses=misses,
        vvp_seconds=seconds,
        outside_plain=(*outside_plain_rule(entry, orders, samples, misses), reason) if reason else None,
    )


# report

def classify(cell, misses):
    first = min(misses, key=lambda miss: (miss.order, miss.step))
    rising = sum(miss.kind == RISING for miss in misses)
    if rising == 0:
        tail = "no miss on a rising step"
    elif rising == 1:
        tail = "1 miss on a rising step"
    else:
        tail = f"{rising} misses on rising steps"
    return f"{cell}: first miss {PLACES[first.kind]}; {tail}"


def describe(miss):
    where = f"order {miss.order} step {miss.step}"
    what = f"{miss.change}, {miss.kind}" if miss.change else miss.kind
    return f"{where} ({what}): expected {miss.expected}, saw {miss.seen}"


def report(result, limit=None):
    lines = [
        f"{result.cell}: {result.orders} orders, {result.changes} input changes checked, "
        f"{len(result.misses)} {'miss' if len(result.misses) == 1 else 'misses'}",
        f"{result.cell}: {STEP_TIME} units per change, the last {QUIET} without a node change; longest settle "
        f"{result.longest_settle} units; final time {result.final_time}",
    ]
    if result.outside_plain:
        outside, awake, reason = result.outside_plain
        lines.append(f"{result.cell}: {outside} of {awake} awake orders outside the plain hysteresis rule, "
                     f"not misses ({reason})")
    shown = result.misses if limit is None else result.misses[:limit]
    lines += [f"  {describe(miss)}" for miss in shown]
    if len(shown) < len(result.misses):
        lines.append(f"  ... {len(result.misses) - len(shown)} more in the report file")
    if result.misses:
        lines.append(classify(result.cell, result.misses))
    return "\n".join(lines) + "\n"


def library_cells(config, root="."):
    """[library] cells of a sign-off configuration, with its includes read as the sampler reads them."""
    try:
        cells = sampler.as_list(sampler.read_config(config, Path(root))["library"].get("cells"))
    except sampler.SamplerError as error:
        raise HysteresisError(f"{config}: no [library] cells ({error})") from None
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise HysteresisError(f"{config}: no [library] cells")
    return cells


def check(cell, cells_file, extracted, cases, out):
    entry = entries.load_one(cell, cells_file)
    folder = Path(out) / cell
    result = run_cell(entry, Path(extracted) / f"{cell}.spice", Path(cases) / f"{cell}.txt", folder)
    (folder / "report.txt").write_text(report(result))
    return result


# ngspice on the same netlist

SPICE_STEP_NS = 2.0
SPICE_SAMPLE_NS = 1.9
SPICE_EDGE_NS = 0.05
MARGIN = 0.1


def logic_level(value, vdd):
    if value > (1 - MARGIN) * vdd:
        return "1"
    if value < MARGIN * vdd:
        return "0"
    return "?"


def spice_deck(entry, model, netlist, steps, corner):
    vdd = corner.vdd
    waves = {pin: [(0.0, value * vdd)] for pin, value in start(entry).items()}
    for index, step in enumerate(steps, start=1):
        pin, begin = step[1:], index * SPICE_STEP_NS
        level = waves[pin][-1][1]
        waves[pin] += [(begin, level), (begin + SPICE_EDGE_NS, int(step[0] == "+") * vdd)]
    end = (len(steps) + 1) * SPICE_STEP_NS
    lines = spice.deck_head(f"{entry.name}, order {' '.join(steps)}, at {corner.name}", corner, netlist, model.cell, model.ports)
    for pin, points in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(f'{t:g}n {v:g}' for t, v in points)})")
    lines += [f"c{entry.output.lower()} {entry.output.lower()} 0 5f", ".control", f"tran 10p {end:g}n"]
    for index in range(len(steps) + 1):
        lines.append(f"meas tran level{index} find v({entry.output.lower()}) at={index * SPICE_STEP_NS + SPICE_SAMPLE_NS:g}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice_levels(entry, netlist, steps, corner_name, folder):
    """Logic level of the output at the end of power-up and of each step: 1, 0, or ? between the margins."""
    corner = spice.corner(corner_name)
    model = switchlevel.read(netlist, entry.name)
    check_ports(entry, model, netlist)
    output = spice.run(spice_deck(entry, model, netlist, steps, corner), folder, "order")
    names = [f"level{index}" for index in range(len(steps) + 1)]
    measured = spice.figures(output, names)
    volts = [measured[name] for name in names]
    return [logic_level(value, corner.vdd) for value in volts], volts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ncl.hysteresis",
        description=__doc__,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check; all of [library] cells by default")
    parser.add_argument("--config", default="signoff/ncl_core.toml", help="signoff configuration whose [library] cells are checked")
    parser.add_argument("--entries", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted CELL.spice (default: build/extracted)")
    parser.add_argument("--cases", default="tests/cases/hysteresis", help="folder of the arrival orders and misses.txt")
    parser.add_argument("--out", default="build/hysteresis", help="folder for each cell's model, bench and report (default: build/hysteresis)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or library_cells(args.config)
    except HysteresisError as error:
        print(f"cannot run: {error}")
        return 1
    failed = False
    for cell in cells:
        try:
            result = check(cell, args.entries, args.extracted, args.cases, args.out)
        except (HysteresisError, switchlevel.NetlistError, entries.EntryError) as error:
            print(f"{cell}: cannot run: {error}")
            failed = True
            continue
        print(report(result, REPORT_LINES), end="")
        print(f"{cell}: vvp took {result.vvp_seconds:.2f} s; report in {Path(args.out) / cell / 'report.txt'}")
        failed |= bool(result.misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
