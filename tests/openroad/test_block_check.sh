#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_block_check.sh : DEF cases through the block check
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
name_width=28
cases="$root/tests/cases/def"
script="$root/scripts/openroad/block_check.tcl"
escrow="$root/target/release/escrow"

# ---- tools ---------------------------------------------------------------------

command -v openroad >/dev/null || abort "openroad is not on PATH"
[ -x "$escrow" ] || abort "missing $escrow (cargo build --release)"
[ -f "$script" ] || abort "missing $script"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
"$escrow" cellfacts --out "$work/cellfacts.tsv" >/dev/null || abort "escrow cellfacts failed"

failure_log() {
    cat "$work/log"
}

# ---- helpers -------------------------------------------------------------------

# run DEF [PLACEMENT] [CELLFACTS]
run() {
    rm -f "$work/report.txt"
    (cd "$root" && DEF="$1" PLACEMENT="${2:-$cases/block_placement.tcl}" CELLFACTS="${3:-$work/cellfacts.tsv}" \
        EXTRA_LEF="$cases/lef/HOLDP.lef" EXTRA_FACTS="$cases/lef/HOLDP.tsv" REPORT="$work/report.txt" \
        openroad -no_init -exit "$script") >"$work/log" 2>&1
    status=$?
}

# Rules that failed, as "rule subject" joined by commas, from the report's
# columns of 8, 9 and 5 characters.
failed_rules() {
    awk 'substr($0, 20, 5) == "FAIL " { rule = substr($0, 1, 8); subject = substr($0, 10, 9)
         gsub(/ +$/, "", rule); gsub(/ +$/, "", subject); print rule " " subject }' "$work/log" \
        | tr '\n' ',' | sed 's/,$//'
}

# expect CASE EXIT FAILED-RULES TEXT [PLACEMENT]: the exit status, the
# failed rules in report order and one text of the output.
expect() {
    local name=$1 want_status=$2 want_rules=$3 text=$4 placement=${5:-}
    run "$cases/$name" ${placement:+"$cases/$placement"}
    local rules ok=0
    rules=$(failed_rules)
    [ "$status" -eq "$want_status" ] || ok=1
    [ "$rules" = "$want_rules" ] || ok=1
    grep -qF -- "$text" "$work/log" || ok=1
    if [ "$want_status" -eq 2 ] && [ -e "$work/report.txt" ]; then ok=1; fi
    if [ "$want_status" -ne 2 ] && [ ! -s "$work/report.txt" ]; then ok=1; fi
    record "$name" $ok "exit $status${rules:+, fails $rules}"
}

# ---- cases of the first check ----------------------------------------------------

expect block.def                 0 ""                "blockcheck: 13 rules, 0 failed"
expect column_one_site.def       0 ""                "worst offset +1.00 sites at foot1"
expect column_straddles.def      0 ""                "worst offset +1.00 sites at foot1"
expect column_two_sites.def      1 "columns FOOTER_8" "worst offset +2.00 sites at foot1"
expect columns_worst_first.def   1 "columns FOOTER_8" "worst offset +2.00 sites at foot1"
expect columns_worst_last.def    1 "columns FOOTER_8" "worst offset +2.00 sites at foot2"
expect scp_two_sites.def         1 "columns SCP_4"   "worst offset -2.00 sites at pump1"
expect supply_two_pieces.def     1 "supply VGND"     "2 pieces of 6 wires and 6 vias"
expect supply_tech_via.def       0 ""                "VSSV      pass  1 piece of 3 wires and 2 vias"
expect pulse_from_gate.def       1 "reach PULSE_B"   "pump2 PULSE_B is on net pulse_late from inv2 Y"
expect pulse_beside_output.def   1 "reach PULSE_B"   "inv2 Y drives net PULSE_B"
expect sleep_from_gate.def       1 "reach SLEEP_B"   "foot5 SLEEP_B is on net sleep_late from inv2 Y"
expect holdp_on_isolator.def     1 "holdp HOLDP X"     "hold0 X shares net n1 with isolator input iso0 A"
expect holdp_on_vgnd_output.def  1 "holdp HOLDP X"     "hold0 X shares net Y with VGND-domain output iso0 X"
expect truncated.def             2 ""                "rule read: [WARNING ODB-0003] ERROR (DEFPARS-6002)"
expect unknown_section.def       2 ""                "STYLES are unsupported"
expect special_polygon.def       2 ""                "polygons in special nets are not supported"

# ---- faults that the first check passed ------------------------------------------

expect footers_shifted.def       1 "columns FOOTER_8" "worst offset +3.00 sites at foot0"
expect footer_deleted.def        1 "columns FOOTER_8" "column 1 of row 1 (site 22) has no FOOTER_8"
expect footer_column_deleted.def 1 "columns FOOTER_8" "column 2 of row 2 (site 42) has no FOOTER_8"
expect pulse_named_twice.def     1 "names DEF,reach PULSE_B" "NETS holds 9 entries and the database 8"
expect vgnd_named_twice.def      1 "names DEF,supply VGND" "2 pieces of 7 wires and 9 vias in 2 entries"
expect vpwr_rail_removed.def     1 "supply VPWR"     "row 2 has no met1 rail across the row at y 16.320 um"
expect taps_dropped.def          1 "taps row 0,taps row 1,taps row 2,taps TAP" "6 TAP of 12 at the description's sites"

# ---- latch-up distance either side of 15 um --------------------------------------

# foot4 n-diffusion corner (14.635, 8.530) um from the substrate licon of tap8
# at (0.230, 12.735) um: sqrt(14.405^2 + 4.205^2) = 15.006 um.
expect taps_just_past.def        1 "taps row 1"          "foot4 n-diffusion is 15.01 um from a tap" taps_sparse_placement.tcl
expect taps_just_under.def       0 ""                "worst 14.57 um at foot4 n-diffusion" taps_sparse_placement.tcl

# The worst cell of a row is found whichever order the components come in.
expect taps_worst_first.def      0 ""                "worst 14.57 um at foot4 n-diffusion" taps_sparse_placement.tcl
expect taps_worst_last.def       0 ""                "worst 14.57 um at foot4 n-diffusion" taps_sparse_placement.tcl

# ---- missing and garbled input ---------------------------------------------------

expect garbled.def               2 ""                "DEFPARS-5500"
expect no_such.def               2 ""                "no_such.def: rule file: no such file"
run "$cases/block.def" "$cases/no_such_placement.tcl"
grep -qF "rule file: no such file" "$work/log" && [ "$status" -eq 2 ]
record "missing placement" $? "exit $status"
run "$cases/block.def" "" "$work/no_such.tsv"
grep -qF "no_such.tsv: rule file" "$work/log" && [ "$status" -eq 2 ]
record "missing cell facts" $? "exit $status"
printf 'TAP\twell_licon\t1\t2\n' > "$work/bad.tsv"
run "$cases/block.def" "" "$work/bad.tsv"
grep -qF "bad.tsv:1: rule cellfacts: unparsed line" "$work/log" && [ "$status" -eq 2 ]
record "garbled cell facts" $? "exit $status"
sed 's/^set filler_master .*/&\nset spare_sites 3/' "$cases/block_placement.tcl" > "$work/extra_placement.tcl"
run "$cases/block.def" "$work/extra_placement.tcl"
grep -qF "rule placement: unknown name spare_sites" "$work/log" && [ "$status" -eq 2 ]
record "unknown placement name" $? "exit $status"
sed 's/{2 22 42}/{2 22 43}/' "$cases/block_placement.tcl" > "$work/uneven_placement.tcl"
run "$cases/block.def" "$work/uneven_placement.tcl"
grep -qF "are not a first site and its pitch 20" "$work/log" && [ "$status" -eq 2 ]
record "columns off the pitch" $? "exit $status"

# ---- escrow block and tap sites --------------------------------------------------

# A power-cell column one site clear of a tap site is placed, and one on it
# is refused before tapcell can drop the tap.
description="$root/block/regfile4/regfile4.toml"
sed 's/^footer_first_site = .*/footer_first_site = 18/' "$description" > "$work/regfile4.toml"
"$escrow" block regfile4 --description "$work/regfile4.toml" --out "$work/clear" >"$work/log" 2>&1
grep -qF "set tap_sites           {{30 60 90} {60} {30 90} {30 60 90}}" "$work/clear/regfile4_placement.tcl" 2>/dev/null
record "column one site clear" $? "footer_first_site = 18"
sed 's/^footer_first_site = .*/footer_first_site = 20/' "$description" > "$work/regfile4.toml"
"$escrow" block regfile4 --description "$work/regfile4.toml" --out "$work/on_tap" >"$work/log" 2>&1
status=$?
[ "$status" -ne 0 ] && grep -qF "regfile4.toml: rule taps: the footer column at site 20 covers the tap site 30 of row 0" "$work/log" \
    && [ ! -e "$work/on_tap/regfile4_placement.tcl" ]
record "column on a tap site" $? "footer_first_site = 20, exit $status"

finish
