#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_block_steps.sh : cases for the message screen of the block steps
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
name_width=44
block="$root/block/regfile4"
script="$root/scripts/openroad/block_step.tcl"

# ---- tools ---------------------------------------------------------------------

command -v openroad >/dev/null || abort "openroad is not on PATH"
[ -n "${PDK_ROOT:-}" ] || abort "PDK_ROOT is not set"
[ -f "$script" ] || abort "missing $script"
for file in floorplan.tcl power.tcl place.tcl regfile4.v regfile4_placement.tcl; do
    [ -f "$block/$file" ] || abort "missing $block/$file"
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- helpers -------------------------------------------------------------------

# The steps come from a copy of the block's folder, and the netlist and the
# placement facts are the committed ones.
copy() {
    rm -rf "$work/src" "$work/out"
    mkdir -p "$work/src" "$work/out"
    cp "$block"/*.tcl "$work/src/"
    cp "$block/regfile4.v" "$block/regfile4_placement.tcl" "$work/out/"
}

# Appends a deliberate test bug to the copy of one step.
plant() {
    local step=$1 text=$2
    printf '\n# deliberate test bug: %s\n%s\n' "$3" "$text" >>"$work/src/$step.tcl"
}

run() {
    local step=$1 log=${2-$work/out/$1.log}
    (cd "$root" && STEP=$step BLOCK=regfile4 BLOCK_DIR="$work/src" OUT_DIR="$work/out" LOG="$log" \
        openroad -no_init -exit "$script") >"$work/out/$step.log" 2>&1
    status=$?
    last_log="$work/out/$step.log"
    return $status
}

failure_log() {
    grep -E '^block:|\[(WARNING|ERROR)' "$last_log"
}

database() {
    case $1 in
        floorplan) echo "$work/out/1_floorplan.odb" ;;
        power) echo "$work/out/2_power.odb" ;;
        place) echo "$work/out/3_place.odb" ;;
        route) echo "$work/out/4_route.odb" ;;
    esac
}

expect_pass() {
    local name=$1 step=$2 pattern=$3
    run "$step"
    if [ "$status" -eq 0 ] && [ -f "$(database "$step")" ] && grep -Eq "$pattern" "$last_log" \
        && ! grep -q 'not accepted' "$last_log"; then
        record "$name" 0 "exit 0, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want 0, /$pattern/ and $(basename "$(database "$step")")"
    fi
}

# A failing step must name its cause and leave no database, even where an
# earlier run left one.
expect_fail() {
    local name=$1 step=$2 pattern=$3
    touch "$(database "$step")"
    if [ $# -ge 4 ]; then run "$step" "$4"; else run "$step"; fi
    if [ "$status" -ne 0 ] && grep -Eq "^block: FAIL $step: .*$pattern" "$last_log" \
        && [ ! -e "$(database "$step")" ]; then
        record "$name" 0 "exit $status, FAIL names /$pattern/"
    else
        record "$name" 1 "exit $status, want non-zero, FAIL with /$pattern/ and no database"
    fi
}

# ---- cases ---------------------------------------------------------------------

copy
expect_pass "1 committed floorplan" floorplan 'wrote .*1_floorplan.odb'

# The core origin moves off the site grid, and initialize_floorplan snaps it
# with a warning and goes on.
copy
sed -i 's/^set core_x \[expr {10 \* \$site_width}\]$/set core_x [expr {10 * $site_width + 0.23}]/' \
    "$work/src/floorplan.tcl"
grep -q '+ 0.23' "$work/src/floorplan.tcl" || abort "floorplan.tcl: no core_x line to move"
expect_fail "2 core origin off the site grid" floorplan 'IFP-0028'

copy
plant floorplan 'puts "Warning: the core is too small"' "a warning without an id"
expect_fail "3 warning without an id" floorplan 'Warning: the core is too small'

copy
plant floorplan 'puts stderr "error: no tap in row 2"' "an error without an id on stderr"
expect_fail "4 error without an id on stderr" floorplan 'error: no tap in row 2'

copy
plant floorplan 'utl::info TAP 99 "no error and no warning"' "an INFO line that names an error"
expect_pass "5 INFO line that says error" floorplan 'wrote .*1_floorplan.odb'

# DRT-0349 is accepted in the route step only.
copy
plant floorplan 'utl::warn DRT 349 "LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer mcon"' \
    "an accepted id in a step that does not list it"
expect_fail "6 DRT-0349 in floorplan" floorplan 'DRT-0349'

copy
plant floorplan 'utl::warn TAP 14 "endcap_cpp option is deprecated."' "a warning"
plant floorplan 'utl::warn TAP 15 "tbtie_cpp option is deprecated."' "a second unaccepted warning"
expect_fail "7 two warnings, first named" floorplan 'TAP-0014.* and 1 more'

copy
plant floorplan 'no_such_command' "a Tcl error"
expect_fail "8 Tcl error in the step" floorplan 'invalid command name "no_such_command"'

copy
expect_fail "9 LOG unset" floorplan 'LOG must name' ""
: >"$work/other.log"
expect_fail "10 LOG names another file" floorplan 'does not hold this run' "$work/other.log"

# A route step of global routing and TritonRoute's DRC check prints the real
# DRT-0349 lines of the kit's technology LEF, as detailed routing does.
copy
cat >"$work/src/route.tcl" <<END
# deliberate test bug: TritonRoute's DRC check in place of detailed routing
set_routing_layers -signal met1-met4
global_route
drt::check_drc -output_file $work/out/drc.rpt
END
run floorplan && run power && run place
[ "$status" -eq 0 ] || abort "floorplan, power and place of the committed copy failed"
expect_pass "11 DRT-0349 in route is accepted" route 'accepted 10 DRT-0349'

# ---- result --------------------------------------------------------------------

finish
