import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("thmn", "dreg", "mutex")
VARIANTS = ("static", "smtncl", "smtncl1")
RESETS = ("none", "null")
INPUT_NAMES = ("A", "B", "C", "D")
MAX_INPUTS = 4
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
TOML_PLACE = re.compile(r"\(at line (?P<line>\d+), column (?P<column>\d+)\)")

# the register bit: two rails, each a TH22 of its data input and KI
DREG_RAILS = (("D0", "Q0"), ("D1", "Q1"))
DREG_ACKNOWLEDGE = "KI"

# the MUTEX: each request has its grant, and none of the threshold gate's options
MUTEX_PAIRS = (("R1", "G1"), ("R2", "G2"))
MUTEX_FIELDS = dict(m=1, n=2, weights=[1, 1], variant="static", reset="none", inverted=False)

FIELDS = {
    "name": str,
    "kind": str,
    "m": int,
    "n": int,
    "weights": list,
    "variant": str,
    "reset": str,
    "inverted": bool,
    "drive": int,
}


class EntryError(ValueError):
    """A bad entry, or with no entry named, a file that holds no entries to check."""

    def __init__(self, entry, field_name, message, source="cells.toml"):
        self.entry = entry
        self.field = field_name
        self.source = source
        if entry is None:
            super().__init__(f"{source}: {message}")
        else:
            super().__init__(f"{source}: entry '{entry}', field '{field_name}': {message}")


class BadEntries(EntryError):
    """Every bad entry of one file, a line each."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.entry = self.field = None
        self.source = self.errors[0].source
        ValueError.__init__(self, "\n".join(str(error) for error in self.errors))


@dataclass(frozen=True)
class Entry:
    name: str
    kind: str
    m: int
    n: int
    weights: tuple
    variant: str
    reset: str
    inverted: bool
    drive: int

    @property
    def inputs(self):
        if self.kind == "dreg":
            return tuple(data for data, _ in DREG_RAILS) + (DREG_ACKNOWLEDGE,)
        if self.kind == "mutex":
            return tuple(request for request, _ in MUTEX_PAIRS)
        return INPUT_NAMES[: self.n]

    @property
    def outputs(self):
        if self.kind == "dreg":
            return tuple(output for _, output in DREG_RAILS)
        if self.kind == "mutex":
            return tuple(grant for _, grant in MUTEX_PAIRS)
        return ("Y" if self.inverted else "X",)

    @property
    def output(self):
        if len(self.outputs) != 1:
            raise EntryError(self.name, "kind", f"a {self.kind} cell has outputs {', '.join(self.outputs)}, not one")
        return self.outputs[0]

    @property
    def has_reset(self):
        return self.reset == "null"

    @property
    def has_sleep(self):
        return self.variant in ("smtncl", "smtncl1")

    @property
    def pins(self):
        pins = list(self.inputs)
        if self.has_reset:
            pins.append("RESET_B")
        if self.has_sleep:
            pins.append("SLEEP")
        return pins

    @property
    def ports(self):
        return list(self.outputs) + self.pins + ["VDD", "VSS"]


def check_entry(raw, position, source="cells.toml", label=None):
    """An entry from a table of cells.toml or from the parameters of a PCell, which names itself as source and
    may label the entry by its parameters."""
    if label is None:
        label = raw.get("name") if isinstance(raw.get("name"), str) else f"#{position + 1}"
    for key, kind in FIELDS.items():
        if key not in raw:
            raise EntryError(label, key, "missing", source)
        value = raw[key]
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise EntryError(label, key, f"must be an integer, not {value!r}", source)
        if not isinstance(value, kind):
            raise EntryError(label, key, f"must be {kind.__name__}, not {value!r}", source)
    unknown = sorted(set(raw) - set(FIELDS))
    if unknown:
        raise EntryError(label, unknown[0], "unknown field", source)

    if not NAME.fullmatch(raw["name"]):
        raise EntryError(label, "name", f"'{raw['name']}' is not a cell name (a letter, then letters, digits or _)", source)
    if raw["kind"] not in KINDS:
        raise EntryError(label, "kind", f"unknown kind '{raw['kind']}' (known: {', '.join(KINDS)})", source)
    if raw["variant"] not in VARIANTS:
        raise EntryError(label, "variant", f"unknown variant '{raw['variant']}' (known: {', '.join(VARIANTS)})", source)
    if raw["reset"] not in RESETS:
        raise EntryError(label, "reset", f"unknown reset '{raw['reset']}' (known: {', '.join(RESETS)})", source)
    n, m, weights = raw["n"], raw["m"], raw["weights"]
    if n < 1 or n > MAX_INPUTS:
        raise EntryError(label, "n", f"{n} inputs, the limit is 1 to {MAX_INPUTS}", source)
    if m < 1:
        raise EntryError(label, "m", f"threshold {m} is below 1", source)
    if len(weights) != n:
        raise EntryError(label, "weights", f"{len(weights)} weights for {n} inputs", source)
    for weight in weights:
        if isinstance(weight, bool) or not isinstance(weight, int):
            raise EntryError(label, "weights", f"weight {weight!r} is not an integer", source)
        if weight < 1:
            raise EntryError(label, "weights", f"weight {weight} is below 1", source)

    # the bound is the weight sum, not n: TH54w22 is a valid gate
    if m > sum(weights):
        raise EntryError(label, "m", f"threshold {m} is above the weight sum {sum(weights)}", source)
    if raw["drive"] < 1:
        raise EntryError(label, "drive", f"drive {raw['drive']} is below 1", source)
    if raw["kind"] == "dreg":
        check_register(label, raw, source)
    if raw["kind"] == "mutex":
        check_mutex(label, raw, source)
    if raw["reset"] == "null" and raw["variant"] in ("smtncl", "smtncl1"):
        raise EntryError(label, "reset", f"a {raw['variant']} gate has no reset input", source)
    return Entry(
        name=raw["name"],
        kind=raw["kind"],
        m=m,
        n=n,
        weights=tuple(weights),
        variant=raw["variant"],
        reset=raw["reset"],
        inverted=raw["inverted"],
        drive=raw["drive"],
    )


def check_register(label, raw, source):
    """A register bit is two SMTNCL1 TH22 rails with a shared sleep; nothing else is drawn."""
    for key, wanted in (("m", 2), ("n", 2), ("weights", [1, 1])):
        if raw[key] != wanted:
            raise EntryError(label, key, f"a dreg cell is a TH22 per rail: m = 2, n = 2, weights = [1, 1], not {key} = {raw[key]}", source)
    if raw["variant"] != "smtncl1":
        raise EntryError(label, "variant", f"a dreg cell is smtncl1, not {raw['variant']}", source)
    if raw["reset"] != "none":
        raise EntryError(label, "reset", "a dreg cell has no reset", source)
    if raw["inverted"]:
        raise EntryError(label, "inverted", "a dreg cell has no inverted output", source)


def check_mutex(label, raw, source):
    """A MUTEX has two requests and their grants, and none of the threshold gate's options."""
    for key, wanted in MUTEX_FIELDS.items():
        if raw[key] != wanted:
            raise EntryError(label, key, "a mutex cell takes m = 1, n = 2, weights = [1, 1], variant static, reset none "
                                         f"and inverted false, not {key} = {raw[key]!r}", source)


def parse(text, source="cells.toml"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        reason = str(error)
        place = TOML_PLACE.search(reason)
        if place:
            reason = reason[: place.start()].rstrip()
            source = f"{source}, line {place['line']}, column {place['column']}"
        raise EntryError(None, None, f"not valid TOML: {reason}", source) from None
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise EntryError(None, None, "no [[cell]] entries", source)
    extra = sorted(set(data) - {"cell"})
    if extra:
        raise EntryError(None, None, f"unknown top-level table '{extra[0]}'", source)
    return cells


def read(path="cells.toml"):
    """Every good entry of a file, and an EntryError for each bad one."""
    source = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EntryError(None, None, f"cannot be read ({error.strerror or error})", source) from None
    entries, errors, seen = [], [], set()
    for position, raw in enumerate(parse(text, source)):
        if not isinstance(raw, dict):
            errors.append(EntryError(f"#{position + 1}", "(entry)", "not a table", source))
            continue
        try:
            entry = check_entry(raw, position, source)
        except EntryError as error:
            errors.append(error)
            continue
        if entry.name in seen:
            errors.append(EntryError(entry.name, "name", "appears twice", source))
            continue
        seen.add(entry.name)
        entries.append(entry)
    return entries, errors


def load(path="cells.toml"):
    """Every entry of a file. One bad entry refuses the file, with every bad entry listed, so a tool writes nothing."""
    entries, errors = read(path)
    if errors:
        raise BadEntries(errors)
    return entries


def refused(tool, error):
    """Print why a tool wrote nothing, a line for each bad entry, and give the exit status of every such refusal."""
    for line in str(error).splitlines():
        print(line, file=sys.stderr)
    print(f"{tool}: nothing written", file=sys.stderr)
    return 1


def load_one(name, path="cells.toml"):
    for entry in load(path):
        if entry.name == name:
            return entry
    raise EntryError(None, None, f"no entry named '{name}'", str(path))
