import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import entries as cells
from . import function

GENERATOR = "ncl.liberty"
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
            else:
                lines.append(f"{pad}  {_attribute(*item)}")
        lines.append(f"{pad}}}")
        return lines


class Complex(tuple):
    """A complex attribute, key (a, b, ...);"""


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


def table_group(kind, template, index_1, index_2, values):
    """A lookup table group (cell_rise, rise_transition, ...) for the characterised data."""
    group = Group(kind, template)
    group.add("index_1", Complex([", ".join(format(x, ".6g") for x in index_1)]))
    group.add("index_2", Complex([", ".join(format(x, ".6g") for x in index_2)]))
    rows = ", ".join('"' + ", ".join(format(x, ".6g") for x in row) + '"' for row in values)
    group.add("values", Complex([Bare(rows)]))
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
    unknown = sorted(set(pins) - set(entry.pins) - {entry.output})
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
        rows = [f"{' '.join(symbols)} : {current} : {after}" for symbols, current, after in function.statetable(entry)]
        table = Group("statetable", f'"{" ".join(entry.pins)}", "{function.NODE}"')
        table.add("table", Bare('"' + (",\\\n" + TABLE_INDENT).join(rows) + '"'))
        cell.append(table)
        cell.append(Group("pin", function.NODE).add("direction", "internal").add("internal_node", function.NODE))
        logic = ("state_function", function.state_function(entry))
    else:
        logic = ("function", function.liberty_function(entry))

    for name in entry.pins:
        cell.append(_pin(name, "input", pins.get(name, {})))
    cell.append(_pin(entry.output, "output", pins.get(entry.output, {}), logic))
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
    comment = (f"/* generated by {GENERATOR} from cells.toml and lef/, corner {corner} "
               f"({corner_data['process']}, {corner_data['voltage']} V, {corner_data['temperature']} C); do not edit */")
    return "\n".join([comment, ""] + library.render()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.liberty", description="write lib/ncl_sg13g2_CORNER.lib")
    parser.add_argument("--cells", default="cells.toml")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit-lib", help="the kit's Liberty file of the corner (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        entry_list, errors = cells.load(args.cells)
    except (cells.EntryError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    areas = {}
    for entry in entry_list:
        try:
            function.require_threshold(entry)
            areas[entry.name] = lef_area(entry.name, args.lef)
        except (function.FunctionError, LibertyError) as error:
            errors.append(error)
    if errors:
        for error in errors:
            print(f"liberty: {error}", file=sys.stderr)
        print(f"liberty: {args.out} not written", file=sys.stderr)
        return 1

    try:
        text = library_text(entry_list, args.corner, areas, kit_header(args.corner, args.kit_lib))
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} ({len(entry_list)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
