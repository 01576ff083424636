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

# Each case starts from a committed case, the pair unless design names the
# latch, and changes one input.
design=timing_pair
corners=tt

copy() {
    rm -rf "$work/in" "$work/report.txt"
    mkdir -p "$work/in"
    cp "$cases/$design.v" "$cases/$design.sdc" "$cases/$design.spef" "$liberty" "$work/in/"
    sed "s/:timing_pair:/:$design:/" "$cases/timing_pair.pending" >"$work/in/pending"
}

run() {
    (cd "$root" && CORNER=tt CORNERS="$corners" BLOCK=$design LIBERTY="$work/in/$(basename "$liberty")" \
        NETLIST="$work/in/$design.v" SDC="$work/in/$design.sdc" SPEF="$work/in/$design.spef" \
        PENDING="$work/in/pending" REPORT="$work/report.txt" sta -no_init -exit "$script") >"$work/log" 2>&1
    status=$?
}

failure_log() {
    grep -E '^(timing|hand_slack):' "$work/log"
}

# The slack of one check from the report.
slack() {
    awk -v check="$1" '$1 == check { print $2 }' "$work/report.txt"
}

# Appends a row to the copy of the pending list.
row() {
    printf '%s\n' "$1" >>"$work/in/pending"
}

# A run that ends with this check's verdict, exit 0 and a report.
expect_verdict() {
    local name=$1 check=$2 verdict=$3
    run
    local line want
    line=$(awk -v check="$check" '$1 == check' "$work/report.txt" 2>/dev/null)
    want=$([ "$verdict" = MISS ] && echo "MISS, listed in .*pending" || echo met)
    if [ "$status" -eq 0 ] && [ "$(echo "$line" | awk '{ print $3 }')" = "$verdict" ] \
        && grep -q "tt $check .*$want\$" "$work/log"; then
        record "$name" 0 "exit 0, $(echo "$line" | tr -s ' ')"
    else
        record "$name" 1 "exit $status, '$line', want $check $verdict"
    fi
}

# A failing case must name its cause and leave no report, not even the one an
# earlier run left.
expect_fail() {
    local name=$1 pattern=$2
    touch "$work/report.txt"
    run
    if [ "$status" -ne 0 ] && grep -Eq "$pattern" "$work/log" && [ ! -e "$work/report.txt" ]; then
        record "$name" 0 "exit $status, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want non-zero, /$pattern/ and no report"
    fi
}

expect_pass() {
    local name=$1 pattern=$2
    run
    if [ "$status" -eq 0 ] && grep -Eq "$pattern" "$work/log" && [ -s "$work/report.txt" ]; then
        record "$name" 0 "exit 0, log has /$pattern/"
    else
        record "$name" 1 "exit $status, want 0, /$pattern/ and a report"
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
        expect_fail "2 setup slack 5 ps below zero" 'FAIL tt: setup worst slack -0.005 ns, and no row misses:case:timing:timing_pair:tt:setup'
    else
        expect_verdict "2 setup slack 5 ps above zero" setup met
    fi
done
for offset in 0.005 -0.005; do
    copy
    delay=$(awk -v s="$hold" -v o="$offset" 'BEGIN { printf "%.3f", 0.5 - s - o }')
    sed -i "s/-min 0.5 \[get_ports D\]/-min $delay [get_ports D]/" "$work/in/timing_pair.sdc"
    if [ "$offset" = 0.005 ]; then
        expect_fail "3 hold slack 5 ps below zero" 'FAIL tt: hold worst slack -0.005 ns, and no row misses:case:timing:timing_pair:tt:hold'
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

# ---- timing gate ---------------------------------------------------------------

# At 2.5 ns the 2 ns output delay leaves 0.5 ns for a clock-to-Q of about
# 0.6 ns.
copy
sed -i 's/-period 10.0/-period 2.5/' "$work/in/timing_pair.sdc"
expect_fail "16 period the pair cannot meet" 'FAIL tt: setup worst slack -[0-9.]+ ns'

copy
sed -i "s/-period 10.0/-period 2.5/" "$work/in/timing_pair.sdc"
row "misses:case:timing:timing_pair:tt:setup  the case's own short period"
expect_verdict "17 short period, row lists the miss" setup MISS

copy
sed -i 's/-period 10.0/-period 2.5/' "$work/in/timing_pair.sdc"
corners="tt ss"
row "misses:case:timing:timing_pair:ss:setup  a row of the other corner"
expect_fail "18 short period, row of ss only" 'FAIL tt: setup worst slack -[0-9.]+ ns'
corners=tt

# The clock stays as a virtual clock, so the port delays still read, and the
# RDFF_1 CLK pin is left without one.
copy
sed -i 's/-period 10.0 \[get_ports CLK\]/-period 10.0/' "$work/in/timing_pair.sdc"
expect_fail "19 clock dropped from the CLK port" 'no_clock capture/CLK'

copy
echo 'create_clock -name FAST -period 5.0 -add [get_ports CLK]' >>"$work/in/timing_pair.sdc"
expect_fail "20 two clocks on CLK" 'multiple_clock capture/CLK'

copy
sed -i 's/^endmodule$/    wire   ring;\n    INV_4 loop (.A(ring), .Y(ring), .VPWR(VPWR), .VSSV(VSSV), .VGND(VGND), .VPB(VPWR), .VNB(VGND));\nendmodule/' \
    "$work/in/timing_pair.v"
expect_fail "21 combinational loop" 'check_setup loops'

copy
sed -i '/^set_input_delay .*get_ports D\]$/d' "$work/in/timing_pair.sdc"
expect_fail "22 D without an input delay" 'no_input_delay D'

copy
: >"$work/in/pending"
expect_fail "23 pending without the RET row" 'FAIL tt: check_setup no_clock capture/RET, and no row'

copy
row "misses:case:timing:timing_pair:tt:hold  a row under which nothing fails"
expect_fail "24 row for a met check" 'row misses:case:timing:timing_pair:tt:hold .* lists nothing that fails'

copy
row "misses:case:timing:timing_pair:no_clock:capture/D  a row under which nothing fails"
expect_fail "25 row for a pin without a finding" 'row misses:case:timing:timing_pair:no_clock:capture/D .* lists nothing'

copy
row "misses:case:timing:timing_pair:tt:slack  an unknown check"
expect_fail "26 row names an unknown check" 'pending:[0-9]+: timing row .* names the check .slack.'

copy
row "misses:case:timing:timing_pair:ff:setup  a corner this run does not time"
expect_fail "27 row names a corner not run" "pending:[0-9]+: timing row .* names 'ff'"

copy
row "misses:case:timing:timing_pair:tt:setup"
expect_fail "28 row without a reason" 'pending:[0-9]+: timing row .* gives no reason'

copy
row "misses:case:timing:timing_pair:setup  a row without its corner"
expect_fail "29 row with two fields" 'pending:[0-9]+: timing row .* is neither'

copy
rm "$work/in/pending"
expect_fail "30 pending list missing" 'pending: no such file'

# The latch case holds ISOLAT_2 transparent as regfile4 does, so its enable has
# no clock and its data pin is no endpoint until the rows list them, or until
# the enable carries a clock.
design=timing_latch
copy
expect_fail "31 latch enable held, no rows" 'no_clock isolate/FENCE'

copy
row "misses:case:timing:timing_latch:no_clock:isolate/FENCE  held transparent"
row "misses:case:timing:timing_latch:unconstrained_endpoints:isolate/A  held transparent"
expect_pass "32 latch enable held, rows list it" 'check_setup no_clock: 2 items, each listed'

copy
sed -i 's/^set_case_analysis 0 \[get_ports FENCE\]$/create_clock -name FENCE -period 10.0 -waveform {5.0 10.0} [get_ports FENCE]/' \
    "$work/in/timing_latch.sdc"
grep -q 'name FENCE' "$work/in/timing_latch.sdc" || abort "timing_latch.sdc: no FENCE line to replace"
expect_pass "33 latch enable with a clock" 'check_setup no_clock: 1 items, each listed'
design=timing_pair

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
