"""Pre-layout schematic of a cell: the first flattening of its networks, with no placement or routing."""

import argparse
import sys
from pathlib import Path

from . import entries, networks, schematic
from .layout import place

COMMAND = "python3 -m ncl.prelayout"


class PrelayoutError(RuntimeError):
    pass


def circuit(entry, built=None):
    """The first flattening of each polarity of the entry's networks, or of networks given."""
    stages = (built or networks.build(entry)).stages
    flattened = {}
    for polarity in ("n", "p"):
        variants = place.realise(entry, stages, polarity)
        if not variants:
            raise PrelayoutError(f"{entry.name}: no flattening of the {polarity} networks")
        flattened[polarity] = variants[0]
    return place.to_circuit(entry, flattened["n"], flattened["p"])[0]


def text(entry, source):
    return schematic.write(circuit(entry), f"{COMMAND} from {source}, a pre-layout schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("cell", help="cell to write")
    parser.add_argument("--cells", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--out", required=True, help="schematic to write")
    args = parser.parse_args(argv)
    try:
        entry = entries.load_one(args.cell, args.cells)
        written = text(entry, args.cells)
    except (OSError, entries.EntryError, networks.NetworkError, PrelayoutError) as error:
        print(f"{args.cell}: cannot write: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(written)
    devices = sum(line.startswith("X") for line in written.splitlines())
    print(f"{args.cell}: {devices} devices in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
