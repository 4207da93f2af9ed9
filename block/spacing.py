# Spacing of the dynamic nets

import argparse
import collections
import math
import os
import re
import sys

import klayout.db as db

VIA_PREFIX = "VIA_"


class MeasureError(Exception):
    pass


# Read a DEF section as its statements
def statements(text, section):
    found = re.search(rf"^\s*{section}\s+\d+\s*;(.*?)^\s*END\s+{section}\b", text, re.M | re.S)
    if not found:
        return []
    body = re.sub(r"\(|\)", lambda match: f" {match.group(0)} ", found.group(1))
    return [words.split() for words in body.split(";") if words.split()]


# Read the width and spacing of each layer of a non-default rule
def read_rule(text, name):
    for words in statements(text, "NONDEFAULTRULES"):
        if words[:2] != ["-", name]:
            continue
        layers = {}
        for part in " ".join(words[2:]).split("+"):
            fields = part.split()
            if fields[:1] != ["LAYER"]:
                continue
            values = dict(zip(fields[2::2], fields[3::2]))
            if "WIDTH" in values and "SPACING" in values:
                layers[fields[1]] = (int(values["WIDTH"]), int(values["SPACING"]))
        return layers
    raise MeasureError(f"the DEF has no non-default rule {name}")


# Read the routing of every net
# Returns each via placed on a net, the rule of each net that names one, and the straight wires of
# those nets with their layer, taper flag and end points. A via follows the point that it is placed on,
# and DO nx BY ny STEP dx dy makes it an array.
def read_routes(text, via_names):
    vias = collections.Counter()
    ruled = {}
    wires = []
    for section in ("NETS", "SPECIALNETS"):
        for words in statements(text, section):
            if words[0] != "-" or len(words) < 2:
                raise MeasureError(f"cannot read the {section} statement {' '.join(words[:4])}")
            net = words[1]
            if "NONDEFAULTRULE" in words[:-1]:
                ruled[net] = words[words.index("NONDEFAULTRULE") + 1]
            layer = point = None
            taper = after_via = False
            index = 2
            while index < len(words):
                word = words[index]
                if word == "(":
                    if ")" not in words[index:]:
                        raise MeasureError(f"cannot read the routing of {net}")
                    end = words.index(")", index)
                    group = words[index + 1:end]
                    if len(group) in (2, 3) and all(re.fullmatch(r"-?\d+|\*", value) for value in group):
                        if point is None and "*" in group[:2]:
                            raise MeasureError(f"cannot read the point ( {' '.join(group)} ) of {net}")
                        start = point
                        x = point[0] if group[0] == "*" else int(group[0])
                        y = point[1] if group[1] == "*" else int(group[1])
                        point = (x, y, int(group[2]) if len(group) == 3 else None)
                        if start is not None and section == "NETS" and net in ruled and words[index - 1] != "VIRTUAL":
                            if after_via:
                                raise MeasureError(f"cannot read the wire of {net} that goes on past a via")
                            wires.append((net, layer, taper, start, point))
                    index = end + 1
                    continue
                if word in ("NEW", "ROUTED", "FIXED", "COVER", "NOSHIELD"):
                    layer = words[index + 1] if index + 1 < len(words) else None
                    point = None
                    taper = words[index + 2:index + 3] in (["TAPER"], ["TAPERRULE"])
                    after_via = False
                elif word in via_names and point is not None:
                    places = [point[:2]]
                    if words[index + 1:index + 2] == ["DO"]:
                        nx, ny, dx, dy = (int(words[index + offset]) for offset in (2, 4, 6, 7))
                        places = [(point[0] + i * dx, point[1] + j * dy) for i in range(nx) for j in range(ny)]
                    for place in places:
                        vias[(word, *place, net)] += 1
                    after_via = True
                index += 1
    return vias, ruled, wires


# Read the DEF with its LEF files, refusing a component whose macro no LEF defines
def load(def_path, lefs):
    for path in [def_path, *lefs]:
        if not os.path.isfile(path):
            raise MeasureError(f"missing input {path}")
    macros = set()
    for path in lefs:
        with open(path) as handle:
            macros.update(re.findall(r"^\s*MACRO\s+(\S+)", handle.read(), re.M))
    with open(def_path) as handle:
        text = handle.read()
    for words in statements(text, "COMPONENTS"):
        if len(words) > 2 and words[2] not in macros:
            raise MeasureError(f"no LEF defines {words[2]}, the master of {words[1]}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    config.produce_net_names = True
    config.net_property_name = "NET"
    config.via_cellname_prefix = VIA_PREFIX
    layout = db.Layout()
    layout.read(def_path, options)
    return text, layout


# Gather the shapes of every net on each layer, placing each via on the net that the DEF gives it
def net_shapes(text, layout, layers):
    top = layout.top_cell()
    indexes = {}
    for layer in layers:
        indexes[layer] = [index for index in layout.layer_indexes()
                          if layout.get_info(index).name.split(".")[0] == layer]
        if not indexes[layer]:
            raise MeasureError(f"the layout has no layer {layer}")
    via_names = {layout.cell(index).name[len(VIA_PREFIX):] for index in range(layout.cells())
                 if layout.cell(index).name.startswith(VIA_PREFIX)}
    vias, ruled, wires = read_routes(text, via_names)
    nets = collections.defaultdict(lambda: {layer: db.Region() for layer in layers})

    # Take wires, patches and pins of the top cell
    for layer, found in indexes.items():
        for index in found:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    continue
                nets[str(shape.property("NET") or "")][layer].insert(shape.polygon)

    # Place vias, and refuse cells that draw on a measured layer
    places = collections.defaultdict(list)
    for (name, x, y, net), count in vias.items():
        places[(name, x, y)].extend([net] * count)
    checked = set()
    for instance in top.each_inst():
        cell = instance.cell
        if not cell.name.startswith(VIA_PREFIX):
            if cell.name not in checked:
                checked.add(cell.name)
                for layer, found in indexes.items():
                    if any(not db.Region(cell.begin_shapes_rec(index)).is_empty() for index in found):
                        raise MeasureError(f"{cell.name} draws on {layer}, and cell shapes are not given to nets")
            continue
        name = cell.name[len(VIA_PREFIX):]
        for trans in instance.cell_inst.each_trans():
            key = (name, trans.disp.x, trans.disp.y)
            if not places[key]:
                raise MeasureError(f"the via {name} at ({key[1]} {key[2]}) is on no net of the DEF")
            net = places[key].pop()
            for layer, found in indexes.items():
                for index in found:
                    nets[net][layer].insert(db.Region(cell.begin_shapes_rec(index)).transformed(trans))
    for (name, x, y), left in places.items():
        if left:
            raise MeasureError(f"the DEF places {name} at ({x} {y}) on {left[0]}, but the layout has no such via")
    for net in nets:
        for layer in layers:
            nets[net][layer].merge()
    return nets, ruled, wires


# Find the least distance from one region to another and where it lies
# Returns None for both when either region is empty.
def nearest(own, others, start):
    if own.is_empty() or others.is_empty():
        return None, None

    # Widen the search until it finds a pair, since one search across the whole block is slow
    span = (own.bbox() + others.bbox()).perimeter()
    reach = start
    while True:
        pairs = own.separation_check(others, reach, False, db.Metrics.Euclidian)
        if not pairs.is_empty() or reach > span:
            break
        reach *= 4
    pair = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    if pair is None:
        raise MeasureError("no pair of shapes found within the span of the layer")
    return pair.distance(), pair.first.bbox().center()


# Measure the length of wire closer than the limit to another net
# A stretch counts when it faces another net across less than the limit. Its edges are pushed in by the
# wire width and merged, so that a wire crowded on both sides counts once.
def crowded(own, others, limit, width):
    if own.is_empty() or others.is_empty():
        return 0.0
    close = own.separation_check(others, limit, False, db.Metrics.Projection)
    return close.first_edges().extended_in(width).merged().area() / width


# Draw the wires of one net on one layer that the router kept under the rule
def rule_wires(wires, net, layer, width):
    region = db.Region()
    for owner, wire_layer, taper, start, end in wires:
        if owner != net or wire_layer != layer or taper:
            continue
        (x1, y1, ext1), (x2, y2, ext2) = sorted([start, end])
        ext1 = width // 2 if ext1 is None else ext1
        ext2 = width // 2 if ext2 is None else ext2
        if x1 == x2:
            region.insert(db.Box(x1 - width // 2, y1 - ext1, x1 + width // 2, y2 + ext2))
        elif y1 == y2:
            region.insert(db.Box(x1 - ext1, y1 - width // 2, x2 + ext2, y1 + width // 2))
        else:
            raise MeasureError(f"the wire of {net} from ({x1} {y1}) to ({x2} {y2}) is not straight")
    return region.merged()


# Keep the least of several figures with the place it was found
class Least:
    def __init__(self):
        self.value = math.inf
        self.where = None

    def add(self, value, where):
        if value is not None and value < self.value:
            self.value, self.where = value, where

    def text(self, scale):
        return "none" if self.where is None else f"{self.value * scale:.3f} um ({self.where})"


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def report(args):
    text, layout = load(args.def_file, args.lef)
    rule = read_rule(text, args.rule)
    for layer in args.layer:
        if layer not in rule:
            raise MeasureError(f"the rule {args.rule} gives no width and spacing on {layer}")
    nets, ruled, wires = net_shapes(text, layout, args.layer)
    selected = sorted((net for net, name in ruled.items() if name == args.rule), key=natural)
    if not selected:
        raise MeasureError(f"no net takes the rule {args.rule}")
    for net in selected:
        if all(nets[net][layer].is_empty() for layer in args.layer):
            raise MeasureError(f"{net} has no wire on {', '.join(args.layer)}")
    dbu = layout.dbu
    print(f"spacing: {len(selected)} nets take the rule {args.rule} in {args.def_file}")

    # Measure each net on each layer against all other nets
    layer_least = {layer: Least() for layer in args.layer}
    layer_rule = {layer: Least() for layer in args.layer}
    layer_length = {layer: [0.0, 0] for layer in args.layer}
    block_least, block_rule = Least(), Least()
    block_length = [0.0, 0]
    for net in selected:
        net_least, net_rule = Least(), Least()
        net_length = 0.0
        for layer in args.layer:
            own = nets[net][layer]
            if own.is_empty():
                print(f"spacing: {net} {layer}: no wire")
                continue
            others = db.Region()
            for other, shapes in nets.items():
                if other == net:
                    continue
                touching = own & shapes[layer]
                if not touching.is_empty():
                    where = touching.bbox().center()
                    raise MeasureError(f"{net} touches {other or 'metal of no net'} on {layer} "
                                       f"at ({where.x * dbu:.3f}, {where.y * dbu:.3f})")
                others += shapes[layer]
            others.merge()
            width, limit = rule[layer]
            least, where = nearest(own, others, limit)
            if least is None:
                print(f"spacing: {net} {layer}: no other net on the layer")
                continue
            length = crowded(own, others, limit, width) * dbu
            kept, _ = nearest(rule_wires(wires, net, layer, width), others, limit)
            kept_text = "no rule wire" if kept is None else f"rule wires {kept * dbu:.3f} um"
            print(f"spacing: {net} {layer}: least {least * dbu:.3f} um at ({where.x * dbu:.3f}, {where.y * dbu:.3f}), "
                  f"{length:.3f} um of wire closer than {limit * dbu:.3f} um, {kept_text}")
            net_least.add(least, layer)
            net_rule.add(kept, layer)
            layer_least[layer].add(least, net)
            layer_rule[layer].add(kept, net)
            block_least.add(least, f"{net} on {layer}")
            block_rule.add(kept, f"{net} on {layer}")
            layer_length[layer][0] += length
            layer_length[layer][1] += length > 0
            net_length += length
        if net_least.where is None:
            print(f"spacing: {net}: no other net beside it")
            continue
        print(f"spacing: {net}: least {net_least.text(dbu)}, {net_length:.3f} um of wire closer than the rule, "
              f"rule wires {net_rule.text(dbu)}")
        block_length[0] += net_length
        block_length[1] += net_length > 0

    # Sum up by layer and over the block
    for layer in args.layer:
        length, count = layer_length[layer]
        print(f"spacing: {layer}: least {layer_least[layer].text(dbu)}, {length:.3f} um of wire closer than "
              f"{rule[layer][1] * dbu:.3f} um in {count} of {len(selected)} nets, rule wires {layer_rule[layer].text(dbu)}")
    if block_least.where is None:
        raise MeasureError("no net of the rule has another net beside it")
    print(f"spacing: {len(selected)} nets, least {block_least.text(dbu)}, {block_length[0]:.3f} um of wire closer "
          f"than the rule in {block_length[1]} of {len(selected)} nets, rule wires {block_rule.text(dbu)}")


def main():
    parser = argparse.ArgumentParser(description="Measure the spacing of the nets of a non-default rule.")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", action="extend", nargs="+", required=True)
    parser.add_argument("--rule", required=True)
    parser.add_argument("--layer", action="extend", nargs="+", required=True)
    try:
        report(parser.parse_args())
    except MeasureError as error:
        sys.exit(f"spacing: {error}")


if __name__ == "__main__":
    main()
