#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_bench_logic.sh : worst-of-two, sign guard and retained lines of benches
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
name_width=44
source "$root/tests/harness.sh"
benches="$root/benches"

command -v ngspice >/dev/null || abort "ngspice is not on PATH"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- lines taken from the decks -------------------------------------------------

# The line that defines a figure, and the guard that tests it: the margin
# over the noise floor and the if block on it.
definition() {
    local deck=$1 name=$2 line
    line=$(grep -E "^let $name = " "$benches/$deck") || abort "$deck: no line defines $name"
    echo "$line"
}

guard() {
    local deck=$1 name=$2 block
    block=$(sed -n "/^let [a-z_]* = $name + /,/^end\$/p" "$benches/$deck")
    [ -n "$block" ] || abort "$deck: no sign guard on $name"
    echo "$block"
}

higher_isolat=$(definition retention_isolat.sp standby_ua)
guard_isolat=$(guard retention_isolat.sp standby_ua)
lower_settle=$(definition standby_settle.sp vssv_settled_pct)

higher_rdff=$(definition retention_rdff.sp standby_ua)
guard_rdff=$(guard retention_rdff.sp standby_ua)
lower_rdff=$(definition retention_rdff.sp vssv_standby_pct)
half_rdff=$(definition retention_rdff.sp half)
held0_rdff=$(definition retention_rdff.sp held0)
held1_rdff=$(definition retention_rdff.sp held1)
retained_rdff=$(definition retention_rdff.sp retained)

# ---- helpers -------------------------------------------------------------------

# Runs the given control lines after an operating point of a trivial circuit.
run() {
    {
        echo "* bench logic case"
        echo "vone one 0 1"
        echo "rone one 0 1k"
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        printf '%s\n' "$@"
        echo ".endc"
        echo ".end"
    } > "$work/case.sp"
    ngspice -b "$work/case.sp" > "$work/out" 2>&1
}

voided() {
    grep -q '^Error' "$work/out"
}

value() {
    sed -n "s/^$1 = \\([-0-9.e+]*\\)\$/\\1/p" "$work/out" | head -1
}

failure_log() {
    tail -8 "$work/out"
}

# A case that must give a number equal to the wanted one and not void the run.
expect_value() {
    local name=$1 figure=$2 want=$3
    shift 3
    run "$@" "print $figure"
    local got
    got=$(value "$figure")
    if ! voided && [ -n "$got" ] && awk -v a="$got" -v b="$want" 'BEGIN { exit !((a - b) ^ 2 < 1e-24) }'; then
        record "$name" 0 "$figure = $got"
    else
        record "$name" 1 "$figure = '${got}', want $want and no error"
    fi
}

expect_void() {
    local name=$1
    shift
    run "$@"
    voided
    record "$name" $? "want an ngspice error"
}

# ---- standby_ua of retention_isolat -----------------------------------------------

expect_value "1a higher of two, second higher" standby_ua 5e-05 \
    "let sense0_ua = 3e-05" "let sense1_ua = 5e-05" "$higher_isolat" "$guard_isolat"
expect_value "1b higher of two, first higher" standby_ua 5e-05 \
    "let sense0_ua = 5e-05" "let sense1_ua = 3e-05" "$higher_isolat" "$guard_isolat"
expect_void "1c both just below -10 pA" \
    "let sense0_ua = -1.1e-05" "let sense1_ua = -2e-05" "$higher_isolat" "$guard_isolat"
expect_value "1d both just above -10 pA" standby_ua -9e-06 \
    "let sense0_ua = -9e-06" "let sense1_ua = -2e-05" "$higher_isolat" "$guard_isolat"
expect_void "1e one copy's current missing" \
    "let sense0_ua = 3e-05" "$higher_isolat" "$guard_isolat"

# ---- vssv_settled_pct of standby_settle ------------------------------------------

expect_value "2a lower of two, first lower" vssv_settled_pct 97.5 \
    "let vssv0_pct = 97.5" "let vssv1_pct = 99" "$lower_settle"
expect_value "2b lower of two, second lower" vssv_settled_pct 97.5 \
    "let vssv0_pct = 99" "let vssv1_pct = 97.5" "$lower_settle"
expect_void "2c one state's level missing" \
    "let vssv1_pct = 99" "$lower_settle"

# ---- standby_ua and vssv_standby_pct of retention_rdff ----------------------------

expect_value "3a higher of two, second higher" standby_ua 5e-05 \
    "let sense0_ua = 3e-05" "let sense1_ua = 5e-05" "$higher_rdff" "$guard_rdff"
expect_value "3b higher of two, first higher" standby_ua 5e-05 \
    "let sense0_ua = 5e-05" "let sense1_ua = 3e-05" "$higher_rdff" "$guard_rdff"
expect_void "3c both just below -10 pA" \
    "let sense0_ua = -1.1e-05" "let sense1_ua = -2e-05" "$higher_rdff" "$guard_rdff"
expect_value "3d both just above -10 pA" standby_ua -9e-06 \
    "let sense0_ua = -9e-06" "let sense1_ua = -2e-05" "$higher_rdff" "$guard_rdff"
expect_void "3e one copy's current missing" \
    "let sense1_ua = 3e-05" "$higher_rdff" "$guard_rdff"
expect_value "3f lower of two, first lower" vssv_standby_pct 91.5 \
    "let vssv0_pct = 91.5" "let vssv1_pct = 99.9" "$lower_rdff"
expect_value "3g lower of two, second lower" vssv_standby_pct 91.5 \
    "let vssv0_pct = 99.9" "let vssv1_pct = 91.5" "$lower_rdff"
expect_void "3h one copy's level missing" \
    "let vssv0_pct = 99.9" "$lower_rdff"

# ---- retained of retention_rdff ------------------------------------------------------

# Q before sleep, at its worst in standby and after wake, for the copy storing
# 0 and then the copy storing 1, at a 1.8 V supply. Each case moves one level
# just past mid-rail (0.9 V) or leaves it just short.
retained_case() {
    local name=$1 want=$2
    expect_value "$name" retained "$want" \
        "let supply = 1.8" "$half_rdff" \
        "let q0_before = $3" "let q0_peak = $4" "let q0_after = $5" \
        "let q1_before = $6" "let q1_dip = $7" "let q1_after = $8" \
        "$held0_rdff" "$held1_rdff" "$retained_rdff"
}

retained_case "4a both held"                  1 0     0.001 0     1.8   1.799 1.8
retained_case "4b 0 peaks just short of half" 1 0     0.899 0     1.8   1.799 1.8
retained_case "4c 0 peaks just past half"     0 0     0.901 0     1.8   1.799 1.8
retained_case "4d 1 dips just short of half"  1 0     0.001 0     1.8   0.901 1.8
retained_case "4e 1 dips just past half"      0 0     0.001 0     1.8   0.899 1.8
retained_case "4f 0 written wrong"            0 0.901 0.001 0     1.8   1.799 1.8
retained_case "4g 1 written wrong"            0 0     0.001 0     0.899 1.799 1.8
retained_case "4h 0 read wrong after wake"    0 0     0.001 0.901 1.8   1.799 1.8
retained_case "4i 1 read wrong after wake"    0 0     0.001 0     1.8   1.799 0.899
expect_void "4j one level missing" \
    "let supply = 1.8" "$half_rdff" \
    "let q0_before = 0" "let q0_peak = 0.001" "let q0_after = 0" \
    "let q1_before = 1.8" "let q1_after = 1.8" \
    "$held0_rdff" "$held1_rdff" "$retained_rdff" "print retained"

# ---- result --------------------------------------------------------------------

finish
