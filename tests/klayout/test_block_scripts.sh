#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_block_scripts.sh : cases for the block stream and plot scripts
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
cases="$root/tests/cases"
stream_script="$root/scripts/klayout/def_to_gds.py"
plot_script="$root/scripts/klayout/plot_block.py"

# ---- tools ---------------------------------------------------------------------

[ -n "${PYTHON_EXE:-}" ] || abort "PYTHON_EXE is not set"
"$PYTHON_EXE" -c "import klayout.db, klayout.lay" 2>/dev/null || abort "$PYTHON_EXE cannot import klayout.db and klayout.lay"
[ -n "${PDK_ROOT:-}" ] || abort "PDK_ROOT is not set"
[ -f "$stream_script" ] || abort "missing $stream_script"
[ -f "$plot_script" ] || abort "missing $plot_script"
[ -f "$cases/stream_pair.def" ] || abort "missing $cases/stream_pair.def"
for cell in INV_4 FILL_1; do
    [ -f "$root/lef/$cell.lef" ] || abort "missing $root/lef/$cell.lef"
    [ -f "$root/build/gds/$cell.gds" ] || abort "missing $root/build/gds/$cell.gds (make cells)"
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- helpers -------------------------------------------------------------------

# Every case writes into an empty out folder, so anything left there after a
# failing run, a .part file included, is seen.
fresh() {
    rm -rf "$work/in" "$work/out"
    mkdir -p "$work/in" "$work/out"
}

stream() {
    (cd "$root" && "$PYTHON_EXE" "$stream_script" --top stream_pair --out "$work/out/stream_pair.gds" "$@") \
        >"$work/log" 2>&1
    status=$?
}

plot() {
    (cd "$root" && "$PYTHON_EXE" "$plot_script" --out "$work/out/stream_pair.png" "$@") >"$work/log" 2>&1
    status=$?
}

failure_log() {
    grep -E '^(def_to_gds|plot_block|check):' "$work/log"
}

left() {
    ls -A "$work/out" | tr '\n' ' '
}

# A failing run must exit non-zero, name its cause and leave no file.
refused() {
    local pattern=$1
    [ "$status" -ne 0 ] && grep -Eq "$pattern" "$work/log" && [ -z "$(left)" ]
}

expect_fail() {
    local name=$1 pattern=$2
    if refused "$pattern"; then
        record "$name" 0 "exit $status, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want non-zero, /$pattern/ and no output, left '$(left)'"
    fi
}

png_signature() {
    od -An -tx1 -N8 "$1" 2>/dev/null | tr -d ' \n'
}

# ---- stream --------------------------------------------------------------------

fresh
stream --def tests/cases/stream_pair.def --lef-dir lef --gds-dir build/gds
check=$("$PYTHON_EXE" -c '
import sys
import klayout.db as db

def counts(layout, cell):
    return {str(layout.get_info(index)): cell.shapes(index).size()
            for index in layout.layer_indexes() if cell.shapes(index).size()}

stream, source = db.Layout(), db.Layout()
stream.read(sys.argv[1])
source.read(sys.argv[2])
tops = [cell.name for cell in stream.top_cells()]
if tops != ["stream_pair"]:
    sys.exit(f"top cells {tops}")
masters = sorted(instance.cell.name for instance in stream.top_cell().each_inst())
if masters != ["FILL_1", "INV_4"]:
    sys.exit(f"instances of {masters}")
found, expected = counts(stream, stream.cell("INV_4")), counts(source, source.cell("INV_4"))
if found != expected:
    sys.exit(f"INV_4 shapes by layer {found}, {expected} in its GDS")
print(f"top stream_pair, 2 instances, INV_4 {sum(found.values())} shapes as in its GDS")
' "$work/out/stream_pair.gds" "$root/build/gds/INV_4.gds" 2>&1)
check_status=$?
check=$(echo "$check" | tail -n 1)
echo "check: $check" >>"$work/log"
[ "$status" -eq 0 ] && [ "$check_status" -eq 0 ] && [ "$(left)" = "stream_pair.gds " ]
record "1 stream_pair streams" $? "exit $status, $check"
cp "$work/out/stream_pair.gds" "$work/stream_pair.gds" 2>/dev/null

fresh
stream --def "$work/in/absent.def"
expect_fail "2 missing DEF" 'missing DEF .*absent\.def'

# Each cut ends the file at a line break, the last one inside END DESIGN.
lines=$(wc -l < "$cases/stream_pair.def")
bytes=$(wc -c < "$cases/stream_pair.def")
accepted=""
for cut in $(seq 1 $((lines - 1))) inside; do
    fresh
    if [ "$cut" = inside ]; then
        head -c $((bytes - 4)) "$cases/stream_pair.def" > "$work/in/truncated.def"
    else
        head -n "$cut" "$cases/stream_pair.def" > "$work/in/truncated.def"
    fi
    stream --def "$work/in/truncated.def"
    refused 'truncated\.def does not end with END DESIGN|end of file.*truncated\.def' || accepted="$accepted $cut"
done
[ -z "$accepted" ]
record "3 truncated DEF" $? "cuts after lines 1 to $((lines - 1)) and inside END DESIGN${accepted:+, not refused at$accepted}"

fresh
sed 's/ INV_4 / NOCELL /' "$cases/stream_pair.def" > "$work/in/nocell.def"
stream --def "$work/in/nocell.def"
expect_fail "4 component with no LEF and GDS" 'no LEF and GDS: NOCELL'

fresh
mkdir -p "$work/in/gds"
cp "$root"/build/gds/*.gds "$work/in/gds/"
rm "$work/in/gds/INV_4.gds"
stream --def tests/cases/stream_pair.def --gds-dir "$work/in/gds"
expect_fail "5 cell GDS missing" 'missing cell GDS .*INV_4\.gds'

fresh
mkdir -p "$work/in/gds"
cp "$root"/build/gds/*.gds "$work/in/gds/"
cp "$root/build/gds/FILL_1.gds" "$work/in/gds/INV_4.gds"
stream --def tests/cases/stream_pair.def --gds-dir "$work/in/gds"
expect_fail "5 cell GDS holding another cell" 'INV_4\.gds holds no cell INV_4'

# ---- plot ----------------------------------------------------------------------

[ -f "$work/stream_pair.gds" ] || abort "case 1 left no GDS to plot"

fresh
plot --gds "$work/stream_pair.gds" --top stream_pair
size=$(wc -c < "$work/out/stream_pair.png" 2>/dev/null || echo 0)
signature=$(png_signature "$work/out/stream_pair.png")
[ "$status" -eq 0 ] && [ "$signature" = 89504e470d0a1a0a ] && [ "$size" -gt 0 ] && [ "$size" -lt 204800 ] \
    && [ "$(left)" = "stream_pair.png " ]
record "6 plot of stream_pair" $? "exit $status, $size bytes, signature $signature"

fresh
plot --gds "$work/stream_pair.gds" --top stream_pair --max-bytes $((size - 1))
expect_fail "6 plot 1 byte over --max-bytes" "would be $size bytes, more than $((size - 1))"

fresh
plot --gds "$work/stream_pair.gds" --top stream_pair --max-bytes "$size"
written=$(wc -c < "$work/out/stream_pair.png" 2>/dev/null || echo 0)
[ "$status" -eq 0 ] && [ "$written" -eq "$size" ] && [ "$(png_signature "$work/out/stream_pair.png")" = 89504e470d0a1a0a ] \
    && [ "$(left)" = "stream_pair.png " ]
record "6 plot at exactly --max-bytes" $? "exit $status, $written bytes with --max-bytes $size"

fresh
plot --gds "$work/in/absent.gds" --top stream_pair
expect_fail "7 plot of a missing GDS" 'missing GDS .*absent\.gds'

fresh
plot --gds "$work/stream_pair.gds" --top other_block
expect_fail "7 plot of a top the GDS lacks" 'stream_pair\.gds has no cell other_block'

# ---- result --------------------------------------------------------------------

finish
