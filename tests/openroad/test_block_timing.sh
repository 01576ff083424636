#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_block_timing.sh : cases for the block slack report
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases"
script="$root/scripts/openroad/block_timing.tcl"
liberty="$root/lib/escrow_latch__tt_025C_1v80.lib"

passed=0
failed=0

abort() {
    echo "error: $1" >&2
    echo "0 passed, 1 failed"
    exit 1
}

# ---- tools ---------------------------------------------------------------------

command -v sta >/dev/null || abort "sta is not on PATH"
[ -f "$liberty" ] || abort "missing $liberty"
[ -f "$script" ] || abort "missing $script"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- helpers -------------------------------------------------------------------

# Each case starts from the committed pair and changes one input.
copy() {
    rm -rf "$work/in" "$work/report.txt"
    mkdir -p "$work/in"
    cp "$cases"/timing_pair.v "$cases"/timing_pair.sdc "$cases"/timing_pair.spef "$liberty" "$work/in/"
}

run() {
    (cd "$root" && CORNER=tt BLOCK=timing_pair LIBERTY="$work/in/$(basename "$liberty")" \
        NETLIST="$work/in/timing_pair.v" SDC="$work/in/timing_pair.sdc" SPEF="$work/in/timing_pair.spef" \
        REPORT="$work/report.txt" sta -no_init -exit "$script") >"$work/log" 2>&1
    status=$?
}

record() {
    local name=$1 ok=$2 detail=$3
    if [ "$ok" -eq 0 ]; then
        printf 'PASS  %-40s %s\n' "$name" "$detail"
        passed=$((passed + 1))
    else
        printf 'FAIL  %-40s %s\n' "$name" "$detail"
        grep '^timing:' "$work/log" | sed 's/^/      | /'
        failed=$((failed + 1))
    fi
}

# The slack of one check from the report.
slack() {
    awk -v check="$1" '$1 == check { print $2 }' "$work/report.txt"
}

# A run that ends with this check's verdict, exit 0 and a report.
expect_verdict() {
    local name=$1 check=$2 verdict=$3
    run
    local line
    line=$(awk -v check="$check" '$1 == check' "$work/report.txt" 2>/dev/null)
    if [ "$status" -eq 0 ] && [ "$(echo "$line" | awk '{ print $3 }')" = "$verdict" ] \
        && grep -q "tt $check .*$( [ "$verdict" = MISS ] && echo MISS || echo met)\$" "$work/log"; then
        record "$name" 0 "exit 0, $line"
    else
        record "$name" 1 "exit $status, '$line', want $check $verdict"
    fi
}

# A failing case must name its cause and leave no report behind.
expect_fail() {
    local name=$1 pattern=$2
    run
    if [ "$status" -ne 0 ] && grep -Eq "$pattern" "$work/log" && [ ! -e "$work/report.txt" ]; then
        record "$name" 0 "exit $status, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want non-zero, /$pattern/ and no report"
    fi
}

# ---- cases ---------------------------------------------------------------------

copy
run
setup=$(slack setup)
hold=$(slack hold)
[ "$status" -eq 0 ] && [ -n "$setup" ] && [ -n "$hold" ] && grep -q '^period 10.000$' "$work/report.txt"
record "1 committed pair" $? "exit $status, setup $setup ns, hold $hold ns"

# The worst setup path ends at Q and the worst hold path starts at D, so each
# port delay moves its slack one for one, 5 ps either side of zero.
[ -n "$setup" ] && [ -n "$hold" ] || abort "case 1 gave no slack to move"
for offset in 0.005 -0.005; do
    copy
    delay=$(awk -v s="$setup" -v o="$offset" 'BEGIN { printf "%.3f", 2.0 + s + o }')
    sed -i "s/-max 2.0 \[get_ports Q\]/-max $delay [get_ports Q]/" "$work/in/timing_pair.sdc"
    if [ "$offset" = 0.005 ]; then
        expect_verdict "2 setup slack 5 ps below zero" setup MISS
    else
        expect_verdict "2 setup slack 5 ps above zero" setup met
    fi
done
for offset in 0.005 -0.005; do
    copy
    delay=$(awk -v s="$hold" -v o="$offset" 'BEGIN { printf "%.3f", 0.5 - s - o }')
    sed -i "s/-min 0.5 \[get_ports D\]/-min $delay [get_ports D]/" "$work/in/timing_pair.sdc"
    if [ "$offset" = 0.005 ]; then
        expect_verdict "3 hold slack 5 ps below zero" hold MISS
    else
        expect_verdict "3 hold slack 5 ps above zero" hold met
    fi
done

copy
rm "$work/in/timing_pair.spef"
expect_fail "4 parasitics missing" 'timing_pair.spef: no such file'

copy
sed -i 's/get_ports Q\]/get_ports QX]/' "$work/in/timing_pair.sdc"
expect_fail "5 SDC names a missing port" 'QX'

copy
sed -i '/create_clock/d; /_delay/d' "$work/in/timing_pair.sdc"
expect_fail "6 SDC without a clock" 'defines no clock'

copy
sed -i '/_delay/d' "$work/in/timing_pair.sdc"
expect_fail "7 clock but no timed path" 'no setup path is timed'

copy
head -c 2000 "$liberty" > "$work/in/$(basename "$liberty")"
expect_fail "8 truncated Liberty" 'is not read cleanly'

copy
sed -i 's/\*D_NET stored/*D_NET unknown_net/' "$work/in/timing_pair.spef"
expect_fail "9 parasitics of a net the netlist lacks" 'timing_pair.spef'

# ---- result --------------------------------------------------------------------

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
