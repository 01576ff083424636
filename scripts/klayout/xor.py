# ------------------------------------------------------------------------------
# xor.py : XOR of two GDS files on every layer
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import traceback

import klayout.db as db

GDS_HEADER  = b"\x00\x06\x00\x02"
SHAPE_FLAGS = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths


class InputError(Exception):
    pass


# ---- input ---------------------------------------------------------------------

def read_pairs(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read pairs file {path}: {error}")

    pairs = []
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise InputError(f"{path}:{number}: expected 'A.gds B.gds CELL', got '{line.strip()}'")
        pairs.append(tuple(fields))
    return pairs


# The reference library GDS is often shared by every pair of a sweep, so each
# file is read once and kept.
layouts = {}


def load(path):
    if path in layouts:
        return layouts[path]
    if not os.path.isfile(path):
        raise InputError(f"missing file {path}")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    if header != GDS_HEADER:
        raise InputError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    layouts[path] = layout
    return layout


# ---- flattened layers ----------------------------------------------------------

def flat_layers(layout, cell):
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = SHAPE_FLAGS
        region = db.Region(shapes)
        if region.is_empty():
            continue
        key = (info.layer, info.datatype)
        if key in regions:
            regions[key] += region
        else:
            regions[key] = region
    return regions


# ---- comparison ----------------------------------------------------------------

def compare(path_a, path_b, name, summary_only, quiet):
    layout_a = load(path_a)
    layout_b = load(path_b)
    if abs(layout_a.dbu - layout_b.dbu) > 1e-9:
        raise InputError(f"{name}: dbu differ, {layout_a.dbu} in {path_a} and {layout_b.dbu} in {path_b}")

    cells = []
    for layout, path in ((layout_a, path_a), (layout_b, path_b)):
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"cell {name} not found in {path}")
        cells.append(cell)

    regions_a = flat_layers(layout_a, cells[0])
    regions_b = flat_layers(layout_b, cells[1])
    keys = sorted(set(regions_a) | set(regions_b))
    if not keys:
        raise InputError(f"{name}: no layers to compare")

    nonzero = 0
    shapes = 0
    for key in keys:
        region_a = regions_a.get(key, db.Region())
        region_b = regions_b.get(key, db.Region())
        xor_count = (region_a ^ region_b).count()
        note = ""
        if key not in regions_b:
            note = "  only in A"
        elif key not in regions_a:
            note = "  only in B"
        failed = xor_count > 0 or note != ""
        nonzero += failed
        shapes += xor_count if not note else max(region_a.count(), region_b.count())
        if failed or not summary_only:
            label = f"{key[0]}/{key[1]}"
            print(f"{label:<10} {region_a.count():>10} {region_b.count():>10} {xor_count:>10}{note}")

    if nonzero or not quiet:
        print(f"{name}: {len(keys)} layers compared, {nonzero} nonzero")
    return len(keys), shapes


# ---- main ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="XOR of a cell in two GDS files on every layer")
    parser.add_argument("--pairs", metavar="FILE", help="one 'A.gds B.gds CELL' per line")
    parser.add_argument("--summary", action="store_true", help="print summary lines and nonzero layers only")
    parser.add_argument("--title", metavar="NAME", help="one total line for all pairs, per-pair lines only where they differ")
    parser.add_argument("pair", nargs="*", metavar="A.gds B.gds CELL")
    args = parser.parse_args()

    if args.pairs and args.pair:
        parser.error("give --pairs FILE or A.gds B.gds CELL, not both")
    if not args.pairs and len(args.pair) != 3:
        parser.error("expected A.gds B.gds CELL")

    # Paths in a pairs file are taken relative to the working directory, as on
    # the command line.
    try:
        pairs = read_pairs(args.pairs) if args.pairs else [tuple(args.pair)]
    except InputError as error:
        print(f"xor: error: {error}", file=sys.stderr)
        return 2
    if not pairs:
        print(f"xor: error: no pairs in {args.pairs}", file=sys.stderr)
        return 2

    summary = args.summary or args.title is not None
    if not summary:
        print(f"{'layer':<10} {'shapes_a':>10} {'shapes_b':>10} {'xor':>10}")

    status = 0
    layers = 0
    shapes = 0
    for path_a, path_b, name in pairs:
        try:
            compared, differing = compare(path_a, path_b, name, summary, args.title is not None)
            layers += compared
            shapes += differing
            if differing:
                status = max(status, 1)
        except InputError as error:
            print(f"xor: error: {error}", file=sys.stderr)
            print(f"{name}: not compared")
            status = 2
    if args.title is not None:
        print(f"{args.title}: {len(pairs)} points, {layers} layers compared, {shapes} nonzero shapes")
    return status


# An unexpected exception is reported with exit 2 to keep it apart from a
# layout difference.
if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)
