#!/bin/sh
# Committed generated files must equal what their generators write now.

cd "$(dirname "$0")/.." || exit 1
out=build/generated
rm -rf "$out"
mkdir -p "$out"

passed=0
failed=0
compare() {
    if [ ! -f "$2" ]; then
        echo "FAIL $1: the generator wrote no $2"
        failed=$((failed + 1))
    elif cmp -s "$1" "$2"; then
        passed=$((passed + 1))
    else
        echo "FAIL $1 differs from the output of its generator ($2)"
        failed=$((failed + 1))
    fi
}

# generator, then the cells that it writes
check() {
    generator=$1
    shift
    if ! tclsh "$generator" "$out"; then
        echo "FAIL $generator did not run"
        failed=$((failed + 1))
        return
    fi
    for cell in "$@"; do
        compare "cells/$cell.sch" "$out/$cell.sch"
    done
}

check cells/rings.tcl ring_ref ring_sense
check cells/ldo.tcl ota5t ldo_pass

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
