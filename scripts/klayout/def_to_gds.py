# ------------------------------------------------------------------------------
# def_to_gds.py : stream a routed DEF with the cell GDS
# ------------------------------------------------------------------------------

import argparse
import glob
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import facts  # noqa: E402


class InputError(Exception):
    pass


def kit_file(key):
    try:
        return facts.kit_file(key)
    except facts.FactsError as error:
        raise InputError(str(error)) from error


def cell_layouts(gds_dir, names):
    layouts = {}
    for name in names:
        path = os.path.join(gds_dir, f"{name}.gds")
        if not os.path.isfile(path):
            raise InputError(f"missing cell GDS {path}")
        layout = db.Layout()
        layout.read(path)
        if not layout.has_cell(name):
            raise InputError(f"{path} holds no cell {name}")
        layouts[name] = layout
    return layouts


def macro_names(lef_files):
    names = []
    for path in lef_files:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 2 and fields[0] == "MACRO":
                    names.append(fields[1])
    return names


# KLayout reads a DEF cut off after its header or after a whole section
# without an error, so the file must end with END DESIGN.
def check_complete(def_path):
    with open(def_path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        tail = handle.read().decode("ascii", "replace")
    statements = [line.split("#")[0].split() for line in tail.splitlines()]
    statements = [fields for fields in statements if fields]
    if not statements or statements[-1] != ["END", "DESIGN"]:
        raise InputError(f"{def_path} does not end with END DESIGN")


def shape_count(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


# ---- stream -------------------------------------------------------------------------

def stream(def_path, lef_dir, gds_dir, top, out):
    if not os.path.isfile(def_path):
        raise InputError(f"missing DEF {def_path}")
    check_complete(def_path)
    tech_lef = kit_file("tech_lef")
    layer_map = kit_file("layer_map")
    # The reader takes relative LEF paths from the DEF's folder.
    lef_files = sorted(os.path.abspath(path) for path in glob.glob(os.path.join(lef_dir, "*.lef")))
    if not lef_files:
        raise InputError(f"{lef_dir} holds no LEF")
    names = macro_names(lef_files)
    sources = cell_layouts(gds_dir, names)

    # Every macro's FOREIGN cell is taken from its GDS, never drawn from LEF.
    config = db.LEFDEFReaderConfiguration()
    config.map_file = layer_map
    config.lef_files = [tech_lef] + lef_files
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = list(sources.values())
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(def_path, options)
    if not layout.has_cell(top):
        raise InputError(f"{def_path} has no design {top}")
    top_cell = layout.cell(top)

    # Each placed library cell must hold exactly the shapes of its GDS.
    used = set()
    for instance in top_cell.each_inst():
        used.add(instance.cell.name)
    for name in sorted(used & set(names)):
        source = sources[name]
        expected = shape_count(source, source.cell(name))
        found = shape_count(layout, layout.cell(name))
        if found != expected:
            raise InputError(f"{name} has {found} shapes in the stream, {expected} in its GDS")
    missing = [name for name in used if name not in names and not name.startswith("VIA_")]
    if missing:
        raise InputError(f"cells with no LEF and GDS: {', '.join(sorted(missing))}")

    partial = out + ".part"
    top_cell.write(partial)
    os.replace(partial, out)
    print(f"def_to_gds: {out} with {len(used & set(names))} library cells, "
          f"{sum(1 for _ in top_cell.each_inst())} instances")


def main():
    parser = argparse.ArgumentParser(description="stream a routed DEF with the cell GDS")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        stream(args.def_path, args.lef_dir, args.gds_dir, args.top, args.out)
    except (InputError, RuntimeError, OSError) as error:
        print(f"def_to_gds: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
