import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import entries as cells
from . import function, records

GENERATOR = "ncl.liberty"
COMMAND = "python3 -m ncl.liberty"
LIBRARY = "ncl_sg13g2"

CORNERS = {
    "typ_1p20V_25C": {"process": "tt", "voltage": Decimal("1.20"), "temperature": Decimal("25")},
    "slow_1p08V_125C": {"process": "ss", "voltage": Decimal("1.08"), "temperature": Decimal("125")},
}

# library attributes copied from the kit's file of the same corner, in the kit's order
KIT_ATTRIBUTES = (
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_leakage_power_density",
    "default_max_capacitance",
    "default_max_fanout",
    "default_max_transition",
    "default_output_pin_cap",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
)
OPERATING_ATTRIBUTES = ("process", "temperature", "voltage")


class LibertyError(RuntimeError):
    pass


class Bare(str):
    """A value written as it is, without quotes."""


@dataclass
class Group:
    """A Liberty group; items are (key, value) attributes and nested groups, written in order."""

    kind: str
    name: str = ""
    items: list = field(default_factory=list)

    def add(self, key, value):
        self.items.append((key, value))
        return self

    def append(self, group):
        self.items.append(group)
        return self

    def render(self, indent=0):
        pad = "  " * indent
        lines = [f"{pad}{self.kind} ({self.name}) {{"]
        for item in self.items:
            if isinstance(item, Group):
                lines += item.render(indent + 1)
            elif isinstance(item[1], Rows):
                key, rows = item
                lines.append(f"{pad}  {key} ( \\")
                lines += [f'{pad}    "{row}"' + (", \\" if number < len(rows) - 1 else " \\")
                          for number, row in enumerate(rows)]
                lines.append(f"{pad}  );")
            else:
                lines.append(f"{pad}  {_attribute(*item)}")
        lines.append(f"{pad}}}")
        return lines


class Complex(tuple):
    """A complex attribute, key (a, b, ...);"""


class Rows(tuple):
    """A table's values, one quoted row a line as the kit writes them."""


def _value(value):
    if isinstance(value, Bare):
        return str(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, Decimal)):
        return format(value, ".6g") if isinstance(value, float) else str(value)
    return f'"{value}"'


def _attribute(key, value):
    if isinstance(value, Complex):
        return f"{key} ({', '.join(_value(item) for item in value)});"
    return f"{key} : {_value(value)};"


def _numbers(values):
    return ", ".join(format(value, ".6g") for value in values)


def table_group(kind, template, index_1, index_2, values):
    """A lookup table group (cell_rise, rise_transition, ...) for the characterised data."""
    group = Group(kind, template)
    group.add("index_1", Complex([_numbers(index_1)]))
    group.add("index_2", Complex([_numbers(index_2)]))
    group.add("values", Rows(_numbers(row) for row in values))
    return group


# kit header

_TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text, source):
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source}: unreadable text at offset {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token


def read_header(text, source):
    """Library-level attributes and groups of a Liberty file, up to its first cell."""
    tokens = _tokens(text, source)

    def take(stops):
        found = []
        for token in tokens:
            if token in stops:
                return found, token
            found.append(token)
        raise LibertyError(f"{source}: file ends before '{' or '.join(stops)}'")

    if next(tokens, None) != "library":
        raise LibertyError(f"{source}: does not start with a library group")
    take(("{",))

    attributes, groups = {}, {}
    stack = [attributes]
    for key in tokens:
        if key == "}":
            stack.pop()
            if not stack:
                break
            continue
        separator = next(tokens, None)
        if separator == ":":
            value, _ = take((";",))
            stack[-1][key] = " ".join(value)
        elif separator == "(":
            arguments, _ = take((")",))
            after = next(tokens, None)
            if after == "{":
                if key == "cell" and len(stack) == 1:
                    return attributes, groups
                members = {}
                if len(stack) == 1:
                    groups[(key, " ".join(arguments))] = members
                stack.append(members)
            elif after == ";":
                stack[-1][key] = Complex(Bare(item) for item in arguments if item != ",")
            else:
                raise LibertyError(f"{source}: unexpected '{after}' after {key} (...)")
        else:
            raise LibertyError(f"{source}: unexpected '{separator}' after '{key}'")
    raise LibertyError(f"{source}: no cell group")


def kit_library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def kit_header(corner, path=None):
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    path = Path(path) if path else kit_library(corner)
    if not path.is_file():
        raise LibertyError(f"kit Liberty file missing: {path}")
    attributes, groups = read_header(path.read_text(), str(path))

    missing = [key for key in KIT_ATTRIBUTES if key not in attributes]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    conditions = [members for (kind, _), members in groups.items() if kind == "operating_conditions"]
    if len(conditions) != 1:
        raise LibertyError(f"{path}: {len(conditions)} operating_conditions groups, expected 1")
    operating = conditions[0]
    missing = [key for key in OPERATING_ATTRIBUTES if key not in operating]
    if missing:
        raise LibertyError(f"{path}: operating_conditions has no {', '.join(missing)}")

    # the kit file must describe the same corner, or the copied numbers are wrong
    expected = CORNERS[corner]
    for key, nominal in (("voltage", "nom_voltage"), ("temperature", "nom_temperature")):
        for label, text in ((nominal, attributes[nominal]), (f"operating_conditions {key}", operating[key])):
            try:
                value = Decimal(text.strip('"'))
            except InvalidOperation:
                raise LibertyError(f"{path}: {label} is '{text}', not a number") from None
            if value != expected[key]:
                raise LibertyError(f"{path}: {label} is {value}, corner {corner} needs {expected[key]}")

    header = [(key, attributes[key]) for key in KIT_ATTRIBUTES]
    header = [(key, value if isinstance(value, Complex) else Bare(value)) for key, value in header]
    operating = [(key, Bare(operating[key])) for key in OPERATING_ATTRIBUTES]
    return header, operating


def read_library(text, source):
    """Every group of a Liberty file as a Group tree; attribute values are strings without quotes."""
    tokens = _tokens(text, source)

    def plain(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        found = []
        for token in tokens:
            if token == ")":
                return found
            if token != ",":
                found.append(plain(token))
        raise LibertyError(f"{source}: file ends inside '(...)'")

    def body(group):
        for key in tokens:
            if key == "}":
                return group
            separator = next(tokens, None)
            if separator == ":":
                value = []
                for token in tokens:
                    if token == ";":
                        break
                    value.append(plain(token))
                group.add(key, " ".join(value))
            elif separator == "(":
                values = arguments()
                after = next(tokens, None)
                if after == "{":
                    group.append(body(Group(key, ", ".join(values))))
                elif after == ";":
                    group.add(key, Complex(values))
                else:
                    raise LibertyError(f"{source}: unexpected '{after}' after {key} (...)")
            else:
                raise LibertyError(f"{source}: unexpected '{separator}' after '{key}'")
        raise LibertyError(f"{source}: file ends inside group {group.kind} ({group.name})")

    if next(tokens, None) != "library" or next(tokens, None) != "(":
        raise LibertyError(f"{source}: does not start with a library group")
    name = arguments()
    if next(tokens, None) != "{":
        raise LibertyError(f"{source}: library ({', '.join(name)}) has no body")
    library = body(Group("library", ", ".join(name)))
    if next(tokens, None) is not None:
        raise LibertyError(f"{source}: text after the library group")
    return library


def groups_of(group, kind):
    return [item for item in group.items if isinstance(item, Group) and item.kind == kind]


def attribute_of(group, key):
    values = [item[1] for item in group.items if not isinstance(item, Group) and item[0] == key]
    return values[0] if len(values) == 1 else None


# cell area

_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


def lef_area(cell, lef_dir):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{cell}: LEF missing: {path}")
    inside, sizes = False, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            inside = False
        elif inside and words[:1] == ["SIZE"]:
            sizes.append((number, line))
    if not sizes:
        raise LibertyError(f"{cell}: {path} has no SIZE line in MACRO {cell}")
    if len(sizes) > 1:
        raise LibertyError(f"{cell}: {path} has {len(sizes)} SIZE lines in MACRO {cell}")

    number, line = sizes[0]
    match = _SIZE.match(line)
    width = height = None
    if match:
        try:
            width, height = Decimal(match.group(1)), Decimal(match.group(2))
        except InvalidOperation:
            pass
    if width is None or not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
        raise LibertyError(f"{cell}: {path}:{number}: garbled SIZE line '{line.strip()}'")
    return (width * height).quantize(Decimal("0.0001"))


# characterised data

class Templates:
    """One lu_table_template and one power_lut_template for each distinct grid."""

    def __init__(self):
        self.names = {}
        self.groups = []

    def of(self, slews, loads):
        grid = (tuple(slews), tuple(loads))
        if grid not in self.names:
            size = f"{len(slews)}x{len(loads)}"
            same = sum(1 for known in self.names if (len(known[0]), len(known[1])) == (len(slews), len(loads)))
            suffix = f"_{same + 1}" if same else ""
            delay, power = f"TIMING_DELAY_{size}{suffix}", f"POWER_{size}{suffix}"
            for kind, name, variable in (("power_lut_template", power, "input_transition_time"),
                                         ("lu_table_template", delay, "input_net_transition")):
                group = Group(kind, name)
                group.add("variable_1", Bare(variable))
                group.add("variable_2", Bare("total_output_net_capacitance"))
                group.add("index_1", Complex([_numbers(slews)]))
                group.add("index_2", Complex([_numbers(loads)]))
                self.groups.append(group)
            self.names[grid] = (delay, power)
        return self.names[grid]


def leakage_when(entry, values, state):
    """Inputs and every output's level; the outputs name the stored state, which OpenSTA accepts here."""
    levels = function.outputs(entry, state)
    terms = [pin if values[pin] else f"!{pin}" for pin in entry.pins]
    return "&".join(terms + [output if levels[output] else f"!{output}" for output in entry.outputs])


def characterised_data(entry, record, templates):
    """Attributes and groups for cell_group from a records.Record of the cell."""
    slews, loads = record.slews_ns, record.loads_pf
    delay, power = templates.of(slews, loads)

    pins = {}
    for pin in entry.pins:
        capacitance = record.capacitance_pf[pin]
        pins[pin] = {"attributes": {
            "max_transition": slews[-1],
            "capacitance": capacitance.value,
            "rise_capacitance": capacitance.rise,
            "fall_capacitance": capacitance.fall,
        }}

    # a record holds one arc per pin, output and output edge, so both arcs of a pin to an output have one sense
    arcs = {(arc.pin, arc.output, arc.output_edge): arc for arc in record.arcs}
    senses = {(arc.pin, arc.output): "positive_unate" if arc.input_edge == arc.output_edge else "negative_unate"
              for arc in record.arcs}
    for output in entry.outputs:
        timings, powers = [], []
        for pin in entry.pins:
            if (pin, output) not in senses:
                continue
            timing = Group("timing").add("related_pin", pin)
            timing.add("timing_sense", Bare(senses[(pin, output)]))
            timing.add("timing_type", Bare("combinational"))
            internal = Group("internal_power").add("related_pin", pin)
            for edge in records.EDGES:
                arc = arcs.get((pin, output, edge))
                if arc is None:
                    continue
                timing.append(table_group(f"cell_{edge}", delay, slews, loads, arc.delay_ns))
                timing.append(table_group(f"{edge}_transition", delay, slews, loads, arc.transition_ns))
                internal.append(table_group(f"{edge}_power", power, slews, loads, arc.energy_pj))
            timings.append(timing)
            powers.append(internal)
        pins[output] = {
            "attributes": {"min_capacitance": loads[0], "max_capacitance": loads[-1]},
            "groups": timings + powers,
        }

    leakages = []
    for item in record.leakage:
        group = Group("leakage_power").add("value", item.power_pw)
        leakages.append(group.add("when", leakage_when(entry, item.inputs, item.state)))
    mean = sum(item.power_pw for item in record.leakage) / len(record.leakage)
    return {"attributes": {"cell_leakage_power": mean}, "groups": leakages, "pins": pins}


# library

# statetable rows continue under the first one: cell, statetable and 'table : "' deep
TABLE_INDENT = " " * (6 + len('table : "'))


def _pin(name, direction, data, logic=None):
    pin = Group("pin", name).add("direction", direction)
    if logic:
        pin.add(*logic)
    for key, value in data.get("attributes", {}).items():
        pin.add(key, value)
    pin.add("related_power_pin", Bare("VDD"))
    pin.add("related_ground_pin", Bare("VSS"))
    for group in data.get("groups", []):
        pin.append(group)
    return pin


def cell_group(entry, area, data=None):
    """One cell; data may hold characterised attributes and groups of the cell and of each pin."""
    data = data or {}
    pins = data.get("pins", {})
    unknown = sorted(set(pins) - set(entry.pins) - set(entry.outputs))
    if unknown:
        raise LibertyError(f"{entry.name}: characterised data for unknown pin {', '.join(unknown)}")

    cell = Group("cell", entry.name).add("area", Bare(str(area)))
    for key, value in data.get("attributes", {}).items():
        cell.add(key, value)
    for group in data.get("groups", []):
        cell.append(group)

    cell.append(Group("pg_pin", "VDD").add("pg_type", Bare("primary_power")).add("voltage_name", "VDD"))
    cell.append(Group("pg_pin", "VSS").add("pg_type", Bare("primary_ground")).add("voltage_name", "VSS"))

    if function.is_stateful(entry):
        nodes = function.nodes(entry)
        rows = [" : ".join(" ".join(symbols) for symbols in row) for row in function.statetable(entry)]
        table = Group("statetable", f'"{" ".join(entry.pins)}", "{" ".join(nodes)}"')
        table.add("table", Bare('"' + (",\\\n" + TABLE_INDENT).join(rows) + '"'))
        cell.append(table)
        for node in nodes:
            cell.append(Group("pin", node).add("direction", "internal").add("internal_node", node))
        logic = {output: ("state_function", text) for output, text in function.state_functions(entry).items()}
    else:
        logic = {entry.output: ("function", function.liberty_function(entry))}

    for name in entry.pins:
        cell.append(_pin(name, "input", pins.get(name, {})))
    for name in entry.outputs:
        cell.append(_pin(name, "output", pins.get(name, {}), logic[name]))
    return cell


def library_text(entry_list, corner, areas, kit=None, data=None):
    """The whole library; data maps a cell name to its characterised data, and 'templates' to table templates."""
    header, operating = kit or kit_header(corner)
    data = data or {}
    name = f"{LIBRARY}_{corner}"
    voltage = dict(header)["nom_voltage"]

    library = Group("library", name)
    for key, value in header:
        library.add(key, value)
    library.add("voltage_map", Complex([Bare("VDD"), voltage]))
    library.add("voltage_map", Complex([Bare("VSS"), Bare("0")]))

    # readers look the default up when they meet it, so it follows its group
    conditions = Group("operating_conditions", name)
    for key, value in operating:
        conditions.add(key, value)
    library.append(conditions)
    library.add("default_operating_conditions", Bare(name))

    for group in data.get("templates", []):
        library.append(group)
    for entry in entry_list:
        library.append(cell_group(entry, areas[entry.name], data.get(entry.name)))

    corner_data = CORNERS[corner]
    sources = "cells.toml and lef/"
    if any(entry.name in data for entry in entry_list):
        sources = f"cells.toml, lef/ and the characterisation CELL.{corner}.json"
    comment = (f"/* generated by {GENERATOR} from {sources}, corner {corner} "
               f"({corner_data['process']}, {corner_data['voltage']} V, {corner_data['temperature']} C); do not edit */")
    return "\n".join([comment, ""] + library.render()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the Liberty file of one corner for every entry.")
    parser.add_argument("--cells", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, which gives each cell's area (default: lef)")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS), help="corner of the library")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--kit-lib", help="the kit's Liberty file of the corner, whose header is taken (default: from PDK_ROOT)")
    parser.add_argument("--characterised", metavar="FOLDER",
                        help="folder of CELL.CORNER.json from ncl.characterise (default: no timing or power)")
    args = parser.parse_args(argv)

    try:
        entry_list = cells.load(args.cells)
    except cells.EntryError as error:
        return cells.refused(COMMAND, error)
    errors, areas, data, templates = [], {}, {}, Templates()
    for entry in entry_list:
        try:
            function.require_model(entry)
            areas[entry.name] = lef_area(entry.name, args.lef)
            if args.characterised:
                record = records.load(args.characterised, entry.name, args.corner, args.cells)
                data[entry.name] = characterised_data(entry, record, templates)
        except (function.FunctionError, LibertyError, records.RecordError) as error:
            errors.append(error)
    data["templates"] = templates.groups
    if errors:
        return cells.refused(COMMAND, "\n".join(str(error) for error in errors))

    try:
        text = library_text(entry_list, args.corner, areas, kit_header(args.corner, args.kit_lib), data)
    except LibertyError as error:
        return cells.refused(COMMAND, error)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} ({len(entry_list)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
