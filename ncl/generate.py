"""Command line of the implementation path: schematic, layout and abstract of each cell, drawn through its PCell."""

import argparse
import fcntl
import hashlib
import json
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from . import entries as cell_entries
from . import lef, pcell, schematic

COMMAND = "python3 -m ncl.generate"
# what build_one writes for a cell, by folder
WRITTEN = {"gds": ".gds", "spice": ".spice", "lef": ".lef", "layout": ".json"}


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


def source_key(cells_path, name):
    """Digest of what a cell is drawn from: the file of entries, every source of this package, and the cell's name."""
    digest = hashlib.sha256()
    package = Path(__file__).resolve().parent
    sources = [("entries", Path(cells_path))] + [(str(path.relative_to(package)), path) for path in sorted(package.rglob("*.py"))]
    for label, path in sources:
        data = path.read_bytes()
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)
    digest.update(f"cell {name}\n".encode())
    return digest.hexdigest()


def build_cached(entry, out, cache, cells_path):
    """build_one, unless a build of the same sources is in the cache: the planted faults that patch one cell the
    same way then draw it once in a run. Builds of one key wait for each other."""
    cache.mkdir(parents=True, exist_ok=True)
    key = source_key(cells_path, entry.name)
    stored = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        complete = all((stored / folder / f"{entry.name}{suffix}").is_file() for folder, suffix in WRITTEN.items())
        if not complete:
            partial = cache / f"{key}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            shutil.rmtree(stored, ignore_errors=True)
            build_one(entry, partial)
            partial.rename(stored)
        for folder, suffix in WRITTEN.items():
            (out / folder).mkdir(parents=True, exist_ok=True)
            shutil.copyfile(stored / folder / f"{entry.name}{suffix}", out / folder / f"{entry.name}{suffix}")
    summary = json.loads((stored / "layout" / f"{entry.name}.json").read_text())
    return summary | {"cached": complete}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Draw each entry through its PCell and write its GDS, schematic, LEF and layout record.")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells to draw (default: every entry of the file)")
    parser.add_argument("--cells", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--out", default="build", help="folder for gds/, spice/, lef/ and layout/ (default: build)")
    parser.add_argument("--check", action="store_true", help="check the entries and draw nothing")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="cells drawn at once (default: the CPU count)")
    parser.add_argument("--cache", metavar="DIR",
                        help="folder of earlier builds, by a digest of the entries and this package's sources: a cell "
                             "built from the same sources is copied from there, and a new build is kept there "
                             "(default: no cache)")
    args = parser.parse_args(argv)

    # a kind with no PCell is refused with the bad entries, before anything is drawn
    try:
        found = cell_entries.load(args.cells)
        undrawable = []
        for entry in found:
            try:
                pcell.parameters_of(entry)
            except pcell.PCellError as error:
                undrawable.append(cell_entries.EntryError(entry.name, "kind", str(error).split(": ", 1)[1], args.cells))
        if undrawable:
            raise cell_entries.BadEntries(undrawable)
        unknown = sorted(set(args.names) - {entry.name for entry in found})
        if unknown:
            raise cell_entries.EntryError(None, None, f"no entry named {', '.join(unknown)}", args.cells)
    except cell_entries.EntryError as error:
        return cell_entries.refused(COMMAND, error)
    if args.check:
        return 0
    chosen = [entry for entry in found if not args.names or entry.name in args.names]

    out = Path(args.out)
    failed = 0
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(chosen)))) as pool:
        if args.cache:
            futures = {entry.name: pool.submit(build_cached, entry, out, Path(args.cache).resolve(), args.cells)
                       for entry in chosen}
        else:
            futures = {entry.name: pool.submit(build_one, entry, out) for entry in chosen}
        for name, future in futures.items():
            try:
                summary = future.result()
                print(
                    f"{name}: {summary['width_um']} um wide, {summary['area_um2']} um2, {summary['devices']} devices, "
                    f"routed at try {summary['route_tries']} after {summary['route_rounds']} router rounds, "
                    + (f"copied from the build cache (drawn once in {summary['cpu_s']} CPU s)" if summary.get("cached")
                       else f"{summary['cpu_s']} CPU s")
                )
            except Exception as error:
                failed += 1
                message = str(error)
                print(message if message.startswith(f"{name}: ") else f"{name}: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
