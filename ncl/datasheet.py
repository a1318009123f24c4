import argparse
import math
import sys
from pathlib import Path

from . import characterise, entries, function, records, spice
from .liberty import LibertyError, lef_area

GENERATOR = "ncl.datasheet"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
REFERENCE = "sg13g2_and2_1"
KIT_CELLS = ("sg13g2_and2_1", "sg13g2_or2_1")
KIT_BEHAVIOUR = {"sg13g2_and2_1": "TH22 set behaviour", "sg13g2_or2_1": "TH12 behaviour"}
POINT_SLEW_NS = 0.0966
POINT_LOAD_PF = 0.0234
SLEEP_RULES = {
    "smtncl": "An SMTNCL gate has no state while awake, so its inputs must fall only while it sleeps.",
    "smtncl1": "An SMTNCL1 gate holds its output through a partial NULL and releases it only on SLEEP.",
}
NUMBERS = {2: "two", 3: "three", 4: "four"}
TIMES = {1: "once", 2: "twice"}


class DatasheetError(RuntimeError):
    pass


# reading one characterisation

def grid_index(axis, value, name, path):
    for index, entry in enumerate(axis):
        if math.isclose(entry, value, rel_tol=1e-9, abs_tol=0.0):
            return index
    raise DatasheetError(f"{path}: {name} has no point at {value:g}")


def point(run):
    return (grid_index(run.slews_ns, POINT_SLEW_NS, "slews_ns", run.path),
            grid_index(run.loads_pf, POINT_LOAD_PF, "loads_pf", run.path))


def command(run):
    return (f"python3 -m ncl.characterise --cell {run.cell} --corner {run.corner} "
            f"--netlist {run.netlist} --out {run.path}")


def load_run(folder, cell, corner, cells_path="cells.toml"):
    """One characteriser record that holds the stated grid point."""
    run = records.load(folder, cell, corner, cells_path)
    point(run)
    return run


# figures

def delay_at_point(run, arc):
    slew, load = point(run)
    return arc.delay_ns[slew][load]


def worst_over_table(run, arc):
    """Largest delay of the table, with its slew and load."""
    return max((value, run.slews_ns[row], run.loads_pf[column])
               for row, values in enumerate(arc.delay_ns) for column, value in enumerate(values))


def worst_input(run, pins, output_edge):
    """The slowest arc to one output edge at the stated point, over the given input pins and every output."""
    candidates = [arc for arc in run.arcs if arc.pin in pins and arc.output_edge == output_edge]
    if not candidates:
        raise DatasheetError(f"{run.path}: no arc from {', '.join(pins)} to {' or '.join(run.outputs)} {output_edge}")
    arc = max(candidates, key=lambda item: delay_at_point(run, item))
    return arc, delay_at_point(run, arc)


def largest_pin(run, pins):
    pin = max(pins, key=lambda name: run.capacitance_pf[name].value)
    return pin, run.capacitance_pf[pin].value


def levels_name(run, levels):
    return " ".join(f"{output}={levels[output]}" for output in run.outputs)


def state_name(run, item):
    inputs = " ".join(f"{pin}={item.inputs[pin]}" for pin in sorted(item.inputs))
    return f"{inputs}, {levels_name(run, item.outputs)}"


def leakage_summary(run):
    """Mean over every stable state, and the lowest and highest state as (name, power_pw)."""
    states = [(state_name(run, item), item.power_pw) for item in run.leakage]
    powers = [power for _, power in states]
    return (sum(powers) / len(powers),
            min(states, key=lambda item: item[1]),
            max(states, key=lambda item: item[1]))


def null_leakage(run, pins, asleep=None):
    """Leakage (pW) of the one state with every data input low and the output low, awake or asleep."""
    found = [item for item in run.leakage
             if not any(item.inputs.get(pin) for pin in pins) and item.output == 0
             and (asleep is None or item.inputs.get("SLEEP") == int(asleep))]
    if len(found) != 1:
        state = "" if asleep is None else (" asleep" if asleep else " awake")
        raise DatasheetError(f"{run.path}: {len(found)} leakage states at NULL{state}, expected one")
    return found[0].power_pw


def static_counterpart(entry, cells_path="cells.toml"):
    """The static gate of the same threshold and weights, with no reset and no inversion."""
    for other in entries.load(cells_path):
        if (other.variant == "static" and other.kind == entry.kind and not other.has_reset and not other.inverted
                and (other.m, other.n, other.weights, other.drive) == (entry.m, entry.n, entry.weights, entry.drive)):
            return other
    raise DatasheetError(f"{entry.name}: {cells_path} has no static gate of the same function to compare its sleep with")


def register_null_leakage(run, pins, asleep):
    """Leakage (pW) of the one state with pins and every output low, awake or asleep."""
    found = [item for item in run.leakage
             if not any(item.inputs[pin] for pin in pins) and not any(item.outputs.values())
             and item.inputs["SLEEP"] == int(asleep)]
    if len(found) != 1:
        raise DatasheetError(f"{run.path}: {len(found)} leakage states at NULL {'asleep' if asleep else 'awake'}, "
                             f"expected one")
    return found[0].power_pw


def highest_asleep(run):
    """The asleep state of the highest leakage, as (name, power_pw)."""
    states = [(state_name(run, item), item.power_pw) for item in run.leakage if item.inputs.get("SLEEP") == 1]
    if not states:
        raise DatasheetError(f"{run.path}: no leakage state asleep")
    return max(states, key=lambda state: state[1])


def register_sleep_rows(runs, pins):
    """Per corner: asleep at NULL, the highest asleep state, awake at NULL, and asleep over awake at NULL."""
    rows = []
    for corner in CORNERS:
        asleep = register_null_leakage(runs[corner], pins, True)
        awake = register_null_leakage(runs[corner], pins, False)
        name, highest = highest_asleep(runs[corner])
        rows.append([corner, f"{asleep:.1f}", f"{highest:.1f}", name, f"{awake:.1f}", f"{asleep / awake:.2f}"])
    return rows


def sleep_rows(ours, static, pins):
    """Per corner: asleep and awake at NULL, the static gate at NULL, and asleep over static."""
    rows = []
    for corner in CORNERS:
        asleep = null_leakage(ours[corner], pins, True)
        awake = null_leakage(ours[corner], pins, False)
        held = null_leakage(static[corner], pins)
        rows.append([corner, f"{asleep:.1f}", f"{awake:.1f}", f"{held:.1f}", f"{asleep / held:.2f}"])
    return rows


def data_pins(cell, cells_path="cells.toml"):
    if cell in characterise.KIT_CELLS:
        return characterise.KIT_CELLS[cell][0]
    return entries.load_one(cell, cells_path).inputs


def source_name(run, arc):
    """The slowest input of a ratio, and for a cell of several outputs the output it drives."""
    return arc.pin if len(run.outputs) == 1 else f"{arc.pin} to {arc.output}"


def headline(ours, reference, pins, reference_pins, edges=records.EDGES):
    """Ratios of one cell to the reference kit cell at the same corner, for the given output edges."""
    if ours.corner != reference.corner:
        raise DatasheetError(f"{ours.path} and {reference.path} are at different corners")
    result = {}
    for edge in edges:
        arc, delay = worst_input(ours, pins, edge)
        _, reference_delay = worst_input(reference, reference_pins, edge)
        result[f"delay_{edge}"] = (delay / reference_delay, source_name(ours, arc))
    pin, capacitance = largest_pin(ours, pins)
    _, reference_capacitance = largest_pin(reference, reference_pins)
    result["capacitance"] = (capacitance / reference_capacitance, pin)
    result["leakage"] = (leakage_summary(ours)[0] / leakage_summary(reference)[0], None)
    return result


# page text

def spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def function_sentence(entry):
    function.require_threshold(entry)
    out = entry.output
    active, rest = ("falls", "high") if entry.inverted else ("rises", "low")
    held = "stays low" if entry.inverted else "stays high"
    inputs = spoken(entry.inputs)
    heavy = [(pin, weight) for pin, weight in zip(entry.inputs, entry.weights) if weight > 1]
    if heavy:
        counts = ", ".join(f"{pin} counting {TIMES.get(weight, f'{weight} times')}" for pin, weight in heavy)
        condition = f"the high inputs among {inputs} reach a weight of {entry.m} ({counts}, the others once)"
    elif entry.m == entry.n == 1:
        condition = f"{inputs} is high"
    elif entry.m == entry.n:
        condition = f"{'both' if entry.n == 2 else 'all of'} {inputs} are high (weight 1 each)"
    else:
        condition = f"at least {NUMBERS.get(entry.m, entry.m)} of {inputs} are high (weight 1 each)"
    release = {
        "static": f"and {held} until every input is low",
        "smtncl": "with no state while awake",
        "smtncl1": f"and {held} until SLEEP is asserted",
    }[entry.variant]
    overrides = []
    if entry.has_reset:
        overrides.append("RESET_B low")
    if entry.has_sleep:
        overrides.append("SLEEP high")
    tail = f", while {' or '.join(overrides)} forces {out} {rest} (NULL)" if overrides else ""
    structure = function.STRUCTURES[entry.variant]
    article = "an" if structure.startswith("S") else "a"
    return (f"{entry.name} is {article} {structure} {function.gate_name(entry)} gate whose output {out} "
            f"{active} once {condition}, {release}{tail}.")


def register_sentence(entry):
    rails = [f"{output} rises once {data} and {entries.DREG_ACKNOWLEDGE} are both high"
             for data, output in entries.DREG_RAILS]
    datas = spoken(data for data, _ in entries.DREG_RAILS)
    outputs = spoken(entry.outputs)
    return (f"{entry.name} is a dual-rail register bit of two {function.STRUCTURES[entry.variant]} "
            f"{function.gate_name(entry)} gates that share SLEEP. {spoken(rails)}, and each stays high until "
            f"SLEEP is asserted, while SLEEP high forces {outputs} low (NULL). {datas} are the two rails of one "
            f"input and are never high together.")


def mutex_sentence(entry):
    (first, second), (grant_1, grant_2) = entry.pins, entry.outputs
    return (f"{entry.name} is a two-way mutual exclusion element. {grant_1} rises with {first} and {grant_2} with "
            f"{second}. A request that arrives while the other grant is high waits, and its grant rises only once the "
            f"other request has fallen. Because the falling grant and the rising one are driven by separate stages, "
            f"each into its own load, both grants are above VDD/2 together during this hand-over whenever the "
            f"falling grant's delay at its load exceeds the rising grant's delay at its load, as when the falling "
            f"grant carries the heavier load. Both arcs are in the Liberty and in the tables below ({first} fall to "
            f"{grant_1} fall against {first} fall to {grant_2} rise, and the mirror pair from {second}). A filter "
            f"holds both grants low while the cross-coupled latch inside is still resolving, so requests that arrive "
            f"together are granted to one side, either of the two. A request must stay high until its grant has "
            f"risen and for as long as the grant is held: a request that falls while the latch resolves, or drops "
            f"for a few tens of picoseconds, can leave a runt pulse on a grant.")


def mutex_pin_rows(entry):
    rows = [[request, "input", f"request for {grant}, active high"] for request, grant in zip(entry.pins, entry.outputs)]
    rows += [[grant, "output", f"grant of {request}"] for request, grant in zip(entry.pins, entry.outputs)]
    rows.append(["VDD", "supply", "power"])
    rows.append(["VSS", "supply", "ground"])
    return rows


def register_pin_rows(entry):
    rows = [[data, "input", f"data, rail {rail}"] for rail, (data, _) in enumerate(entries.DREG_RAILS)]
    rows.append([entries.DREG_ACKNOWLEDGE, "input", "acknowledge, sets either rail with its data input"])
    rows.append(["SLEEP", "input", "sleep, active high, forces NULL"])
    rows += [[output, "output", f"rail {rail}"] for rail, (_, output) in enumerate(entries.DREG_RAILS)]
    rows.append(["VDD", "supply", "power"])
    rows.append(["VSS", "supply", "ground"])
    return rows


def pin_rows(entry):
    rows = []
    for pin, weight in zip(entry.inputs, entry.weights):
        rows.append([pin, "input", f"data, weight {weight}"])
    if entry.has_reset:
        rows.append(["RESET_B", "input", "reset, active low, forces NULL"])
    if entry.has_sleep:
        rows.append(["SLEEP", "input", "sleep, active high, forces NULL"])
    rows.append([entry.output, "output", "inverted threshold output" if entry.inverted else "threshold output"])
    rows.append(["VDD", "supply", "power"])
    rows.append(["VSS", "supply", "ground"])
    return rows


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def run_notes(runs):
    lines = ["Runs:", ""]
    for run in runs:
        lines.append(f"- ``{run.path}`` from ``{command(run)}``")
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def arc_name(run, arc):
    return f"{arc.pin} {arc.input_edge} to {arc.output} {arc.output_edge}"


def arc_start(run, arc):
    """The inputs before the edge, and for a cell of several outputs their levels too."""
    return arc.side if len(run.outputs) == 1 else f"{arc.side}, {levels_name(run, arc.levels)}"


def ordered_arcs(run, pins):
    order = {pin: index for index, pin in enumerate(pins)}
    return sorted(run.arcs, key=lambda arc: (order.get(arc.pin, len(order)), arc.pin, records.EDGES.index(arc.input_edge),
                                             run.outputs.index(arc.output)))


def corner_section(corner, runs, pin_orders):
    name, process, vdd, temperature = corner, *spice.CORNERS[corner]
    lines = heading(f"{name} ({process}, {vdd:.2f} V, {temperature:g} C)", "-")

    lines += heading("Delay", "~")
    rows = []
    for run in runs:
        for arc in ordered_arcs(run, pin_orders[run.cell]):
            worst, slew, load = worst_over_table(run, arc)
            rows.append([run.cell, arc_name(run, arc), arc_start(run, arc), f"{delay_at_point(run, arc):.4f}",
                         f"{worst:.4f}", f"{slew:g} ns, {load:g} pF"])
    lines += list_table(["cell", "arc", "inputs before the edge", "delay (ns)", "worst (ns)", "worst at"], rows)
    lines += run_notes(runs)

    lines += heading("Input capacitance", "~")
    rows = []
    for run in runs:
        for pin in pin_orders[run.cell]:
            capacitance = run.capacitance_pf[pin]
            rows.append([run.cell, pin, f"{capacitance.value * 1e3:.3f}",
                         f"{capacitance.low * 1e3:.3f} to {capacitance.high * 1e3:.3f}"])
    lines += list_table(["cell", "pin", "capacitance (fF)", "range over the table (fF)"], rows)
    lines += run_notes(runs)

    lines += heading("Leakage", "~")
    rows = []
    for run in runs:
        mean, (low_state, low), (high_state, high) = leakage_summary(run)
        rows.append([run.cell, str(len(run.leakage)), f"{mean:.1f}", f"{low:.1f}", low_state, f"{high:.1f}", high_state])
    lines += list_table(["cell", "states", "mean (pW)", "lowest (pW)", "lowest state", "highest (pW)", "highest state"], rows)
    lines += run_notes(runs)
    return lines


def ratio_cells(ratios, names):
    """Each ratio to two places, with the pin or arc it came from in parentheses."""
    return [f"{ratios[name][0]:.2f}" + (f" ({ratios[name][1]})" if ratios[name][1] else "") for name in names]


def page(entry, area, lef_path, runs, cells_path="cells.toml"):
    """The datasheet text; runs maps (cell, corner) to the record of the cell and both kit cells."""
    if entry.kind == "dreg":
        return register_page(entry, area, lef_path, runs, cells_path)
    cell = entry.name
    pins = entry.inputs
    reference_pins = data_pins(REFERENCE, cells_path)
    pin_orders = {cell: entry.pins}
    for kit in KIT_CELLS:
        pin_orders[kit] = data_pins(kit, cells_path)

    if entry.kind == "mutex":
        lines = page_head(entry, area, lef_path, cells_path, mutex_sentence(entry), mutex_pin_rows(entry))
    else:
        lines = page_head(entry, area, lef_path, cells_path, function_sentence(entry), pin_rows(entry))
    lines += heading(f"Against {REFERENCE}", "-")
    lines += [
        f"Each figure is the ratio of {cell} to {REFERENCE} ({KIT_BEHAVIOUR[REFERENCE]}) at the same corner, "
        f"both characterised by the same code on their extracted netlists. Delays are taken at input slew "
        f"{POINT_SLEW_NS:g} ns and load {POINT_LOAD_PF:g} pF from the slowest data input of each cell, which is "
        f"named in parentheses. The capacitance is that of the largest data input pin, and the leakage is the "
        f"mean over every stable state. Reset and sleep pins are left out of the ratios and listed in the "
        f"tables below.",
        "",
    ]
    rows, used = [], []
    for corner in CORNERS:
        ours, reference = runs[(cell, corner)], runs[(REFERENCE, corner)]
        ratios = headline(ours, reference, pins, reference_pins)
        rows.append([corner] + ratio_cells(ratios, ("delay_rise", "delay_fall", "capacitance", "leakage")))
        used += [ours, reference]
    outputs = " or ".join(entry.outputs)
    lines += list_table(["corner", f"delay, {outputs} rise", f"delay, {outputs} fall",
                         "input capacitance", "mean leakage"], rows)
    lines += run_notes(used)

    lines += corner_note()
    if entry.has_sleep:
        static = static_counterpart(entry, cells_path)
        lines += heading("Sleep", "-")
        lines += [
            f"SLEEP high forces {entry.output} low and cuts the set network from VSS, while a keeper holds the "
            f"internal node high. {SLEEP_RULES[entry.variant]} The table gives the leakage at NULL (every data input low) asleep and awake beside "
            f"{static.name} at NULL, from the characterised leakage states.",
            "",
        ]
        rows = sleep_rows({corner: runs[(cell, corner)] for corner in CORNERS},
                          {corner: runs[(static.name, corner)] for corner in CORNERS}, pins)
        lines += list_table(["corner", "asleep (pW)", "awake (pW)", f"{static.name} (pW)", "asleep to static"], rows)
        lines += run_notes([runs[(name, corner)] for name in (cell, static.name) for corner in CORNERS])

    return page_end(lines, cell, runs, pin_orders)


def page_head(entry, area, lef_path, cells_path, sentence, pins):
    lines = [f".. generated by {GENERATOR} from {cells_path}, {lef_path} and the characteriser's JSON files; do not edit", ""]
    lines += heading(entry.name, "=")
    lines += [sentence, ""]
    lines += [f"The cell occupies {area} um² (SIZE in ``{lef_path}``).", ""]
    lines += heading("Pins", "-")
    lines += list_table(["pin", "direction", "use"], pins)
    return lines


def corner_note():
    return [
        f"The tables below give each corner's figures beside {KIT_CELLS[0]} ({KIT_BEHAVIOUR[KIT_CELLS[0]]}) and "
        f"{KIT_CELLS[1]} ({KIT_BEHAVIOUR[KIT_CELLS[1]]}). A delay runs from the input's 50 % point to the "
        f"output's 50 % point at input slew {POINT_SLEW_NS:g} ns and load {POINT_LOAD_PF:g} pF, with the side "
        f"state that the characteriser found slowest. The worst delay is the largest entry of the arc's table. "
        f"A pin's capacitance is the geometric mean of the lowest and highest value over the table.",
        "",
    ]


def page_end(lines, cell, runs, pin_orders):
    for corner in CORNERS:
        lines += corner_section(corner, [runs[(name, corner)] for name in (cell,) + KIT_CELLS], pin_orders)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def register_page(entry, area, lef_path, runs, cells_path="cells.toml"):
    """A register bit's page: each rail's TH22 set against the reference, and its sleep."""
    cell = entry.name
    pins = entry.inputs
    reference_pins = data_pins(REFERENCE, cells_path)
    pin_orders = {cell: entry.pins}
    for kit in KIT_CELLS:
        pin_orders[kit] = data_pins(kit, cells_path)
    outputs = spoken(entry.outputs)

    lines = page_head(entry, area, lef_path, cells_path, register_sentence(entry), register_pin_rows(entry))
    lines += heading(f"Against {REFERENCE}", "-")
    lines += [
        f"Each rail sets as a TH22 of its data input and {entries.DREG_ACKNOWLEDGE}, which is the "
        f"{KIT_BEHAVIOUR[REFERENCE]} of {REFERENCE}. Each figure is the ratio of {cell} to {REFERENCE} at the same "
        f"corner, both characterised by the same code on their extracted netlists. The delay is taken at input slew {POINT_SLEW_NS:g} ns and load "
        f"{POINT_LOAD_PF:g} pF from the slowest of {spoken(pins)} to a rising {' or '.join(entry.outputs)}, against "
        f"the slowest input of {REFERENCE} to a rising X, and the arc is named in parentheses. {outputs} fall only "
        f"on SLEEP, and {REFERENCE} has no such pin, so there is no fall ratio. The capacitance is that of "
        f"the largest of {spoken(pins)}, and the leakage is the mean over every stable state. SLEEP is left out of "
        f"the ratios and listed in the tables below.",
        "",
    ]
    rows, used = [], []
    for corner in CORNERS:
        ours, reference = runs[(cell, corner)], runs[(REFERENCE, corner)]
        ratios = headline(ours, reference, pins, reference_pins, ("rise",))
        rows.append([corner] + ratio_cells(ratios, ("delay_rise", "capacitance", "leakage")))
        used += [ours, reference]
    lines += list_table(["corner", f"delay, {' or '.join(entry.outputs)} rise", "input capacitance", "mean leakage"], rows)
    lines += run_notes(used)
    lines += corner_note()

    lines += heading("Sleep", "-")
    lines += [
        f"SLEEP high forces {outputs} low and cuts both set networks from VSS, while a keeper holds each rail's "
        f"internal node high. {SLEEP_RULES[entry.variant]} The table gives the leakage at NULL ({spoken(pins)} low) "
        f"asleep and awake, and the asleep state of the highest leakage, from the characterised leakage states.",
        "",
    ]
    rows = register_sleep_rows({corner: runs[(cell, corner)] for corner in CORNERS}, pins)
    lines += list_table(["corner", "asleep at NULL (pW)", "highest asleep (pW)", "highest asleep state",
                         "awake at NULL (pW)", "asleep to awake"], rows)
    lines += run_notes([runs[(cell, corner)] for corner in CORNERS])
    return page_end(lines, cell, runs, pin_orders)


def build(cell, folder, lef_dir="lef", cells_path="cells.toml"):
    entry = entries.load_one(cell, cells_path)
    if entry.kind == "thmn":
        function.require_threshold(entry)
    area = lef_area(cell, lef_dir)
    runs = {}
    compared = (cell,) + KIT_CELLS
    if entry.has_sleep and entry.kind != "dreg":
        compared += (static_counterpart(entry, cells_path).name,)
    for name in compared:
        for corner in CORNERS:
            runs[(name, corner)] = load_run(folder, name, corner, cells_path)
    return page(entry, area, Path(lef_dir) / f"{cell}.lef", runs, cells_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.datasheet", description="Write the datasheet CELL.rst of each cell.")
    parser.add_argument("--characterised", required=True, help="folder of CELL.CORNER.json files from ncl.characterise")
    parser.add_argument("--out", required=True, help="folder for the datasheets")
    parser.add_argument("--cells", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, which gives each cell's size (default: lef)")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells to write (default: every entry of the file)")
    args = parser.parse_args(argv)

    try:
        known = entries.load(args.cells)
    except entries.EntryError as error:
        return entries.refused("python3 -m ncl.datasheet", error)
    names = args.names or [entry.name for entry in known]

    failed = False
    for name in names:
        try:
            text = build(name, args.characterised, args.lef, args.cells)
        except (DatasheetError, records.RecordError, LibertyError, entries.EntryError, function.FunctionError,
                characterise.CharacteriseError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            print(f"datasheet: {name}: not written", file=sys.stderr)
            failed = True
            continue
        out = Path(args.out) / f"{name}.rst"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"wrote {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
