# Wide-metal spacing without shielding

import argparse
import json
import os
import re
import sys

import klayout.db as db

RULE_FILES = [
    ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
    ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json"),
]
LAYER_FILE = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")
METALS = [1, 2, 3, 4, 5]
GDS_HEADER = b"\x00\x06\x00\x02"

layer_line = re.compile(r"^\s*metal(\d)_drw\s*=")
layer_form = re.compile(r"^\s*metal(\d)_drw\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)\s*(#.*)?$")


class Failure(Exception):
    pass


# Choose the rule file as the kit's run_drc.py does
def rule_values(kit):
    paths = [os.path.join(kit, *parts) for parts in RULE_FILES]
    path = next((path for path in paths if os.path.isfile(path)), None)
    if path is None:
        raise Failure(f"no rule JSON in {kit} (looked for {' and '.join(paths)})")
    try:
        with open(path) as stream:
            rules = json.load(stream).get("drc_rules")
    except (OSError, ValueError, AttributeError) as error:
        raise Failure(f"cannot read the rules in {path}: {error}")
    if not isinstance(rules, dict):
        raise Failure(f"{path} holds no drc_rules table")
    values = {}
    for prefix in ("M1", "Mn"):
        for suffix in ("e", "e_w", "e_cr"):
            name = f"{prefix}_{suffix}"
            value = rules.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise Failure(f"{path} has no positive number for {name}")
            values[name] = float(value)
    return path, values


# Read the drawing layer of each metal from the kit's deck
def metal_layers(kit):
    path = os.path.join(kit, *LAYER_FILE)
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read the layer file {path}: {error}")
    layers = {}
    for number, line in enumerate(lines, 1):
        if not layer_line.match(line):
            continue
        form = layer_form.match(line)
        if not form:
            raise Failure(f"{path} line {number}: unparsed layer definition: {line.strip()}")
        metal = int(form.group(1))
        if metal in layers:
            raise Failure(f"{path} line {number}: Metal{metal} is defined twice")
        layers[metal] = (int(form.group(2)), int(form.group(3)))
    missing = [f"Metal{metal}" for metal in METALS if metal not in layers]
    if missing:
        raise Failure(f"{path} defines no drawing layer for {', '.join(missing)}")
    return path, layers


def read_layout(path):
    if not os.path.isfile(path):
        raise Failure(f"missing GDS {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    if not header:
        raise Failure(f"empty GDS {path}")
    if header != GDS_HEADER:
        raise Failure(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"garbled GDS {path}: {error}")
    return layout


def pick_cells(layout, path, name, every):
    tops = layout.top_cells()
    if every:
        if not tops:
            raise Failure(f"{path} holds no cell")
        return sorted(tops, key=lambda cell: cell.name)
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Failure(f"{path} holds no cell {name}")
        return [cell]
    if len(tops) != 1:
        raise Failure(f"{path} has {len(tops)} top cells, not one (name one with --cell)")
    return tops


def metal_count(cell, layer):
    index = cell.layout().find_layer(*layer)
    return 0 if index is None else db.Region(cell.begin_shapes_rec(index)).count()


def rules_for(values):
    rules = []
    for metal in METALS:
        prefix = "M1" if metal == 1 else "Mn"
        rules.append((f"M{metal}.e", metal, values[f"{prefix}_e"], values[f"{prefix}_e_w"],
                      values[f"{prefix}_e_cr"]))
    return rules


def microns(value, dbu):
    return f"{value * dbu:.3f}"


def edge_text(edge, dbu):
    return (f"({microns(edge.x1, dbu)},{microns(edge.y1, dbu)};"
            f"{microns(edge.x2, dbu)},{microns(edge.y2, dbu)})")


# Check one rule on one cell, with the side lines if a width is given
def check_rule(cell, layer, rule, width, height):
    name, metal, space, wide, run = rule
    layout = cell.layout()
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    metal_region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    sides = {}

    # Add a wide line half the rule beyond each side for the check only, since two abutting cells
    # can meet under the rule only at their common side and each must keep half of the space
    if width is not None:
        right = round(width / dbu)
        half = round(space / 2 / dbu)
        thickness = round(2 * wide / dbu)
        extent = metal_region.bbox()
        if not extent.empty() and (extent.left < 0 or extent.right > right):
            raise Failure(f"{cell.name} Metal{metal} spans x = {microns(extent.left, dbu)} to "
                          f"{microns(extent.right, dbu)} um, past the sides at 0 and {width:.3f}, "
                          f"so the side margin cannot be checked")
        box = cell.bbox()
        bottom = min(0, box.bottom)
        top = max(round(height / dbu), box.top)
        sides = {-half: "left side", right + half: "right side"}
        metal_region.insert(db.Box(-half - thickness, bottom, -half, top))
        metal_region.insert(db.Box(right + half, bottom, right + half + thickness, top))

    # Keep the shapes wider than the threshold, as the deck's sized pair does
    grow = round(wide / 2 / dbu)
    wide_region = metal_region.sized(-grow).sized(grow)

    # Turn shielding off, because in the deck a wide line's own edge hides its pair with another wide line
    pairs = metal_region.separation_check(wide_region, round(space / dbu), False, db.Metrics.Euclidian,
                                          None, round((run + 0.001) / dbu), None, False)
    lines = []
    for pair in sorted(pairs.each(), key=lambda pair: str(pair)):
        texts = []
        for edge in (pair.first, pair.second):
            side = sides.get(edge.x1) if edge.x1 == edge.x2 else None
            texts.append(f"the {side} margin {edge_text(edge, dbu)}" if side else edge_text(edge, dbu))
        lines.append(f"{name} Metal{metal} {texts[0]} is {microns(pair.distance(), dbu)} um from {texts[1]}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Check M1.e and Mn.e with shielding off.")
    parser.add_argument("gds")
    parser.add_argument("--kit", default=None, help="kit root, $PDK_ROOT/ihp-sg13g2 by default")
    parser.add_argument("--cell", default=None, help="cell to check when the GDS holds several")
    parser.add_argument("--all-cells", action="store_true", help="check every top cell on its own")
    parser.add_argument("--width", type=float, default=None, help="cell width in um, to check the side margin")
    parser.add_argument("--height", type=float, default=5.04, help="cell height in um for the side margin")
    args = parser.parse_args()

    try:
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise Failure("PDK_ROOT is not set and no --kit was given")
            kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
        if args.width is not None and not args.width > 0:
            raise Failure(f"the cell width must be positive, not {args.width}")
        if not args.height > 0:
            raise Failure(f"the cell height must be positive, not {args.height}")

        # Read the rules and layers, then the layout
        rule_path, values = rule_values(kit)
        layer_path, layers = metal_layers(kit)
        print(f"wide_space: rules from {rule_path}, layers from {layer_path}", flush=True)
        layout = read_layout(args.gds)
        cells = pick_cells(layout, args.gds, args.cell, args.all_cells)

        # Run every rule on every cell that holds Metal1
        failed = False
        unchecked = False
        for cell in cells:
            shapes = metal_count(cell, layers[1])
            if not shapes:
                print(f"wide_space: error: {cell.name} holds no Metal1 shape on layer {layers[1][0]}/{layers[1][1]}, "
                      f"so it cannot be checked", file=sys.stderr, flush=True)
                unchecked = True
                continue
            counts = []
            for rule in rules_for(values):
                lines = check_rule(cell, layers[rule[1]], rule, args.width, args.height)
                for line in lines:
                    print(f"wide_space: {cell.name} {line}")
                counts.append((rule[0], len(lines)))
            verdict = "fail" if any(count for name, count in counts) else "pass"
            failed = failed or verdict == "fail"
            summary = ", ".join(f"{name} {count} pairs" for name, count in counts)
            print(f"wide_space: {cell.name} {shapes} Metal1 shapes, {summary} {verdict}", flush=True)
    except Failure as error:
        print(f"wide_space: error: {error}", file=sys.stderr)
        sys.exit(2)
    sys.exit(2 if unchecked else 1 if failed else 0)


if __name__ == "__main__":
    main()
