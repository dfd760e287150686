"""Read the row template from the kit's standard cells and check it against [vars] of the specification."""

import argparse
import json
import os
import sys
import tomllib

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RULES = ["NW_c", "NW_d", "pSD_c", "pSD_d", "pSD_i", "pSD_j", "Gat_c", "Gat_d", "Act_b"]


class TemplateError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Cell:
    def __init__(self, layout, name, path):
        self.cell = layout.cell(name)
        if self.cell is None:
            raise TemplateError(f"{path}: cell {name} not found")
        self.layout = layout
        self.name = name
        self.path = path

    def polygons(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            raise TemplateError(f"{self.path}: layer {layer} {LAYERS[layer]} not found")
        found = set(db.Region(self.cell.begin_shapes_rec(index)).each())
        if not found:
            raise TemplateError(f"{self.path}: no {layer} in {self.name}")
        return found

    def fail(self, what):
        raise TemplateError(f"{self.path}: {what} in {self.name}")

    def boundary(self):
        shapes = self.polygons("prBoundary")
        if len(shapes) != 1 or not next(iter(shapes)).is_box():
            self.fail("prBoundary is not a single box")
        box = shapes.pop().bbox()
        if box.left != 0 or box.bottom != 0:
            self.fail("prBoundary does not start at the origin")
        return box

    def strip(self, layer, y, width, flush=False):
        dbu = self.layout.dbu
        where = f"{layer} across y = {snap(y * dbu)}"
        hits = [shape for shape in self.polygons(layer) if shape.inside(db.Point(width // 2, y))]
        if len(hits) != 1 or not hits[0].is_box():
            self.fail(f"no single {where} box")
        box = hits[0].bbox()
        overhang = -box.left
        if overhang < 0 or box.right - width != overhang or (flush and overhang != 0):
            self.fail(f"{where} does not span the cell width")
        return [snap(box.bottom * dbu), snap(box.top * dbu)], snap(overhang * dbu)


def read_rules(path):
    try:
        with open(path) as stream:
            rules = json.load(stream)
    except OSError as error:
        raise TemplateError(f"{path}: cannot read ({error.strerror})")
    except ValueError as error:
        raise TemplateError(f"{path}: not valid JSON ({error})")
    if not isinstance(rules, dict) or not isinstance(rules.get("drc_rules"), dict):
        raise TemplateError(f"{path}: no drc_rules table")
    values = {}
    for name in RULES:
        value = rules["drc_rules"].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{path}: drc_rules has no number for {name}")
        values[name] = value
    return values


def rail_contacts(cell, rail, dbu):
    low, high = (round(edge / dbu) for edge in rail)
    shapes = [shape for shape in cell.polygons("Cont") if low <= shape.bbox().bottom and shape.bbox().top <= high]
    if len(shapes) < 2:
        cell.fail(f"fewer than two Cont on the rail at y = {rail}")
    boxes = sorted((shape.bbox() for shape in shapes), key=lambda box: box.left)
    size = boxes[0].width()
    if not all(shape.is_box() for shape in shapes) or any(box.width() != size or box.height() != size for box in boxes):
        cell.fail(f"Cont on the rail at y = {rail} are not equal squares")
    lefts = [box.left for box in boxes]
    pitches = {second - first for first, second in zip(lefts, lefts[1:])}
    if len(pitches) != 1:
        cell.fail(f"Cont on the rail at y = {rail} are not evenly spaced")
    return lefts, size, pitches.pop()


def read_template(gds, rules):
    if not os.path.isfile(gds):
        raise TemplateError(f"{gds}: file not found")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise TemplateError(f"{gds}: KLayout cannot read it ({reason})")
    dbu = layout.dbu
    inverter = Cell(layout, "sg13g2_inv_1", gds)
    filler = Cell(layout, "sg13g2_fill_1", gds)
    decap = Cell(layout, "sg13g2_decap_4", gds)
    rule = read_rules(rules)

    # boundary
    height = inverter.boundary().height()
    for cell in (filler, decap):
        if cell.boundary().height() != height:
            cell.fail("prBoundary height differs from sg13g2_inv_1")
    width = filler.boundary().width()
    values = {"cell_height": snap(height * dbu), "site_width": snap(width * dbu)}

    # rails, taps and wells
    values["vss_rail_y"], _ = filler.strip("Metal1", 0, width, flush=True)
    values["vdd_rail_y"], _ = filler.strip("Metal1", height, width, flush=True)
    values["subtap_activ_y"], _ = filler.strip("Activ", 0, width, flush=True)
    values["subtap_psd_y"], values["psd_overhang"] = filler.strip("pSD", 0, width)
    values["welltap_activ_y"], _ = filler.strip("Activ", height, width, flush=True)
    values["nwell_y"], values["nwell_overhang"] = filler.strip("NWell", height, width)
    pmos_y = (values["nwell_y"][0] + values["welltap_activ_y"][0]) / 2
    inverter_width = inverter.boundary().width()
    values["pmos_psd_y"], _ = inverter.strip("pSD", round(pmos_y / dbu), inverter_width)

    # rail contacts
    vss = rail_contacts(decap, values["vss_rail_y"], dbu)
    if rail_contacts(decap, values["vdd_rail_y"], dbu) != vss:
        decap.fail("Cont on the VSS and VDD rails differ")
    lefts, size, pitch = vss
    values["rail_contact_size"] = snap(size * dbu)
    values["rail_contact_x"] = snap(lefts[0] * dbu)
    values["rail_contact_pitch"] = snap(pitch * dbu)

    # device windows
    gate_space = rule["Gat_d"] + rule["Gat_c"]
    subtap_top = values["subtap_activ_y"][1]
    subtap_psd_top = values["subtap_psd_y"][1]
    nwell_bottom = values["nwell_y"][0]
    psd_bottom, psd_top = values["pmos_psd_y"]
    welltap_bottom = values["welltap_activ_y"][0]
    values["nmos_activ_y"] = [
        snap(max(subtap_top + gate_space, subtap_psd_top + rule["pSD_j"], subtap_psd_top + rule["pSD_d"])),
        snap(min(nwell_bottom - rule["NW_d"], psd_bottom - rule["pSD_j"], psd_bottom - rule["pSD_d"])),
    ]
    values["pmos_activ_y"] = [
        snap(max(nwell_bottom + rule["NW_c"], psd_bottom + rule["pSD_i"], psd_bottom + rule["pSD_c"])),
        snap(min(psd_top - rule["pSD_i"], psd_top - rule["pSD_c"],
                 welltap_bottom - rule["Act_b"], welltap_bottom - gate_space)),
    ]
    return values


def read_vars(path, keys):
    try:
        with open(path, "rb") as stream:
            spec = tomllib.load(stream)
    except OSError as error:
        raise TemplateError(f"{path}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})")
    table = spec.get("vars")
    if not isinstance(table, dict):
        raise TemplateError(f"{path}: no [vars] table")
    for key in keys:
        if key not in table:
            raise TemplateError(f"{path}: [vars] has no {key}")
    return table


def agrees(kit, spec, tolerance):
    if isinstance(kit, list):
        return (isinstance(spec, list) and len(spec) == len(kit)
                and all(agrees(a, b, tolerance) for a, b in zip(kit, spec)))
    if isinstance(spec, bool) or not isinstance(spec, (int, float)):
        return False
    # allow for float rounding at the limit
    return abs(kit - spec) <= tolerance + 1e-9


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit files cannot be found (set it or give --gds and --rules)")
    return os.path.join(root, "ihp-sg13g2", *parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="kit standard cell layout")
    parser.add_argument("--rules", help="kit DRC rule values (JSON)")
    parser.add_argument("--spec", default=os.path.join("signoff", "sg13g2_csl.limits.toml"))
    parser.add_argument("--tolerance", type=float, default=0.001, metavar="UM")
    args = parser.parse_args()

    try:
        gds = args.gds or kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
        rules = args.rules or kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks",
                                       "sg13g2_tech_default.json")
        values = read_template(gds, rules)
        for key, value in values.items():
            print(f"{key} = {value}")
        table = read_vars(args.spec, values)
    except TemplateError as error:
        print(f"read_template: {error}", file=sys.stderr)
        return 2

    misses = [key for key, value in values.items() if not agrees(value, table[key], args.tolerance)]
    for key in misses:
        print(f"mismatch: {key} is {values[key]} in the kit and {table[key]} in {args.spec}")
    if misses:
        return 1
    print("template matches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
