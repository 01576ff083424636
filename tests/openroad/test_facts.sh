#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_facts.sh : cases for the Tcl and Python facts readers
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
python=${PYTHON_EXE:-python3}

command -v sta >/dev/null || abort "sta is not on PATH"
command -v "$python" >/dev/null || abort "$python is not on PATH"
[ -f "$root/scripts/facts.toml" ] || abort "missing scripts/facts.toml"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- helpers -------------------------------------------------------------------

copy() {
    cp "$root/scripts/facts.toml" "$work/facts.toml"
}

# Both readers on the copy; each prints the supplies and the tap distance.
run() {
    cat > "$work/read.tcl" <<TCL
source $root/scripts/openroad/common.tcl
if {[catch {read_facts $work/facts.toml} facts]} {
    puts "tcl: \$facts"
    exit 1
}
puts "tcl: [dict get \$facts supplies] [dict get \$facts taps.tap_distance_um]"
TCL
    sta -no_init -exit "$work/read.tcl" >"$work/tcl.log" 2>&1
    tcl_status=$?
    "$python" -c "
import sys
sys.path.insert(0, '$root/scripts')
import facts
try:
    found = facts.read('$work/facts.toml')
except facts.FactsError as error:
    print(f'python: {error}')
    sys.exit(1)
print('python:', ' '.join(found['supplies']), found['taps']['tap_distance_um'])
" >"$work/python.log" 2>&1
    python_status=$?
}

failure_log() {
    cat "$work/tcl.log" "$work/python.log"
}

expect_fail() {
    local name=$1 pattern=$2
    run
    if [ "$tcl_status" -ne 0 ] && [ "$python_status" -ne 0 ] \
        && grep -Eq "$pattern" "$work/tcl.log" && grep -Eq "$pattern" "$work/python.log"; then
        record "$name" 0 "both readers refuse, /$pattern/"
    else
        record "$name" 1 "exit $tcl_status and $python_status, want both non-zero with /$pattern/"
    fi
}

# ---- cases ---------------------------------------------------------------------

copy
run
grep -q '^tcl: VPWR VSSV VGND 14$' "$work/tcl.log" && grep -q '^python: VPWR VSSV VGND 14$' "$work/python.log"
record "1 committed facts" $? "exit $tcl_status and $python_status"

copy
sed -i 's/^latchup_um .*/&\nspacing_um = 3/' "$work/facts.toml"
expect_fail "2 unknown key" 'spacing_um'

copy
sed -i 's/^supplies = .*/supplies = ["VPWR", "VSSV"/' "$work/facts.toml"
expect_fail "3 garbled list" 'facts'

copy
sed -i '/^layer_map/d' "$work/facts.toml"
expect_fail "4 missing key" 'layer_map'

rm -f "$work/facts.toml"
expect_fail "5 missing file" 'facts.toml'

finish
