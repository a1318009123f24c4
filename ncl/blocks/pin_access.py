"""Pin access of each cell alone, beside a kit cell of like pin count at the same places: the placed sampler block
pruned to one cell (flow/pin_access.tcl), OpenROAD's pin_access on one thread, and its CPU time per unique
instance pattern."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# each cell of sampler_core with a kit cell of as many signal pins
PAIRS = {
    "ncl_th22r_1": "sg13g2_a21oi_1",
    "ncl_th23_1": "sg13g2_nand3_1",
    "ncl_th34w2_1": "sg13g2_a22oi_1",
    "ncl_th23s_1": "sg13g2_nand4_1",
    "ncl_dregs_1": "sg13g2_a221oi_1",
}
SCRIPT = Path(__file__).resolve().parents[2] / "flow" / "pin_access.tcl"


class PinAccessError(RuntimeError):
    pass


def parse(log, label):
    """Patterns, access points generated, signal pins and CPU seconds of the one pin access in an OpenROAD log."""
    fields = {}
    for key, pattern in (("patterns", r"^#unique\s+instances\s+=\s+(\d+)"),
                         ("access_points", r"^#stdCellGenAp\s+=\s+(\d+)"),
                         ("pins", r"^#stdCellPinCnt\s+=\s+(\d+)")):
        found = re.findall(pattern, log, re.M)
        if len(found) != 1:
            raise PinAccessError(f"{label}: {len(found)} lines of {key} in the log, one expected")
        fields[key] = int(found[0])
    after = log.split("Complete pin access.", 1)
    cpu = re.match(r"\s*\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d)", after[1]) if len(after) == 2 else None
    if not cpu:
        raise PinAccessError(f"{label}: no cpu time after 'Complete pin access.' in the log")
    hours, minutes, seconds = (int(value) for value in cpu.groups())
    fields["cpu_s"] = 3600 * hours + 60 * minutes + seconds
    if fields["patterns"] == 0:
        raise PinAccessError(f"{label}: no unique instance pattern")
    fields["cpu_s_per_pattern"] = fields["cpu_s"] / fields["patterns"]
    return fields


def flow_lines(paths):
    """A line for each flow log: its pin access's patterns and CPU, or that it ran none."""
    lines = []
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except OSError as error:
            raise PinAccessError(f"{path}: {error}") from None
        if "Start pin access." not in text:
            lines.append(f"{path}: no pin access")
            continue
        fields = parse(text, str(path))
        lines.append(f"{path}: pin access of {fields['patterns']} patterns, {fields['access_points']} access points, "
                     f"{fields['cpu_s']} CPU s, {fields['cpu_s_per_pattern']:.2f} per pattern")
    return lines


def run(odb, cell, kit, work):
    label = kit or cell
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, ODB=str(Path(odb).resolve()), KEEP=cell, KIT=kit or "")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=work, env=environment,
                          capture_output=True, text=True)
    (work / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PinAccessError(f"{label}: openroad exited {done.returncode}, see {work / f'{label}.log'}")
    return {"cell": label, "in_place_of": cell if kit else ""} | parse(done.stdout, label)


def table(rows):
    lines = [f"{'cell':18} {'in place of':14} {'pins':>5} {'patterns':>8} {'access points':>13} {'CPU s':>7} {'CPU s per pattern':>17}"]
    for row in rows:
        lines.append(f"{row['cell']:18} {row['in_place_of']:14} {row['pins']:5d} {row['patterns']:8d} "
                     f"{row['access_points']:13d} {row['cpu_s']:7d} {row['cpu_s_per_pattern']:17.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ncl.blocks.pin_access", description=__doc__)
    parser.add_argument("--odb", default="build/blocks/sampler_core/4_cts.odb",
                        help="placed block (default: build/blocks/sampler_core/4_cts.odb)")
    parser.add_argument("--work", default="build/pin_access", help="folder for the logs and report.txt (default: build/pin_access)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="OpenROAD runs at once, one thread each")
    parser.add_argument("--flow-logs", nargs="+", metavar="LOG",
                        help="print the pin access of each of these flow logs instead, and run nothing")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"cells to run, each with its kit cell (default: {', '.join(PAIRS)})")
    args = parser.parse_args(argv)
    if args.flow_logs:
        try:
            print("\n".join(flow_lines(args.flow_logs)))
        except PinAccessError as error:
            print(error, file=sys.stderr)
            return 1
        return 0
    unknown = sorted(set(args.cells) - set(PAIRS))
    if unknown:
        print(f"no kit cell is paired with {', '.join(unknown)}", file=sys.stderr)
        return 2
    if not Path(args.odb).is_file():
        print(f"{args.odb}: no such block, run make block first", file=sys.stderr)
        return 2
    work = Path(args.work)
    runs = [(cell, kit) for cell in args.cells or PAIRS for kit in (None, PAIRS[cell])]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run, args.odb, cell, kit, work) for cell, kit in runs]
        try:
            rows = [future.result() for future in futures]
        except PinAccessError as error:
            print(error, file=sys.stderr)
            return 1
    text = table(rows)
    (work / "report.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
