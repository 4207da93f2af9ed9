# Test case to GDS

import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wide_space import Failure, metal_layers  # noqa: E402


shape_line = re.compile(r"^Metal(\d)(?:/(\d+))?$")


# Read rectangles and placements per cell, in um
# Lines are "cell NAME", "MetalN x1 y1 x2 y2", "MetalN/DATATYPE x1 y1 x2 y2" and "place NAME x y".
def read_case(path, default):
    cells = {}
    name = None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if fields[0] == "cell" and len(fields) == 2:
                name = fields[1]
                if name in cells:
                    sys.exit(f"cases: {path} line {number}: cell {name} is given twice")
                cells[name] = []
                continue
            form = shape_line.match(fields[0])
            item = None
            try:
                if fields[0] == "place" and len(fields) == 4:
                    item = ("place", fields[1], float(fields[2]), float(fields[3]))
                elif form and len(fields) == 5:
                    datatype = int(form.group(2)) if form.group(2) else None
                    item = ("shape", int(form.group(1)), datatype, [float(field) for field in fields[1:]])
            except ValueError:
                item = None
            if item is None:
                sys.exit(f"cases: {path} line {number}: unparsed line: {line.strip()}")
            if name is None:
                name = default
                cells[name] = []
            cells[name].append(item)
    if not cells:
        cells[default] = []
    return cells


def main():
    parser = argparse.ArgumentParser(description="Write a test case's rectangles to GDS.")
    parser.add_argument("case")
    parser.add_argument("out")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2"))
    args = parser.parse_args()

    try:
        layers = metal_layers(args.kit)[1]
    except Failure as error:
        sys.exit(f"cases: {error}")
    default = os.path.splitext(os.path.basename(args.case))[0].upper()
    cells = read_case(args.case, default)

    # Create every cell before any placement refers to it
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        layout.create_cell(name)

    # Draw the rectangles on the kit's layer, or on another datatype of it, and place the cells
    for name, items in cells.items():
        cell = layout.cell(name)
        for item in items:
            if item[0] == "place":
                child = layout.cell(item[1])
                if child is None:
                    sys.exit(f"cases: {args.case} places {item[1]}, which it does not define")
                cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(item[2], item[3])))
                continue
            metal, datatype, box = item[1:]
            if metal not in layers:
                sys.exit(f"cases: {args.case} names Metal{metal}, which the kit does not define")
            number, drawing = layers[metal]
            cell.shapes(layout.layer(number, drawing if datatype is None else datatype)).insert(db.DBox(*box))
    layout.write(args.out)
    print(f"cases: wrote {args.out} with {len(cells)} cells")


if __name__ == "__main__":
    main()
