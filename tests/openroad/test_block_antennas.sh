#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_block_antennas.sh : cases for the antenna check of the block flow
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
name_width=44

# ---- tools ---------------------------------------------------------------------

command -v openroad >/dev/null || abort "openroad is not on PATH"
[ -n "${PDK_ROOT:-}" ] || abort "PDK_ROOT is not set"
ls "$root"/lef/*.lef >/dev/null 2>&1 || abort "no committed LEF in $root/lef"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- helpers -------------------------------------------------------------------

run() {
    LEF_DIR="$work/lef" make --no-print-directory -C "$root" block BLOCK_OUT="$work/out" >"$work/log" 2>&1
    status=$?
}

failure_log() {
    grep '^block:' "$work/log"
    [ -f "$work/out/route.log" ] && grep -E 'ANT-|\[(WARNING|ERROR)' "$work/out/route.log"
}

# A failing case must name its cause and leave no routed database behind.
expect_fail() {
    local name=$1 pattern=$2
    run
    if [ "$status" -ne 0 ] && grep -Eq "$pattern" "$work/log" && [ ! -e "$work/out/4_route.odb" ]; then
        record "$name" 0 "exit $status, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want non-zero, /$pattern/ and no 4_route.odb"
    fi
}

# ---- cases ---------------------------------------------------------------------

copy_committed_lef
run
[ "$status" -eq 0 ] && grep -Eq '^block: route: check_antennas checked [1-9][0-9]* nets and [1-9][0-9]* gate pins, no violation' "$work/log"
record "1 committed LEF" $? "exit $status, want 0 and the counts of nets and gate pins"

# D of RDFF_1 at 0.001 um² instead of 0.159, so the mcon over each D pin
# alone is past the ratio of 3.
copy_committed_lef
awk '/^ *PIN D *$/ { pin = 1 } pin && /ANTENNAGATEAREA/ { sub(/0\.159/, "0.001"); pin = 0 } { print }' \
    "$root/lef/RDFF_1.lef" >"$work/lef/RDFF_1.lef"
grep -q 'ANTENNAGATEAREA 0.001 ' "$work/lef/RDFF_1.lef" || abort "RDFF_1.lef: no D gate area to shrink"
expect_fail "2 RDFF_1 D gate area shrunk" 'FAIL route: [1-9][0-9]* nets break the antenna ratios'

copy_committed_lef
sed -i '/ANTENNAGATEAREA/d' "$work/lef/INV_4.lef"
expect_fail "3 INV_4 without gate area" 'did not check 8 of [0-9]+ input pins, first read_[01]_[0-3]/A \(INV_4\)'

copy_committed_lef
sed -i '/ANTENNA/d' "$work"/lef/*.lef
expect_fail "4 no antenna data in any LEF" 'did not check ([0-9]+) of \1 input pins'

# ---- result --------------------------------------------------------------------

finish
