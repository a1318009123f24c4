"""The generator as the KLayout PCell library ncl_sg13g2, for the build and for the layout editor."""

import dataclasses
import tomllib

import klayout.db as db

from . import entries, networks
from .layout.cell import LayoutError, generate, to_klayout

LIBRARY = "ncl_sg13g2"
PCELLS = {"thmn": "THmn", "dreg": "DREG", "mutex": "MUTEX"}
VARIANT_SUFFIXES = {"static": "", "smtncl": "s", "smtncl1": "s1"}
GATE_PARAMETERS = ("m", "n", "weights", "drive", "variant", "reset", "inverted", "entry_name")
REGISTER_PARAMETERS = ("drive", "entry_name")
# the parameters of the PCells whose kind fixes the rest of the entry
FIXED_KINDS = {
    "dreg": dict(m=2, n=2, weights=[1, 1], variant="smtncl1", reset="none", inverted=False),
    "mutex": entries.MUTEX_FIELDS,
}
INTEGER_PARAMETERS = ("m", "n", "drive")

# the name an unnamed entry is checked under, before the library's own name is derived from it
PLACEHOLDER = "ncl_unnamed"

# each entry's drawing, or the error that stopped it, kept for the life of the process,
# so that the build writes the schematic of the very circuit whose shapes the PCell drew
drawings = {}


class PCellError(RuntimeError):
    pass


# what the layout editor shows for a parameter set that is refused or that cannot be drawn
REFUSED = (entries.EntryError, PCellError, networks.NetworkError, LayoutError)


def weights_of(value, n):
    """Weights from comma-separated text, read as the array of a cells.toml entry. Empty text weighs every input 1.

    Text that is no TOML array comes back as it is, and the entry check refuses it as no list.
    """
    if not isinstance(value, str):
        return value
    if not value.strip():
        return [1] * n if isinstance(n, int) and not isinstance(n, bool) and n > 0 else []
    try:
        return tomllib.loads(f"weights = [{value}]")["weights"]
    except tomllib.TOMLDecodeError:
        return value


def derived_name(kind, m, n, weights, variant, reset, inverted, drive):
    """The library's name for a parameter set (ncl_th34w2_1). Weights that are not first-heaviest are all spelt out."""
    if kind == "dreg":
        return f"ncl_dregs_{drive}"
    if kind == "mutex":
        return f"ncl_mutex_{drive}"
    heavy = ""
    if isinstance(weights, (list, tuple)) and all(isinstance(weight, int) for weight in weights):
        ordered = list(weights) == sorted(weights, reverse=True) and min(weights, default=1) >= 1
        if not ordered or any(weight > 1 for weight in weights):
            if any(weight > 9 for weight in weights):
                # every weight, kept apart, so that 12,1 and 1,2 do not read alike
                heavy = "w" + "x".join(str(weight) for weight in weights)
            else:
                heavy = "w" + "".join(str(weight) for weight in weights if weight > 1 or not ordered)
    reset_suffix = "r" if reset == "null" else ""
    inverted_suffix = "i" if inverted is True else ""
    return f"ncl_th{m}{n}{heavy}{reset_suffix}{inverted_suffix}{VARIANT_SUFFIXES.get(variant, '')}_{drive}"


def described(kind, parameters):
    """A parameter set in words, which labels an unnamed entry in a message (m=0, n=4, weights=2,1,1,1, ...)."""
    known = REGISTER_PARAMETERS if kind in FIXED_KINDS else GATE_PARAMETERS
    return ", ".join(f"{name}={parameters[name]}" for name in known if name in parameters and name != "entry_name")


def whole_numbers(parameters):
    """Integer parameters given as whole floats (2.0) taken as the integers they equal. KLayout keeps one
    variant for values that compare equal, so m = 2 and m = 2.0 must draw the same cell whichever comes first."""
    return {name: int(value) if name in INTEGER_PARAMETERS and isinstance(value, float) and value.is_integer() else value
            for name, value in parameters.items()}


def entry_of(kind, parameters):
    """The entry of a PCell's parameters, through the check of cells.toml. An unnamed entry takes the library's
    name only once it has passed, so that a message never names a cell that illegal values made up."""
    if kind not in PCELLS:
        raise PCellError(f"{LIBRARY} has no PCell for kind '{kind}'")
    source = f"{LIBRARY}.{PCELLS[kind]}"
    parameters = whole_numbers(parameters)
    named = parameters.get("entry_name") or ""
    label = named or described(kind, parameters)
    known = REGISTER_PARAMETERS if kind in FIXED_KINDS else GATE_PARAMETERS
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise entries.EntryError(label, unknown[0], f"unknown parameter (known: {', '.join(known)})", source)
    if kind in FIXED_KINDS:
        raw = dict(FIXED_KINDS[kind])
    else:
        raw = {key: parameters[key] for key in ("m", "n", "variant", "reset", "inverted") if key in parameters}
        if "weights" in parameters:
            raw["weights"] = weights_of(parameters["weights"], raw.get("n"))
    raw["kind"] = kind
    if "drive" in parameters:
        raw["drive"] = parameters["drive"]
    raw["name"] = named or PLACEHOLDER
    entry = entries.check_entry(raw, 0, source, label)
    if named:
        return entry
    fields = (entry.m, entry.n, list(entry.weights), entry.variant, entry.reset, entry.inverted, entry.drive)
    return dataclasses.replace(entry, name=derived_name(kind, *fields))


def parameters_of(entry):
    if entry.kind not in PCELLS:
        raise PCellError(f"{entry.name}: {LIBRARY} has no PCell for kind '{entry.kind}'")
    if entry.kind in FIXED_KINDS:
        return {"drive": entry.drive, "entry_name": entry.name}
    return {
        "m": entry.m,
        "n": entry.n,
        "weights": ",".join(str(weight) for weight in entry.weights),
        "drive": entry.drive,
        "variant": entry.variant,
        "reset": entry.reset,
        "inverted": entry.inverted,
        "entry_name": entry.name,
    }


def draw(entry):
    if entry not in drawings:
        try:
            drawings[entry] = generate(entry)
        except Exception as error:
            drawings[entry] = error
    found = drawings[entry]
    if isinstance(found, Exception):
        raise found
    return found


def copy_drawing(drawn, layout, target):
    source = to_klayout(drawn)
    top = source.top_cell()
    for index in source.layer_indexes():
        target.shapes(layout.layer(source.get_info(index))).insert(top.shapes(index))


class Declaration(db.PCellDeclarationHelper):
    kind = None
    names = ()

    def values(self):
        return {name: getattr(self, name) for name in self.names}

    def display_text_impl(self):
        try:
            return entry_of(self.kind, self.values()).name
        except entries.EntryError as error:
            return f"{PCELLS[self.kind]}: {error}"

    def produce_impl(self):
        # the message alone goes on the error layer, where KLayout would add the traceback and the paths
        try:
            drawn = draw(entry_of(self.kind, self.values()))
        except REFUSED as error:
            self.cell.shapes(self.layout.error_layer()).insert(db.Text(str(error), db.Trans()))
            return
        copy_drawing(drawn, self.layout, self.cell)


class Gate(Declaration):
    kind = "thmn"
    names = GATE_PARAMETERS

    def __init__(self):
        super().__init__()
        self.param("m", self.TypeInt, "Threshold m", default=2)
        self.param("n", self.TypeInt, "Inputs n", default=2)
        self.param("weights", self.TypeString, "Weights, comma-separated (empty: all 1)", default="")
        self.param("drive", self.TypeInt, "Drive", default=1)
        self.param("variant", self.TypeString, "Variant", default="static",
                   choices=[(variant, variant) for variant in entries.VARIANTS])
        self.param("reset", self.TypeString, "Reset", default="none", choices=[(reset, reset) for reset in entries.RESETS])
        self.param("inverted", self.TypeBoolean, "Inverted output", default=False)
        self.param("entry_name", self.TypeString, "Cell name (empty: derived)", default="")


class Register(Declaration):
    kind = "dreg"
    names = REGISTER_PARAMETERS

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)
        self.param("entry_name", self.TypeString, "Cell name (empty: derived)", default="")


class Mutex(Register):
    kind = "mutex"


class Library(db.Library):
    def __init__(self):
        self.description = "NULL Convention Logic cells for SG13G2"
        self.layout().register_pcell(PCELLS["thmn"], Gate())
        self.layout().register_pcell(PCELLS["dreg"], Register())
        self.layout().register_pcell(PCELLS["mutex"], Mutex())
        self.register(LIBRARY)


registered = None


def register():
    global registered
    if registered is None:
        registered = Library()
    return registered


def refusals(layout, variant):
    """The messages that KLayout keeps on the error layer of a PCell variant that raised."""
    return [shape.text.string for shape in variant.shapes(layout.error_layer()).each() if shape.is_text()]


def instantiate(entry):
    """The entry drawn through its PCell and flattened into a cell of its own name, with the drawing behind it."""
    register()
    parameters = parameters_of(entry)
    if entry_of(entry.kind, parameters) != entry:
        raise PCellError(f"{entry.name}: the PCell parameters {parameters} do not give back the entry")
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(PCELLS[entry.kind], LIBRARY, parameters)
    if variant is None:
        raise PCellError(f"{entry.name}: library {LIBRARY} has no PCell {PCELLS[entry.kind]}")
    drawn = drawings.get(entry)
    if isinstance(drawn, Exception):
        raise drawn
    if drawn is None:
        raise PCellError(f"{entry.name}: the PCell {LIBRARY}.{PCELLS[entry.kind]} drew nothing")
    refused = refusals(layout, variant)
    if refused:
        raise PCellError(f"{entry.name}: the PCell reports {refused[0]}")

    # the flat copy goes into a layout of its own, so that an entry may bear the name of a PCell
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(entry.name)
    top.copy_tree(variant)
    left = [each.name for each in flat.each_cell()]
    if left != [entry.name]:
        raise PCellError(f"{entry.name}: cells {', '.join(left)} left after flattening")
    return flat, drawn
