# ------------------------------------------------------------------------------
# harness.sh : counters and verdict lines of the script tests
# ------------------------------------------------------------------------------

# Sourced after root is set, and work must be set before a copy. A script
# that calls record defines failure_log, which prints the output of its last
# run.

passed=0
failed=0
name_width=${name_width:-40}

abort() {
    echo "error: $1" >&2
    echo "0 passed, 1 failed"
    exit 1
}

record() {
    local name=$1 ok=$2 detail=$3
    if [ "$ok" -eq 0 ]; then
        printf "PASS  %-${name_width}s %s\n" "$name" "$detail"
        passed=$((passed + 1))
    else
        printf "FAIL  %-${name_width}s %s\n" "$name" "$detail"
        failure_log | sed 's/^/      | /'
        failed=$((failed + 1))
    fi
}

# A fresh copy of the committed LEF folder in $work/lef for each case, with
# no output folder left from the case before.
copy_committed_lef() {
    rm -rf "$work/lef" "$work/out"
    mkdir -p "$work/lef"
    cp "$root"/lef/*.lef "$work/lef/"
}

finish() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
