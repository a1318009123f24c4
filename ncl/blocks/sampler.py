"""Sampler block: every row cell of a signoff configuration, placed in both row orientations, each at every
Metal2 track offset or, for the cells of another configuration's block, once."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from .. import entries as cell_entries
from .. import template as kit_template

ORIENTATIONS = ("R0", "MX")
# the platform's Metal2 tracks are 0.42 um apart and the sites 0.48 um, so a cell
# meets the tracks at seven different offsets, one for each residue of its x in sites
TRACK_OFFSETS = 7
GENERATOR = "ncl.blocks.sampler"


class SamplerError(ValueError):
    pass


def read_config(path, root):
    """The configuration with its includes merged, as signoff adds them up."""
    merged = {"library": {}, "cell": []}
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop()
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            data = tomllib.loads(current.read_text())
        except OSError as error:
            raise SamplerError(f"{current}: {error}") from None
        except tomllib.TOMLDecodeError as error:
            raise SamplerError(f"{current}: not valid TOML: {error}") from None
        for key, value in data.get("library", {}).items():
            if key in merged["library"]:
                raise SamplerError(f"{current}: [library] {key} is given twice")
            merged["library"][key] = value
        merged["cell"].extend(data.get("cell", []))
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(root / name)
    return merged


def as_list(value):
    if value in (None, ""):
        return []
    return [value] if isinstance(value, str) else list(value)


def expand(pattern, cell, root, source):
    if any(mark in pattern for mark in ("$", "*")):
        raise SamplerError(f"{source}: path '{pattern}' of {cell} uses a variable or wildcard")
    return (root / pattern.replace("{cell}", cell)).resolve()


def row_cells(config, root, source):
    """Name, LEF files and layout of each row cell, in the configuration's order."""
    library = config["library"]
    names = as_list(library.get("cells"))
    if not names:
        raise SamplerError(f"{source}: [library] cells is missing or empty")
    own = {}
    for table in config["cell"]:
        if "name" not in table:
            raise SamplerError(f"{source}: a [[cell]] table has no name")
        own[table["name"]] = table
        if table["name"] not in names:
            names.append(table["name"])

    cells = []
    for name in names:
        settings = {**library, **own.get(name, {})}
        if not settings.get("row", True):
            continue
        lefs = [expand(pattern, name, root, source) for pattern in as_list(settings.get("lef"))]
        layouts = as_list(settings.get("layout"))
        if not lefs or len(layouts) != 1:
            raise SamplerError(f"{source}: {name} needs a LEF and exactly one layout")
        layout = expand(layouts[0], name, root, source)
        if layout.suffix != ".gds":
            raise SamplerError(f"{source}: layout of {name} is {layout.name}, the flow reads only GDS")
        cells.append((name, lefs, layout))
    if not cells:
        raise SamplerError(f"{source}: no row cell to place")
    return cells


def lef_sites(lef_paths, cell, site_width):
    """Width of the MACRO in sites."""
    for path in lef_paths:
        text = path.read_text()
        macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not macro:
            continue
        size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1))
        if not size:
            raise SamplerError(f"{path}: MACRO {cell} has no SIZE")
        sites = float(size.group(1)) / site_width
        if abs(sites - round(sites)) > 1e-6:
            raise SamplerError(f"{path}: {cell} is {size.group(1)} um wide, not a whole number of {site_width} um sites")
        return round(sites)
    raise SamplerError(f"no MACRO {cell} in {', '.join(str(path) for path in lef_paths)}")


def lef_pins(lef_paths, cell):
    """Signal pins and their directions from the MACRO of that name."""
    for path in lef_paths:
        try:
            text = path.read_text()
        except OSError as error:
            raise SamplerError(f"{path}: {error}") from None
        macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not macro:
            continue
        pins = {}
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro.group(1), re.M | re.S):
            body = pin.group(2)
            use = re.search(r"\bUSE\s+(\w+)", body)
            if use and use.group(1) != "SIGNAL":
                continue
            direction = re.search(r"\bDIRECTION\s+(\w+)", body)
            pins[pin.group(1)] = direction.group(1) if direction else "INOUT"
        return pins
    raise SamplerError(f"no MACRO {cell} in {', '.join(str(path) for path in lef_paths)}")


def cell_pins(name, lefs, cells_toml):
    entry = cell_entries.load_one(name, cells_toml)
    inputs, outputs = list(entry.pins), list(entry.outputs)
    wanted = {pin: "INPUT" for pin in inputs} | {pin: "OUTPUT" for pin in outputs}
    drawn = lef_pins(lefs, name)
    if drawn != wanted:
        raise SamplerError(
            f"{name}: cells.toml gives pins {sorted(wanted.items())}, its LEF has {sorted(drawn.items())}"
        )
    return inputs, outputs


def instances(cells, copies, once=()):
    """Instance name, cell, row orientation and group, for each copy of each orientation. The cells placed
    once follow the copies as a group of their own, so that the copies keep equal widths."""
    chosen = []
    for orientation in ORIENTATIONS:
        for copy in range(copies):
            for name, inputs, outputs in cells:
                if name not in once:
                    chosen.append((f"{name}_{orientation.lower()}_{copy}", name, orientation, copy, inputs, outputs))
        for name, inputs, outputs in cells:
            if name in once:
                chosen.append((f"{name}_{orientation.lower()}_0", name, orientation, copies, inputs, outputs))
    return chosen


def gaps(group_sites, least):
    """Sites after each copy, so that every cell moves by one track offset from copy to copy."""
    gap = least
    while (group_sites + gap) % TRACK_OFFSETS != 1:
        gap += 1
    return gap


def offsets(cell_sites, copies, least):
    """The x of every instance in sites from the first copy's start, per cell, for one orientation."""
    group = sum(cell_sites.values())
    step = group + gaps(group, least)
    found = {}
    start = 0
    for name, sites in cell_sites.items():
        found[name] = [start + copy * step for copy in range(copies)]
        start += sites
    return found


def write_verilog(module, chosen, header):
    ports, bodies = [], []
    for instance, cell, _, _, inputs, outputs in chosen:
        ports += [f"  input {instance}_{pin}" for pin in inputs]
        ports += [f"  output {instance}_{pin}" for pin in outputs]
        connections = ",\n".join(f"    .{pin}({instance}_{pin})" for pin in inputs + outputs)
        bodies.append(f"  {cell} {instance} (\n{connections}\n  );\n")
    return (
        f"// {header}\n"
        f"module {module} (\n" + ",\n".join(ports) + "\n);\n\n" + "\n".join(bodies) + "endmodule\n"
    )


PLACE_PROCEDURE = r"""
proc sampler_place { groups gap_sites margin_sites offsets } {
  # gap_sites: the sites left after each copy; offsets: sites after which the track offset repeats
  set block [ord::get_db_block]
  set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
  }}} [$block getRows]]
  if { [llength $rows] < 2 } {
    utl::error FLW 801 "sampler: the core has [llength $rows] rows, two are needed"
  }
  set site [[lindex $rows 0] getSite]
  set site_width [$site getWidth]
  set gap [expr {$gap_sites * $site_width}]

  # rows of each orientation, from the middle of the core up
  set middle [expr {[llength $rows] / 2}]
  if { [[lindex $rows $middle] getOrient] ne "R0" } {
    incr middle -1
  }
  foreach orientation {R0 MX} {
    set usable($orientation) {}
    foreach row [lrange $rows $middle end] {
      if { [$row getOrient] eq $orientation } {
        lappend usable($orientation) $row
      }
    }
  }

  # width of every group, and of each orientation's groups side by side
  foreach orientation {R0 MX} {
    set total($orientation) 0
  }
  foreach group $groups {
    lassign $group orientation names
    set width 0
    foreach name $names {
      set inst [$block findInst $name]
      if { $inst eq "NULL" } {
        utl::error FLW 802 "sampler: instance $name is not in the netlist"
      }
      incr width [[$inst getMaster] getWidth]
    }
    lappend widths $width
    if { $total($orientation) > 0 } {
      incr total($orientation) $gap
    }
    incr total($orientation) $width
  }

  foreach orientation {R0 MX} {
    set cursor($orientation) [sampler_row_start [lindex $usable($orientation) 0] \
      $total($orientation) $site_width $margin_sites]
  }
  foreach group $groups width $widths {
    lassign $group orientation names
    set row [lindex $usable($orientation) 0]
    if { $row eq "" } {
      utl::error FLW 803 "sampler: no $orientation row is left for [lindex $names 0]"
    }
    set row_box [$row getBBox]
    set limit [expr {[$row_box xMax] - $margin_sites * $site_width}]
    if { $cursor($orientation) + $width > $limit } {
      set usable($orientation) [lrange $usable($orientation) 1 end]
      set row [lindex $usable($orientation) 0]
      if { $row eq "" } {
        utl::error FLW 804 "sampler: the $orientation rows are full at [lindex $names 0]"
      }
      # a copy that moves to the next row keeps the track offset it would have had
      set wanted $cursor($orientation)
      set cursor($orientation) [sampler_row_start $row 0 $site_width $margin_sites]
      set period [expr {$offsets * $site_width}]
      incr cursor($orientation) [expr {($wanted - $cursor($orientation)) % $period}]
      if { $cursor($orientation) + $width > $limit } {
        utl::error FLW 805 "sampler: a row is narrower than the group of [lindex $names 0]"
      }
    }
    set y [lindex [$row getOrigin] 1]
    foreach name $names {
      set inst [$block findInst $name]
      $inst setOrient $orientation
      $inst setLocation $cursor($orientation) $y
      $inst setPlacementStatus FIRM
      # on the nets, not the instance, which would lose its supply connections
      foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if { $net ne "NULL" && [$net getSigType] eq "SIGNAL" } {
          $net setDoNotTouch 1
        }
      }
      incr cursor($orientation) [[$inst getMaster] getWidth]
    }
    incr cursor($orientation) $gap
  }

  foreach group $groups {
    foreach name [lindex $group 1] {
      set inst [$block findInst $name]
      set box [$inst getBBox]
      puts "sampler: $name [$inst getOrient] at [ord::dbu_to_microns [$box xMin]]\
        [ord::dbu_to_microns [$box yMin]]"
    }
  }
}

# centred when the whole width fits, else from the left margin
proc sampler_row_start { row width site_width margin_sites } {
  set origin [lindex [$row getOrigin] 0]
  set box [$row getBBox]
  set free [expr {[$box xMax] - $origin - $width}]
  set sites [expr {max($margin_sites, $free / 2 / $site_width)}]
  return [expr {$origin + $sites * $site_width}]
}
"""


def write_place_tcl(chosen, header, gap_sites, margin_sites):
    groups = {}
    for instance, _, orientation, copy, _, _ in chosen:
        groups.setdefault((orientation, copy), []).append(instance)
    lines = [f"  {{{orientation} {{{' '.join(names)}}}}}" for (orientation, _), names in groups.items()]
    return (
        f"# {header}\n"
        + PLACE_PROCEDURE
        + "\nsampler_place {\n"
        + "\n".join(lines)
        + f"\n}} {gap_sites} {margin_sites} {TRACK_OFFSETS}\n"
    )


def write_make(module, cells, header):
    lefs = sorted({str(path) for _, paths, _ in cells for path in paths})
    layouts = [str(layout) for _, _, layout in cells]
    return (
        f"# {header}\n"
        f"SAMPLER_CELLS = {' '.join(name for name, _, _ in cells)}\n"
        f"SAMPLER_LEFS = {' '.join(lefs)}\n"
        f"SAMPLER_GDS = {' '.join(layouts)}\n"
    )


def write_if_changed(path, text):
    # an unchanged netlist keeps its time, so make does not rerun the flow
    if path.exists() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="Write the netlist, placement script and flow settings of a sampler block.")
    parser.add_argument("--config", required=True, help="signoff configuration, e.g. signoff/ncl_core.toml")
    parser.add_argument("--cells", default="cells.toml", help="file of entries (default: cells.toml)")
    parser.add_argument("--name", required=True, help="module name, e.g. sampler_core")
    parser.add_argument("--out", required=True, help="folder for NAME.v, NAME.place.tcl and NAME.mk")
    parser.add_argument("--copies", type=int, default=TRACK_OFFSETS, help="instances of each cell in each orientation")
    parser.add_argument("--gap-sites", type=int, default=4, help="least sites between copies")
    parser.add_argument("--margin-sites", type=int, default=4, help="sites left free at each end of a row")
    parser.add_argument("--once", metavar="CONFIG",
                        help="configuration whose cells are placed once in each orientation, as its own block holds them "
                             "at every offset (default: none)")
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        if args.copies < 1:
            raise SamplerError(f"--copies {args.copies} is below 1")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.name):
            raise SamplerError(f"--name {args.name} is not a Verilog identifier")
        cells = row_cells(read_config(args.config, root), root, args.config)
        once = set()
        if args.once:
            once = {name for name, _, _ in row_cells(read_config(args.once, root), root, args.once)}
            if once - {name for name, _, _ in cells}:
                raise SamplerError(f"{args.once}: cells {', '.join(sorted(once - {name for name, _, _ in cells}))} are not in {args.config}")
            if not {name for name, _, _ in cells} - once:
                raise SamplerError(f"{args.once} holds every cell of {args.config}, so no cell is placed at every offset")
        pinned = [(name, *cell_pins(name, lefs, args.cells)) for name, lefs, _ in cells]
        for _, _, layout in cells:
            if not layout.exists():
                raise SamplerError(f"{layout}: no such layout, run python3 -m ncl.generate first")
    except (SamplerError, cell_entries.EntryError) as error:
        print(error, file=sys.stderr)
        return 2

    chosen = instances(pinned, args.copies, once)
    site_width = kit_template.read().site_width
    cell_sites = {name: lef_sites(lefs, name, site_width) for name, lefs, _ in cells if name not in once}
    gap_sites = gaps(sum(cell_sites.values()), args.gap_sites)
    sources = ", ".join([args.config] + ([args.once] if args.once else []))
    header = f"generated by {GENERATOR} from {sources} and {args.cells}, do not edit"
    out = Path(args.out)
    written = {
        out / f"{args.name}.v": write_verilog(args.name, chosen, header),
        out / f"{args.name}.place.tcl": write_place_tcl(chosen, header, gap_sites, args.margin_sites),
        out / f"{args.name}.mk": write_make(args.name, cells, header),
    }
    for path, text in written.items():
        state = "written" if write_if_changed(path, text) else "unchanged"
        print(f"{path}: {state}")
    print(f"{args.name}: {len(chosen)} instances of {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
