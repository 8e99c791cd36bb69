#!/bin/sh

cd "$(dirname "$0")/.." || exit 1

passed=0
failed=0

# Each suite ends with "N passed, N failed". A suite with no such line
# counts as one failure.
run_suite() {
    log=$(mktemp)
    "$@" > "$log" 2>&1
    status=$?
    cat "$log"
    closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    rm -f "$log"
    if [ -z "$closing" ]; then
        echo "$*: no closing line"
        failed=$((failed + 1))
        return
    fi
    suite_passed=${closing% passed,*}
    suite_failed=${closing#* passed, }
    suite_failed=${suite_failed% failed}
    if [ "$status" -ne 0 ] && [ "$suite_failed" -eq 0 ]; then
        echo "$*: exit status $status with no failed check"
        suite_failed=1
    fi
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
}

run_suite tclsh tests/all.tcl
run_suite sh tests/logic/run.sh
run_suite sh tests/layout/run.sh

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
