#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test_power.sh : report_power of one cell against an ngspice transient
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/tests/harness.sh"
name_width=52
liberty=${POWER_LIBERTY:-$root/build/lib/escrow_latch__tt_025C_1v80.lib}
netlists=${POWER_NETLISTS:-$root/build/extracted}
script="$root/tests/openroad/cell_power.tcl"
double="$root/tests/openroad/double_book.py"
models="${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice"
python=${PYTHON_EXE:-python3}

# ---- stated sequence -----------------------------------------------------------

# A clock of period 6 ns with a 50% duty and data that turns every second
# cycle, both with 0.1 ns edges from 20% to 80%, and 5 fF on the output. The
# energy is read over the eight cycles from 17.5 ns to 65.5 ns, which hold
# eight clock pulses, four data edges and four output edges. Each window edge
# lies 0.5 ns before a clock rise and at least 1.3 ns after any other edge.
period=6
slew=0.1
load=0.005
vdd=1.8
temp=25
cycles=10
first=3
last=10
from=17.5
to=65.5
stop=66
tolerance=0.10

# ---- tools ---------------------------------------------------------------------

command -v sta >/dev/null || abort "sta is not on PATH"
command -v ngspice >/dev/null || abort "ngspice is not on PATH"
command -v "$python" >/dev/null || abort "$python is not on PATH"
[ -f "$models" ] || abort "no model library at $models (is PDK_ROOT set?)"
[ -f "$liberty" ] || abort "missing $liberty (run make liberty first)"
for cell in RDFF_1 ISOLAT_2; do
    [ -f "$netlists/$cell.spice" ] || abort "missing $netlists/$cell.spice (run make liberty first)"
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
log="$work/log"

failure_log() {
    tail -n 8 "$log"
}

# ---- cells ---------------------------------------------------------------------

# Each cell's clock, data and output pin, the pins held low, and where its
# data edge falls in a cycle: before the RDFF_1 clock rises, and while the
# ISOLAT_2 latch is closed, so that X follows A when FENCE falls.
cell_pins() {
    case $1 in
        RDFF_1) echo "CLK D Q RET" ;;
        ISOLAT_2) echo "FENCE A X -" ;;
        *) return 1 ;;
    esac
}

data_offset() {
    case $1 in
        RDFF_1) echo -1.8 ;;
        ISOLAT_2) echo 1.5 ;;
    esac
}

# Data level captured at clock rise k, turning every second cycle from k = 3.
level() {
    echo $(( ($1 - 1) / 2 % 2 ))
}

# ---- transient -----------------------------------------------------------------

# A PWL source from "time level" pairs, each edge centred on its time.
pwl() {
    awk -v slew="$slew" -v vdd="$vdd" '
        BEGIN { ramp = slew / 0.6; last = 0; printf "pwl(0 0" }
        { start = $1 - ramp / 2; printf " %.4fn %.4f %.4fn %.4f", start, last * vdd, start + ramp, $2 * vdd; last = $2 }
        END { printf ")" }'
}

clock_edges() {
    for k in $(seq 1 "$cycles"); do
        awk -v k="$k" -v p="$period" 'BEGIN { printf "%.4f 1\n%.4f 0\n", k * p, k * p + p / 2 }'
    done
}

data_edges() {
    local offset=$1 k
    for k in $(seq 2 "$cycles"); do
        if [ "$(level "$k")" != "$(level $((k - 1)))" ]; then
            awk -v k="$k" -v p="$period" -v o="$offset" -v v="$(level "$k")" 'BEGIN { printf "%.4f %d\n", k * p + o, v }'
        fi
    done
}

# The header is the one that escrow characterize writes. Nodes follow the
# netlist's own port order, VPWR and VPB on the one measured source.
write_deck() {
    local cell=$1 netlist=$2 deck=$3
    local clock data output held
    read -r clock data output held <<<"$(cell_pins "$cell")"
    local ports
    ports=$(awk -v cell="$cell" '
        tolower($1) == ".subckt" && $2 == cell { line = $0; reading = 1; next }
        reading && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
        reading { exit }
        END { if (line != "") { $0 = line; for (i = 3; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i } }' "$netlist")
    [ -n "$ports" ] || { echo "power: $netlist defines no subcircuit $cell" >>"$log"; return 1; }
    local nodes="" port
    for port in $ports; do
        case $port in
            VPWR | VPB) nodes="$nodes vp" ;;
            VSSV | VGND | VNB) nodes="$nodes 0" ;;
            "$clock" | "$data" | "$output" | "$held") nodes="$nodes $(echo "$port" | tr '[:upper:]' '[:lower:]')" ;;
            *) echo "power: $netlist: port $port of $cell has no node in the test" >>"$log"; return 1 ;;
        esac
    done
    for port in $clock $data $output $held VPWR VGND; do
        if [ "$port" != - ] && ! echo " $ports " | grep -q " $port "; then
            echo "power: $netlist: $cell has no port $port" >>"$log"
            return 1
        fi
    done
    {
        echo "* power_$cell : clock of ${period} ns, data every second cycle, ${load} pF load"
        echo ".lib $models tt"
        echo ".include $netlist"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".options method=gear reltol=1e-5 trtol=1 gmin=1e-15"
        echo "vs vp 0 {vdd}"
        echo "v$clock $(echo "$clock" | tr '[:upper:]' '[:lower:]') 0 $(clock_edges | pwl)"
        echo "v$data $(echo "$data" | tr '[:upper:]' '[:lower:]') 0 $(data_edges "$(data_offset "$cell")" | pwl)"
        if [ "$held" != - ]; then
            echo "v$held $(echo "$held" | tr '[:upper:]' '[:lower:]') 0 0"
        fi
        echo "x1$nodes $cell"
        echo "cl $(echo "$output" | tr '[:upper:]' '[:lower:]') 0 ${load}p"
        echo ".tran 10p ${stop}n 0 50p"
        echo ".meas tran charge integ i(vs) from=${from}n to=${to}n"
        for k in $(seq "$first" "$last"); do
            echo ".meas tran out_$k find v($(echo "$output" | tr '[:upper:]' '[:lower:]')) at=$(awk -v k="$k" -v p="$period" 'BEGIN { print k * p + 4 }')n"
        done
        echo ".end"
    } >"$deck"
}

# The output holds the captured level 1 ns after each capture in the window.
check_levels() {
    local cell=$1 printed=$2 k value
    for k in $(seq "$first" "$last"); do
        value=$(awk -v name="out_$k" '$1 == name && $2 == "=" { print $3 }' "$printed")
        if ! awk -v v="$value" -v want="$(level "$k")" -v vdd="$vdd" \
            'BEGIN { exit !(v != "" && (v - want * vdd < 0.1 * vdd) && (want * vdd - v < 0.1 * vdd)) }'; then
            echo "power: $cell output reads '$value' V after capture $k, not level $(level "$k")" >>"$log"
            return 1
        fi
    done
}

# Average power in W from the supply over the window, or a failure.
transient_power() {
    local cell=$1 netlist=$2 folder="$work/spice_${3:-$1}"
    rm -rf "$folder"
    mkdir -p "$folder"
    write_deck "$cell" "$netlist" "$folder/deck.sp" || return 1
    echo "set num_threads=1" >"$folder/.spiceinit"
    (cd "$folder" && ngspice -b deck.sp) >"$folder/ngspice.log" 2>&1
    local status=$?
    local charge
    charge=$(awk '$1 == "charge" && $2 == "=" && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { print $3 }' "$folder/ngspice.log")
    if [ "$status" -ne 0 ] || [ "$(echo "$charge" | wc -w)" -ne 1 ] \
        || grep -Eq '^(Error|error)|Timestep too small|simulation\(s\) aborted' "$folder/ngspice.log"; then
        grep -Ei 'error|abort|charge|timestep' "$folder/ngspice.log" | head -n 5 >>"$log"
        echo "power: ngspice run of $cell failed (exit $status)" >>"$log"
        return 1
    fi
    check_levels "$cell" "$folder/ngspice.log" || return 1
    awk -v q="$charge" -v v="$vdd" -v a="$from" -v b="$to" 'BEGIN { printf "%.6e\n", -q * v / ((b - a) * 1e-9) }'
}

# ---- report_power ---------------------------------------------------------------

write_design() {
    local cell=$1 folder=$2
    local clock data output held
    read -r clock data output held <<<"$(cell_pins "$cell")"
    local inputs="$clock, $data"
    [ "$held" = - ] || inputs="$inputs, $held"
    local connections=".$clock($clock), .$data($data), .$output($output)"
    [ "$held" = - ] || connections="$connections, .$held($held)"
    cat >"$folder/power_cell.v" <<EOF
module power_cell ($inputs, $output);
  input $inputs;
  output $output;
  $cell u1 ($connections);
endmodule
EOF
    {
        echo "create_clock -name $clock -period $period -waveform {0 $(awk -v p="$period" 'BEGIN { print p / 2 }')} [get_ports $clock]"
        echo "set_clock_transition $slew [get_clocks $clock]"
        echo "set_input_transition $slew [get_ports $data]"
        echo "set_load $load [get_ports $output]"
        echo "set_power_activity -input_ports $data -activity 0.5 -duty 0.5 -clock [get_clocks $clock]"
        if [ "$held" != - ]; then
            echo "set_input_transition $slew [get_ports $held]"
            echo "set_power_activity -input_ports $held -density 0 -duty 0"
        fi
    } >"$folder/power_cell.sdc"
}

# The instance's total power in W from a report_power table, or a failure.
report_total() {
    awk '
        $NF == "u1" {
            if (NF != 5) { bad = 1; next }
            for (i = 1; i <= 4; i++) if ($i !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) bad = 1
            if (!bad && ($1 + $2 + $3 - $4 > 1e-3 * $4 || $4 - $1 - $2 - $3 > 1e-3 * $4)) bad = 1
            total = $4; count++
        }
        END {
            if (bad || count != 1) { print "power: no single report_power line of u1 reads as four figures" > "/dev/stderr"; exit 1 }
            print total
        }' "$1"
}

sta_power() {
    local cell=$1 lib=$2 folder="$work/sta_$1"
    rm -rf "$folder"
    mkdir -p "$folder"
    write_design "$cell" "$folder"
    LIBERTY="$lib" NETLIST="$folder/power_cell.v" TOP=power_cell SDC="$folder/power_cell.sdc" \
        REPORT="$folder/report.txt" sta -no_init -exit "$script" >>"$log" 2>&1
    local status=$?
    if [ "$status" -ne 0 ] || [ ! -f "$folder/report.txt" ]; then
        echo "power: report_power of $cell failed (exit $status)" >>"$log"
        return 1
    fi
    cat "$folder/report.txt" >>"$log"
    report_total "$folder/report.txt" 2>>"$log"
}

# ---- comparison ----------------------------------------------------------------

# Prints the difference and returns 0 when the report lies within the
# tolerance of the transient, either side.
within() {
    awk -v r="$1" -v t="$2" -v tol="$tolerance" 'BEGIN {
        if (t <= 0 || r <= 0) { print "no positive figures"; exit 1 }
        off = (r - t) / t
        printf "report_power %.4f uW, transient %.4f uW, %+.1f%%\n", r * 1e6, t * 1e6, 100 * off
        exit (off > tol || -off > tol)
    }'
}

# ---- cases ---------------------------------------------------------------------

: >"$log"
declare -A transient
for cell in RDFF_1 ISOLAT_2; do
    transient[$cell]=$(transient_power "$cell" "$netlists/$cell.spice") || abort "the transient of $cell failed: $(tail -n 3 "$log")"
done

case_number=1
for cell in RDFF_1 ISOLAT_2; do
    : >"$log"
    if reported=$(sta_power "$cell" "$liberty"); then
        detail=$(within "$reported" "${transient[$cell]}")
        record "$case_number $cell within 10% of the transient" $? "$detail"
    else
        record "$case_number $cell within 10% of the transient" 1 "report_power failed"
    fi
    case_number=$((case_number + 1))
done
cp "$work/sta_RDFF_1/report.txt" "$work/good.txt" 2>/dev/null || abort "case 1 left no report"

# The library as it was: the related pin's own energy booked on the output too.
for setting in "RDFF_1 Q CLK rise" "ISOLAT_2 X FENCE fall"; do
    read -r cell output related edge <<<"$setting"
    : >"$log"
    copy="$work/double_$cell.lib"
    if "$python" "$double" --liberty "$liberty" --cell "$cell" --output "$output" --related "$related" \
        --edge "$edge" --out "$copy" 2>>"$log" && reported=$(sta_power "$cell" "$copy"); then
        detail=$(within "$reported" "${transient[$cell]}")
        status=$?
        [ "$status" -ne 0 ]
        record "$case_number $cell, $related share twice, misses" $? "$detail"
    else
        record "$case_number $cell, $related share twice, misses" 1 "the copy was not reported"
    fi
    case_number=$((case_number + 1))
done

# The copy is refused where the Liberty lacks the cell or the output's group.
: >"$log"
sed 's/cell ("RDFF_1")/cell ("RDFF_9")/' "$liberty" >"$work/renamed.lib"
"$python" "$double" --liberty "$work/renamed.lib" --cell RDFF_1 --output Q --related CLK --edge rise \
    --out "$work/copy.lib" 2>>"$log"
[ $? -ne 0 ] && grep -q '0 matches of cell RDFF_1' "$log" && [ ! -e "$work/copy.lib" ]
record "$case_number copy of a Liberty without RDFF_1 fails" $? "$(head -n 1 "$log")"
: >"$log"
"$python" "$double" --liberty "$liberty" --cell RDFF_1 --output Q --related D --edge rise \
    --out "$work/copy.lib" 2>>"$log"
[ $? -ne 0 ] && grep -q '0 internal_power groups of Q against D' "$log" && [ ! -e "$work/copy.lib" ]
record "$case_number copy with no group of Q against D fails" $? "$(head -n 1 "$log")"
case_number=$((case_number + 1))

# Just inside and just past the tolerance, above and below the transient.
for setting in "1.099 0" "0.901 0" "1.101 1" "0.899 1"; do
    read -r ratio expected <<<"$setting"
    detail=$(within "$(awk -v r="$ratio" 'BEGIN { print r * 1e-5 }')" 1e-5)
    [ $? -eq "$expected" ]
    record "$case_number ratio $ratio $( [ "$expected" -eq 0 ] && echo passes || echo fails)" $? "$detail"
done
case_number=$((case_number + 1))

# Missing and garbled inputs must fail.
: >"$log"
sta_power RDFF_1 "$work/no_such.lib" >/dev/null
[ $? -ne 0 ] && grep -q 'no_such.lib: no such file' "$log"
record "$case_number missing Liberty fails" $? "$(grep -m1 'FAIL' "$log")"
case_number=$((case_number + 1))

: >"$log"
head -c 3000 "$liberty" >"$work/truncated.lib"
sta_power RDFF_1 "$work/truncated.lib" >/dev/null
[ $? -ne 0 ] && grep -q 'is not read cleanly' "$log"
record "$case_number truncated Liberty fails" $? "$(grep -m1 'FAIL' "$log")"
case_number=$((case_number + 1))

: >"$log"
printf '.subckt RDFF_1 CLK D RET Q VPWR VSSV VGND VPB VNB\nX0 Q D VGND VNB no_such_model w=1 l=0.15\n.ends\n' >"$work/broken.spice"
transient_power RDFF_1 "$work/broken.spice" broken >/dev/null
[ $? -ne 0 ] && grep -q 'ngspice run of RDFF_1 failed' "$log"
record "$case_number failed ngspice run fails" $? "$(grep -m1 'ngspice run' "$log")"
case_number=$((case_number + 1))

: >"$log"
printf '.subckt RDFF_1 CLK D Q VPWR VSSV VGND VPB VNB\n.ends\n' >"$work/short.spice"
transient_power RDFF_1 "$work/short.spice" short >/dev/null
[ $? -ne 0 ] && grep -q 'RDFF_1 has no port RET' "$log"
record "$case_number netlist without RET fails" $? "$(grep -m1 'power:' "$log")"
case_number=$((case_number + 1))

cp "$work/spice_RDFF_1/ngspice.log" "$work/printed.txt" 2>/dev/null || abort "case 1 left no ngspice output"
for garble in 's/^out_5 .*/out_5 = 1.800000e+00/' '/^out_9 /d'; do
    : >"$log"
    sed "$garble" "$work/printed.txt" >"$work/missed.txt"
    check_levels RDFF_1 "$work/missed.txt"
    [ $? -ne 0 ] && grep -q 'after capture' "$log"
    record "$case_number missed capture fails ($garble)" $? "$(grep -m1 'after capture' "$log")"
done
case_number=$((case_number + 1))

for garble in 's/e-0\([0-9]\) u1$/e-0\1x u1/' 's/ u1$/ u1 extra/' '/ u1$/d' 's/^\( *[^ ]*\) /\1 1e-3 /'; do
    sed "$garble" "$work/good.txt" >"$work/garbled.txt"
    report_total "$work/garbled.txt" >/dev/null 2>&1
    [ $? -ne 0 ]
    record "$case_number unparsed report line fails ($garble)" $? ""
done
case_number=$((case_number + 1))

# ---- result --------------------------------------------------------------------

finish
