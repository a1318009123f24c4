"""Row template read from the kit's own cells (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_fill_1)."""

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1")
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "nsd": "nSD.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "boundary": "prBoundary.boundary",
}


class TemplateError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise TemplateError(f"no ihp-sg13g2 kit under {root}")
    return kit


def kit_files(kit=None):
    kit = kit or kit_root()
    cells = kit / "libs.ref" / "sg13g2_stdcell"
    files = {
        "gds": cells / "gds" / "sg13g2_stdcell.gds",
        "lef": cells / "lef" / "sg13g2_stdcell.lef",
        "lyp": kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp",
    }
    for path in files.values():
        if not path.is_file():
            raise TemplateError(f"kit file missing: {path}")
    return files


def read_layers(lyp):
    layers = {}
    for props in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source:
            match = re.match(r"(\d+)/(\d+)", source)
            if match:
                layers[name] = (int(match[1]), int(match[2]))
    found = {}
    for key, name in LAYER_NAMES.items():
        if name not in layers:
            raise TemplateError(f"layer {name} not in {lyp}")
        found[key] = layers[name]
    return found


def read_lef(lef_path):
    text = Path(lef_path).read_text()
    site = re.search(r"SITE\s+(\S+)\s+CLASS\s+CORE\s*;.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not site:
        raise TemplateError(f"no core site in {lef_path}")
    sizes = {}
    for cell in KIT_CELLS:
        macro = re.search(rf"MACRO {cell}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
        if not macro:
            raise TemplateError(f"no MACRO {cell} in {lef_path}")
        sizes[cell] = (float(macro[1]), float(macro[2]))
    return site[1], float(site[2]), float(site[3]), sizes


def micron(value):
    return round(value * 0.001, 3)


@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    row_height: float
    vss_rail: tuple
    vdd_rail: tuple
    nwell_y: tuple
    nwell_overhang: float
    psd_pmos_y: tuple
    psd_tap_y: tuple
    psd_overhang: float
    ptap_activ_y: tuple
    ntap_activ_y: tuple
    tap_contact: float
    tap_contact_pitch: float
    tap_contact_first: float
    layers: dict

    def rows(self):
        return [
            ("row height", f"{self.row_height:.2f} um"),
            ("site", f"{self.site_name}, {self.site_width:.2f} um by {self.row_height:.2f} um"),
            ("VSS rail, Metal1", f"y = {self.vss_rail[0]:.2f} to {self.vss_rail[1]:.2f} um, full width"),
            ("VDD rail, Metal1", f"y = {self.vdd_rail[0]:.2f} to {self.vdd_rail[1]:.2f} um, full width"),
            ("NWell", f"y = {self.nwell_y[0]:.2f} to {self.nwell_y[1]:.2f} um, {self.nwell_overhang:.2f} um past each side"),
            ("pSD, PMOS region", f"y = {self.psd_pmos_y[0]:.2f} to {self.psd_pmos_y[1]:.2f} um, {self.psd_overhang:.2f} um past each side"),
            ("pSD, substrate tap", f"y = {self.psd_tap_y[0]:.2f} to {self.psd_tap_y[1]:.2f} um, {self.psd_overhang:.2f} um past each side"),
            ("substrate tap, Activ", f"y = {self.ptap_activ_y[0]:.2f} to {self.ptap_activ_y[1]:.2f} um, full width"),
            ("well tap, Activ", f"y = {self.ntap_activ_y[0]:.2f} to {self.ntap_activ_y[1]:.2f} um, full width"),
            ("tap contacts", f"{self.tap_contact:.2f} um, pitch {self.tap_contact_pitch:.2f} um, first at x = {self.tap_contact_first:.2f} um, on the rail centre lines"),
            ("pins", "Metal1 {}/{}, pin {}/{}, label {}/{}".format(*self.layers["metal1"], *self.layers["metal1_pin"], *self.layers["metal1_text"])),
            ("boundary", "prBoundary {}/{}".format(*self.layers["boundary"])),
        ]


def drawn_region(layout, cell, key):
    """Merged shapes of one template layer under a cell, empty where the layout lacks the layer."""
    index = layout.find_layer(*read().layers[key])
    found = db.Region()
    if index is not None:
        found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def _boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def _full_width(boxes, width_dbu):
    """y span of the boxes that run the whole cell width, in dbu, as a sorted list."""
    return sorted({(box.bottom, box.top) for box in boxes if box.left <= 0 and box.right >= width_dbu})


def _figures(layout, cell, width_dbu, layers):
    figures = {}
    metal = _full_width(_boxes(layout, cell, layers["metal1_pin"]), width_dbu)
    if len(metal) != 2:
        raise TemplateError(f"{cell.name}: expected two full-width rails, found {metal}")
    figures["vss_rail"], figures["vdd_rail"] = metal
    activ = _full_width(_boxes(layout, cell, layers["activ"]), width_dbu)
    if len(activ) != 2:
        raise TemplateError(f"{cell.name}: expected two full-width tap strips, found {activ}")
    figures["ptap_activ_y"], figures["ntap_activ_y"] = activ
    wells = _boxes(layout, cell, layers["nwell"])
    if len(wells) != 1:
        raise TemplateError(f"{cell.name}: expected one NWell box, found {len(wells)}")
    well = wells[0]
    figures["nwell_y"] = (well.bottom, well.top)
    figures["nwell_overhang"] = (-well.left, well.right - width_dbu)
    implants = sorted(_boxes(layout, cell, layers["psd"]), key=lambda box: box.bottom)
    if len(implants) != 2:
        raise TemplateError(f"{cell.name}: expected two pSD boxes, found {len(implants)}")
    figures["psd_tap_y"] = (implants[0].bottom, implants[0].top)
    figures["psd_pmos_y"] = (implants[1].bottom, implants[1].top)
    figures["psd_overhang"] = tuple(sorted({-box.left for box in implants} | {box.right - width_dbu for box in implants}))
    contacts = {box for box in _boxes(layout, cell, layers["cont"])}
    rail_centres = [(low + high) // 2 for low, high in metal]
    on_rails = sorted(box for box in contacts if box.center().y in rail_centres)
    if not on_rails:
        raise TemplateError(f"{cell.name}: no tap contacts on the rail centre lines")
    figures["tap_contact"] = {(box.width(), box.height()) for box in on_rails}
    lefts = sorted({box.left for box in on_rails})
    figures["tap_contact_first"] = lefts[0]
    figures["tap_contact_pitch"] = {b - a for a, b in zip(lefts, lefts[1:])}
    for y in rail_centres:
        if not any(box.center().y == y for box in on_rails):
            raise TemplateError(f"{cell.name}: a rail has no tap contact")
    figures["boundary"] = _boxes(layout, cell, layers["boundary"])
    return figures


@lru_cache(maxsize=None)
def read(kit=None):
    files = kit_files(Path(kit) if kit else None)
    layers = read_layers(files["lyp"])
    site_name, site_width, row_height, sizes = read_lef(files["lef"])
    layout = db.Layout()
    layout.read(str(files["gds"]))
    dbu = layout.dbu
    every = {}
    for name in KIT_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise TemplateError(f"{name} not in {files['gds']}")
        width, height = sizes[name]
        if abs(height - row_height) > 1e-9:
            raise TemplateError(f"{name} is {height} um high, the site {row_height} um")
        width_dbu = round(width / dbu)
        figures = _figures(layout, cell, width_dbu, layers)
        boundary = figures.pop("boundary")
        if [(b.left, b.bottom, b.right, b.top) for b in boundary] != [(0, 0, width_dbu, round(row_height / dbu))]:
            raise TemplateError(f"{name}: prBoundary is not the LEF size")
        every[name] = figures

    first = every[KIT_CELLS[0]]
    pitches = set().union(*(figures.pop("tap_contact_pitch") for figures in every.values()))
    first["tap_contact_pitch"] = pitches
    for name, figures in every.items():
        for key, value in figures.items():
            if key == "tap_contact_pitch":
                continue
            if value != first[key]:
                raise TemplateError(f"{key} differs between {KIT_CELLS[0]} ({first[key]}) and {name} ({value})")
    for key in ("nwell_overhang", "psd_overhang"):
        if len(set(first[key])) != 1:
            raise TemplateError(f"{key} is not the same on both sides: {first[key]}")
    if len(first["tap_contact"]) != 1 or len(first["tap_contact_pitch"]) != 1:
        raise TemplateError("tap contacts are not one size on one pitch")
    (contact_w, contact_h), = first["tap_contact"]
    if contact_w != contact_h:
        raise TemplateError("tap contacts are not square")
    (pitch,) = first["tap_contact_pitch"]

    def span(pair):
        return (micron(pair[0]), micron(pair[1]))

    return Template(
        site_name=site_name,
        site_width=site_width,
        row_height=row_height,
        vss_rail=span(first["vss_rail"]),
        vdd_rail=span(first["vdd_rail"]),
        nwell_y=span(first["nwell_y"]),
        nwell_overhang=micron(first["nwell_overhang"][0]),
        psd_pmos_y=span(first["psd_pmos_y"]),
        psd_tap_y=span(first["psd_tap_y"]),
        psd_overhang=micron(first["psd_overhang"][0]),
        ptap_activ_y=span(first["ptap_activ_y"]),
        ntap_activ_y=span(first["ntap_activ_y"]),
        tap_contact=micron(contact_w),
        tap_contact_pitch=micron(pitch),
        tap_contact_first=micron(first["tap_contact_first"]),
        layers=layers,
    )


def main():
    try:
        template = read()
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    print(f"read from {', '.join(KIT_CELLS)} in {kit_files()['gds']} and {kit_files()['lef']}")
    for item, value in template.rows():
        print(f"{item}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
