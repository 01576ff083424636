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

# A fresh copy of the committed LEF folder for each case.
copy() {
    rm -rf "$work/lef" "$work/out"
    mkdir -p "$work/lef"
    cp "$root"/lef/*.lef "$work/lef/"
}

run() {
    make --no-print-directory -C "$root" pins PINS_LEF="$work/lef" PINS_OUT="$work/out" >"$work/log" 2>&1
    status=$?
}

failure_log() {
    grep '^pins:' "$work/log"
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

copy
run
[ "$status" -eq 0 ] && grep -Eq '^FOOTER_8 +MX +SLEEP_B +[1-9]' "$work/out/access_points.txt"
record "1 committed LEF" $? "exit $status, want 0 and SLEEP_B reached in MX"

copy
sed -i 's/CLASS CORE ;/CLASS CORE;/' "$work/lef/escrow_latch_site.lef"
expect_fail "2 site LEF with CLASS CORE;" 'escrow_latch_site.lef.*LEFPARS-1'

copy
cp "$cases/pins_blocked.lef" "$work/lef/"
expect_fail "3 pin under met1 obstruction" 'BLOCKED_1'

copy
sed -i 's/LAYER li1 ;/LAYER li9 ;/' "$work/lef/INV_4.lef"
expect_fail "4 cell LEF with an unknown layer" 'INV_4.lef'

copy
rm "$work/lef/escrow_latch_site.lef"
expect_fail "5 site LEF missing" 'escrow_latch_site.lef: no such file'

copy
rm "$work"/lef/[A-Z]*.lef
expect_fail "6 no cell LEF" 'holds no cell LEF'

copy
echo "this is not a LEF file" > "$work/lef/GARBLED_1.lef"
expect_fail "7 garbled cell LEF" 'GARBLED_1.lef'

copy
sed -i '/SITE escrow_latch_site ;/d' "$work/lef/INV_4.lef"
expect_fail "8 cell LEF without its site" 'INV_4 is not on escrow_latch_site'

# ---- result --------------------------------------------------------------------

finish
