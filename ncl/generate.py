"""Command line of the implementation path: schematic, layout and abstract of each cell, drawn through its PCell."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from . import entries as cell_entries
from . import lef, pcell, schematic


def build_one(entry, out):
    started = time.process_time()
    layout, drawn = pcell.instantiate(entry)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for folder in ("gds", "spice", "lef", "layout"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{entry.name}.gds"), options)
    (out / "spice" / f"{entry.name}.spice").write_text(schematic.write(drawn.circuit))
    (out / "lef" / f"{entry.name}.lef").write_text(lef.write(layout, entry, drawn.circuit))
    summary = {
        "cell": entry.name,
        "width_um": drawn.width / 1000,
        "area_um2": round(drawn.area_um2(), 4),
        "devices": len(drawn.circuit.devices),
        "route_tries": drawn.route_tries,
        "route_rounds": drawn.rounds_spent,
        "cpu_s": round(time.process_time() - started, 1),
    }
    (out / "layout" / f"{entry.name}.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.generate")
    parser.add_argument("--cells", default="cells.toml")
    parser.add_argument("--out", default="build")
    parser.add_argument("--check", action="store_true", help="only validate cells.toml")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)

    try:
        found, errors = cell_entries.load(args.cells)
    except cell_entries.EntryError as error:
        print(error, file=sys.stderr)
        return 2
    except OSError as error:
        print(f"{args.cells}: {error}", file=sys.stderr)
        return 2
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 2
    if args.check:
        return 0
    chosen = [entry for entry in found if not args.names or entry.name in args.names]
    unknown = set(args.names) - {entry.name for entry in found}
    if unknown:
        print(f"{args.cells}: no entry named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2

    out = Path(args.out)
    failed = 0
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(chosen)))) as pool:
        futures = {entry.name: pool.submit(build_one, entry, out) for entry in chosen}
        for name, future in futures.items():
            try:
                summary = future.result()
                print(
                    f"{name}: {summary['width_um']} um wide, {summary['area_um2']} um2, {summary['devices']} devices, "
                    f"routed at try {summary['route_tries']} after {summary['route_rounds']} router rounds, {summary['cpu_s']} CPU s"
                )
            except Exception as error:
                failed += 1
                print(f"{name}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
