#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_block_timing.sh : cases for the block slack report
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
cases="$root/tests/cases"
script="$root/scripts/openroad/block_timing.tcl"
liberty="$root/lib/escrow_latch__tt_025C_1v80.lib"
hand_script="$root/tests/openroad/hand_slack.py"

# ---- tools ---------------------------------------------------------------------

command -v sta >/dev/null || abort "sta is not on PATH"
[ -f "$liberty" ] || abort "missing $liberty"
[ -f "$script" ] || abort "missing $script"
command -v python3 >/dev/null || abort "python3 is not on PATH"
[ -f "$hand_script" ] || abort "missing $hand_script"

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

failure_log() {
    grep -E '^(timing|hand_slack):' "$work/log"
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

# ---- hand check ----------------------------------------------------------------

# The hand figures leave out the wire delay (0.05 kohm into 9.8 fF, 0.5 ps) and
# the drop of the driver's effective load below the lumped cap, and the report
# is rounded to 1 ps, so 5 ps is allowed. The other edge at the same endpoint
# must lie more than twice that away, so taking the wrong edge fails.
tolerance=0.005

hand() {
    python3 "$hand_script" --liberty "$work/in/$(basename "$liberty")" --period 10.0 \
        --clock-transition "$1" --input-transition 0.1 --input-delay-max 2.0 --input-delay-min 0.5 \
        --output-delay-max 2.0 --output-delay-min 0.0 --net-cap 0.002 --load 0.01 >"$work/hand" 2>&1
    hand_status=$?
    cat "$work/hand" >> "$work/log"
}

hand_figure() {
    awk -v name="$1" '$1 == name { print $2 }' "$work/hand"
}

# The worst hand slack of a check must be the worse edge at the given endpoint
# and must match the STA report.
expect_hand() {
    local name=$1 check=$2 endpoint=$3
    local measured figure rise fall verdict
    measured=$(slack "$check")
    figure=$(hand_figure "$check")
    rise=$(hand_figure "${check}_${endpoint}_rise")
    fall=$(hand_figure "${check}_${endpoint}_fall")
    verdict=$(awk -v m="$measured" -v h="$figure" -v r="$rise" -v f="$fall" -v t="$tolerance" 'BEGIN {
        if (m == "" || h == "" || r == "" || f == "") { print "missing"; exit }
        near = h - m <= t && m - h <= t
        apart = r - f > 2 * t || f - r > 2 * t
        worst = h == (r < f ? r : f)
        printf "%s, hand %s ns, STA %s ns, off by %.1f ps, other edge %.1f ps away\n",
            near && apart && worst ? "ok" : "off", h, m, 1000 * (h > m ? h - m : m - h),
            1000 * (r > f ? r - f : f - r)
    }')
    if [ "$status" -eq 0 ] && [ "$hand_status" -eq 0 ] && [ "${verdict%%,*}" = ok ]; then
        record "$name" 0 "${verdict#ok, }"
    else
        record "$name" 1 "exit $status and $hand_status, ${verdict}, tolerance $tolerance ns"
    fi
}

# A Liberty the helper cannot use must stop it with the file and the cause.
expect_hand_fail() {
    local name=$1 pattern=$2
    : >"$work/log"
    hand 0
    if [ "$hand_status" -ne 0 ] && grep -Eq "$pattern" "$work/hand" && ! grep -Eq '^(setup|hold) ' "$work/hand"; then
        record "$name" 0 "exit $hand_status, output has /$pattern/"
    else
        record "$name" 1 "exit $hand_status, want non-zero, /$pattern/ and no slack"
    fi
}

# The clock is ideal and the SDC sets no clock transition, so STA takes 0 ns at
# the RDFF_1 CLK pin and not the 0.1 ns input transition of the ports.
copy
run
hand 0
expect_hand "10 hand setup slack" setup Q
expect_hand "11 hand hold slack" hold D

copy
echo 'set_clock_transition 0.1 [get_clocks CLK]' >> "$work/in/timing_pair.sdc"
run
hand 0.1
expect_hand "12 hand setup, 0.1 ns clock transition" setup Q
expect_hand "12 hand hold, 0.1 ns clock transition" hold D

copy
head -n 600 "$liberty" > "$work/in/$(basename "$liberty")"
expect_hand_fail "13 hand check of a truncated Liberty" "$(basename "$liberty"): ends inside"

copy
awk '/^    cell \("RDFF_1"\)/ { skip = 1 } /^    cell \("INV_4"\)/ { skip = 0 } !skip' "$liberty" \
    > "$work/in/$(basename "$liberty")"
expect_hand_fail "14 hand check without RDFF_1" "$(basename "$liberty"): no cell RDFF_1"

copy
awk '/^    cell \("INV_4"\)/ { inside = 1 } inside && $1 == "capacitance" { inside = 0; next } { print }' \
    "$liberty" > "$work/in/$(basename "$liberty")"
expect_hand_fail "15 hand check without the INV_4 A cap" "$(basename "$liberty"): no capacitance on pin A of INV_4"

# ---- result --------------------------------------------------------------------

finish
