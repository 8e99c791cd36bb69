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

if tclsh cells/rings.tcl "$out"; then
    compare cells/ring_ref.sch "$out/ring_ref.sch"
    compare cells/ring_sense.sch "$out/ring_sense.sch"
else
    echo "FAIL cells/rings.tcl did not run"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
