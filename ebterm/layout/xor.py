"""Layer by layer XOR of two GDS files."""

import argparse
import sys

import klayout.db as db


def load(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{path}: no top cell")
    return layout, top


def regions(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index))
    return found


def texts(layout, top):
    """Labels as (layer, datatype, text, x, y), in database units."""
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.add((info.layer, info.datatype, text.string, text.x, text.y))
            shapes.next()
    return found


def compare(before_path, after_path):
    """Differences by layer: {(layer, datatype): (polygons, area in um2)}, plus labels found in one file only."""
    before_layout, before_top = load(before_path)
    after_layout, after_top = load(after_path)
    if abs(before_layout.dbu - after_layout.dbu) > 1e-12:
        raise SystemExit(f"database units differ: {before_layout.dbu} and {after_layout.dbu}")
    dbu = before_layout.dbu
    before = regions(before_layout, before_top)
    after = regions(after_layout, after_top)
    differences = {}
    for key in sorted(set(before) | set(after)):
        xor = (before.get(key, db.Region()) ^ after.get(key, db.Region())).merged()
        if not xor.is_empty():
            differences[key] = (xor.count(), xor.area() * dbu * dbu)
    labels = texts(before_layout, before_top) ^ texts(after_layout, after_top)
    return differences, sorted(labels)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after")
    args = parser.parse_args(argv)
    differences, labels = compare(args.before, args.after)
    for (number, datatype), (count, area) in differences.items():
        print(f"{number}/{datatype}: {count} polygons differ, {area:.4f} um2")
    for label in labels:
        print(f"label {label[0]}/{label[1]} {label[2]!r} at ({label[3]}, {label[4]}) in one file only")
    if differences or labels:
        return 1
    print(f"{args.after}: no difference on any layer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
