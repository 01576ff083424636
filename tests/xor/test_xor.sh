#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_xor.sh : cases for the GDS XOR script
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
name_width=34
source "$root/tests/harness.sh"
xor="$root/scripts/klayout/xor.py"

# ---- tools ---------------------------------------------------------------------

[ -n "${PYTHON_EXE:-}" ] || abort "PYTHON_EXE is not set"
"$PYTHON_EXE" -c "import klayout.db" 2>/dev/null || abort "$PYTHON_EXE cannot import klayout.db"
[ -f "$xor" ] || abort "missing $xor"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- inputs --------------------------------------------------------------------

# The variants are copies of base.gds, each changed in one way.
"$PYTHON_EXE" - "$work" <<'EOF' || abort "cannot build the test layouts"
import os
import sys

import klayout.db as db

work = sys.argv[1]

base = db.Layout()
base.dbu = 0.001
top = base.create_cell("sample")
boxes = {
    (68, 20): [(0, 0, 480, 170), (0, 1200, 480, 1370)],
    (67, 20): [(60, 60, 420, 230), (60, 1140, 420, 1310)],
    (66, 44): [(155, 100, 325, 270), (155, 1100, 325, 1270)],
}
for (layer, datatype), rectangles in boxes.items():
    index = base.layer(layer, datatype)
    for rectangle in rectangles:
        top.shapes(index).insert(db.Box(*rectangle))
base.write(os.path.join(work, "base.gds"))

def variant(name, change):
    layout = db.Layout()
    layout.read(os.path.join(work, "base.gds"))
    change(layout, layout.cell("sample"))
    layout.write(os.path.join(work, name))

def move(layout, cell):
    shapes = cell.shapes(layout.layer(68, 20))
    first = next(iter(shapes.each()))
    shapes.transform(first, db.Trans(5, 0))

def drop(layout, cell):
    cell.shapes(layout.layer(66, 44)).clear()

def add(layout, cell):
    cell.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 480, 1370))

# Same flattened geometry with a subcell, a split box and texts.
def restructure(layout, cell):
    li1 = layout.layer(67, 20)
    met1 = layout.layer(68, 20)
    child = layout.create_cell("sample_li1")
    for box in [shape.box for shape in cell.shapes(li1).each()]:
        child.shapes(li1).insert(box.moved(-60, -60))
    cell.shapes(li1).clear()
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(60, 60)))

    shapes = cell.shapes(met1)
    first = next(iter(shapes.each()))
    box = first.box
    shapes.erase(first)
    shapes.insert(db.Box(box.left, box.bottom, 200, box.top))
    shapes.insert(db.Box(200, box.bottom, box.right, box.top))

    shapes.insert(db.Text("Q", db.Trans(100, 100)))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("Q", db.Trans(100, 100)))

def rescale(layout, cell):
    layout.dbu = 0.0005
    layout.transform(db.ICplxTrans(2.0))

variant("copy_moved.gds", move)
variant("copy_dropped.gds", drop)
variant("copy_added.gds", add)
variant("copy_restructured.gds", restructure)
variant("copy_rescaled.gds", rescale)
EOF

cp "$work/base.gds" "$work/copy.gds"
echo "this is not a layout" > "$work/garbled.gds"

# ---- helpers -------------------------------------------------------------------

failure_log() {
    cat "$work/out"
}

run() {
    "$PYTHON_EXE" "$xor" "$@" >"$work/out" 2>&1
    status=$?
}

expect() {
    local name=$1 want=$2
    shift 2
    run "$@"
    [ "$status" -eq "$want" ]
    record "$name" $? "exit $status, want $want"
}

expect_with() {
    local name=$1 want=$2 pattern=$3
    shift 3
    run "$@"
    if [ "$status" -eq "$want" ] && grep -Eq "$pattern" "$work/out"; then
        record "$name" 0 "exit $status, output has /$pattern/"
    else
        record "$name" 1 "exit $status, want $want and /$pattern/"
    fi
}

# ---- cases ---------------------------------------------------------------------

a="$work/base.gds"

expect      "1 identical copy"            0 "$a" "$work/copy.gds" sample
expect_with "2 rectangle moved by 5 nm"   1 '^68/20 +2 +2 +[1-9]' "$a" "$work/copy_moved.gds" sample
expect_with "3 layer removed in copy"     1 '^66/44 .*only in A' "$a" "$work/copy_dropped.gds" sample
expect_with "4 layer added in copy"       1 '^69/20 .*only in B' "$a" "$work/copy_added.gds" sample
expect      "5 missing file"              2 "$a" "$work/absent.gds" sample
expect      "6 garbled file"              2 "$a" "$work/garbled.gds" sample
expect      "7 wrong cell name"           2 "$a" "$work/copy.gds" nosuch

cat > "$work/pairs" <<EOF
# reference  magic  cell
$a  $work/copy.gds  sample

$a  $work/copy_moved.gds  sample
EOF
expect_with "8a pairs file, one bad pair" 1 '^sample: 3 layers compared, 1 nonzero' --pairs "$work/pairs"

: > "$work/pairs_empty"
expect      "8b empty pairs file"         2 --pairs "$work/pairs_empty"

expect      "9 restructured copy"         0 "$a" "$work/copy_restructured.gds" sample
expect      "10 dbu differ"               2 "$a" "$work/copy_rescaled.gds" sample

echo "$a $work/copy.gds" > "$work/pairs_malformed"
expect      "11 malformed pairs line"     2 --pairs "$work/pairs_malformed"

run --summary "$a" "$work/copy_moved.gds" sample
[ "$status" -eq 1 ] && [ "$(wc -l < "$work/out")" -eq 2 ] && grep -q '^68/20 ' "$work/out"
record "12 summary mode" $? "exit $status, want 1 with two lines"

# ---- result --------------------------------------------------------------------

finish
