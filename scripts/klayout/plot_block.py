# ------------------------------------------------------------------------------
# plot_block.py : PNG of a routed block from its GDS
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first, by the kit's names in its layer properties.
SHOWN = ["nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "via.drawing", "met2.drawing", "via2.drawing", "met3.drawing",
         "via3.drawing", "met4.drawing", "via4.drawing", "met5.drawing"]

MAX_BYTES = 200 * 1024


class InputError(Exception):
    pass


def plot(gds, top, out, width, max_bytes):
    if not os.path.isfile(gds):
        raise InputError(f"missing GDS {gds}")
    root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not root or not os.path.isfile(properties):
        raise InputError(f"missing kit layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(top):
        raise InputError(f"{gds} has no cell {top}")
    view.cellview(index).cell = layout.cell(top)
    view.load_layer_props(properties)

    # Only the listed layers stay visible, and a missing one means the kit's
    # properties have changed under this script.
    found = set()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        name = node.name.split(" ")[0] if node.name else ""
        node.visible = name in SHOWN
        if node.visible:
            found.add(name)
        iterator.next()
    missing = [name for name in SHOWN if name not in found]
    if missing:
        raise InputError(f"{properties} has no layer {', '.join(missing)}")

    # The image frames the block with a margin of 1 um, at the block's own
    # aspect ratio.
    view.max_hier()
    box = layout.cell(top).dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    partial = out + ".part.png"
    view.save_image_with_options(partial, width, height, 0, 0, 0, box, False)
    size = os.path.getsize(partial)
    if size > max_bytes:
        os.remove(partial)
        raise InputError(f"{out} would be {size} bytes, more than {max_bytes}")
    os.replace(partial, out)
    print(f"plot_block: {out}, {width} by {height} pixels, {size} bytes")


def main():
    parser = argparse.ArgumentParser(description="PNG of a routed block from its GDS")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--max-bytes", type=int, default=MAX_BYTES)
    args = parser.parse_args()
    try:
        plot(args.gds, args.top, args.out, args.width, args.max_bytes)
    except (InputError, RuntimeError, OSError) as error:
        print(f"plot_block: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
