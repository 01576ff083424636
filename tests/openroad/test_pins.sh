#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_pins.sh : cases for the OpenROAD pin access step
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
cases="$root/tests/cases"

# ---- tools ---------------------------------------------------------------------

command -v openroad >/dev/null || abort "openroad is not on PATH"
[ -n "${PDK_ROOT:-}" ] || abort "PDK_ROOT is not set"
ls "$root"/lef/*.lef >/dev/null 2>&1 || abort "no committed LEF in $root/lef"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- helpers -------------------------------------------------------------------

run() {
    make --no-print-directory -C "$root" pins PINS_LEF="$work/lef" PINS_OUT="$work/out" >"$work/log" 2>&1
    status=$?
}

failure_log() {
    grep '^pins:' "$work/log"
}

# Moves every RECT of one pin of a LEF by dy um.
shift_pin() {
    local file=$1 pin=$2 dy=$3
    awk -v pin="$pin" -v dy="$dy" '
        $1 == "PIN" { inside = ($2 == pin) }
        inside && $1 == "RECT" { $3 = sprintf("%.3f", $3 + dy); $5 = sprintf("%.3f", $5 + dy) }
        $1 == "END" && $2 == pin { inside = 0 }
        { print }' "$file" > "$file.moved" && mv "$file.moved" "$file"
}

# Adds a met1 obstruction to a cell LEF that has an OBS section.
add_metal() {
    local file=$1 rect=$2
    sed -i "/^    OBS/a\\        LAYER met1 ;\n            RECT $rect ;" "$file"
}

# A failing case must name its cause and leave no counts behind.
expect_fail() {
    local name=$1 pattern=$2
    run
    if [ "$status" -ne 0 ] && grep -Eq "$pattern" "$work/log" && [ ! -e "$work/out/access_points.txt" ]; then
        record "$name" 0 "exit $status, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want non-zero, /$pattern/ and no counts"
    fi
}

# ---- cases ---------------------------------------------------------------------

copy_committed_lef
run
[ "$status" -eq 0 ] && grep -Eq '^FOOTER_8 +MX +SLEEP_B +[1-9][0-9]* +[1-9]' "$work/out/access_points.txt"
record "1 committed LEF" $? "exit $status, want 0 and SLEEP_B on track in MX"

copy_committed_lef
sed -i 's/CLASS CORE ;/CLASS CORE;/' "$work/lef/escrow_latch_site.lef"
expect_fail "2 site LEF with CLASS CORE;" 'escrow_latch_site.lef.*LEFPARS-1'

copy_committed_lef
cp "$cases/pins_blocked.lef" "$work/lef/"
expect_fail "3 pin under met1 obstruction" 'No access point for BLOCKED_1'

copy_committed_lef
sed -i 's/LAYER li1 ;/LAYER li9 ;/' "$work/lef/INV_4.lef"
expect_fail "4 cell LEF with an unknown layer" 'INV_4.lef'

copy_committed_lef
rm "$work/lef/escrow_latch_site.lef"
expect_fail "5 site LEF missing" 'escrow_latch_site.lef: no such file'

copy_committed_lef
rm "$work"/lef/[A-Z]*.lef
expect_fail "6 no cell LEF" 'holds no cell LEF'

copy_committed_lef
echo "this is not a LEF file" > "$work/lef/GARBLED_1.lef"
expect_fail "7 garbled cell LEF" 'GARBLED_1.lef'

copy_committed_lef
sed -i '/SITE escrow_latch_site ;/d' "$work/lef/INV_4.lef"
expect_fail "8 cell LEF without its site" 'INV_4 is not on escrow_latch_site'

# ---- on-track count ------------------------------------------------------------

# A's li1 just holds an mcon on track 9. Moved 0.01 um down, it holds one on
# track 8 only, whose pad comes within 0.095 um of the VGND track.
copy_committed_lef
shift_pin "$work/lef/INV_4.lef" A -0.01
expect_fail "9 pin 0.01 um below track 9" 'INV_4 R0 A has no on-track access point'

copy_committed_lef
shift_pin "$work/lef/INV_4.lef" A 0.01
run
[ "$status" -eq 0 ] && grep -Eq '^INV_4 +MX +A +[1-9][0-9]* +[1-9]' "$work/out/access_points.txt"
record "10 pin 0.01 um above track 9" $? "exit $status, want 0 and A on track in MX"

copy_committed_lef
cp "$cases/pins_gap.lef" "$work/lef/"
expect_fail "11 pad on track 8 beside VGND" 'GAP_1 R0 A has no on-track access point'

# The VGND track of the case moved down until the pad on track 8 keeps
# exactly the met1 spacing, and then 0.01 um less.
copy_committed_lef
sed 's/RECT 0 2.42 0.92 2.68 ;/RECT 0 2.375 0.92 2.635 ;/' "$cases/pins_gap.lef" > "$work/lef/pins_gap.lef"
run
[ "$status" -eq 0 ] && grep -Eq '^GAP_1 +R0 +A +[1-9][0-9]* +[1-9]' "$work/out/access_points.txt"
record "12 pad 0.14 um from VGND" $? "exit $status, want 0 and A on track"

copy_committed_lef
sed 's/RECT 0 2.42 0.92 2.68 ;/RECT 0 2.385 0.92 2.645 ;/' "$cases/pins_gap.lef" > "$work/lef/pins_gap.lef"
expect_fail "13 pad 0.13 um from VGND" 'GAP_1 R0 A has no on-track access point'

copy_committed_lef
sed -i '/PIN VGND/,/END VGND/d' "$work/lef/INV_4.lef"
expect_fail "14 cell LEF without VGND" 'INV_4 has no met1 shape of VGND'

# ---- free tracks ---------------------------------------------------------------

# Obstruction over track 9 that keeps exactly the met1 spacing to a wire on
# tracks 8 and 10, and then one 0.01 um taller.
copy_committed_lef
add_metal "$work/lef/INV_4.lef" "1.6 3.1 2.0 3.36"
run
[ "$status" -eq 0 ] && grep -Eq '^INV_4 +R0 +12$' "$work/out/access_points.txt" \
    && grep -Eq '^INV_4 +MX +12$' "$work/out/access_points.txt"
record "15 met1 over track 9" $? "exit $status, want 12 free tracks in R0 and MX"

copy_committed_lef
add_metal "$work/lef/INV_4.lef" "1.6 3.1 2.0 3.37"
run
[ "$status" -eq 0 ] && grep -Eq '^INV_4 +R0 +11$' "$work/out/access_points.txt" \
    && grep -Eq '^INV_4 +MX +11$' "$work/out/access_points.txt"
record "16 met1 over tracks 9 and 10" $? "exit $status, want 11 free tracks in R0 and MX"

# ---- result --------------------------------------------------------------------

finish
