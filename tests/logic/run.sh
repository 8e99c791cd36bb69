#!/bin/sh

cd "$(dirname "$0")/../.." || exit 1
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

fail() {
    echo "$1"
    echo "0 passed, 1 failed"
    exit 1
}

tclsh tests/logic/vectors.tcl > "$out/correction_vectors.txt" \
    || fail "correction vectors could not be written by trim/correct.tcl"

iverilog -g2012 -Wall -o "$out/tsense_ctrl_tb.vvp" \
    rtl/tsense_ctrl.sv tests/logic/tsense_ctrl_tb.sv \
    || fail "the testbench does not compile"

vvp -n "$out/tsense_ctrl_tb.vvp" "+vectors=$out/correction_vectors.txt" > "$out/tsense_ctrl_tb.log" 2>&1
status=$?
cat "$out/tsense_ctrl_tb.log"

# A run that stops before its closing line has failed, whatever vvp returned.
closing=$(tail -n 5 "$out/tsense_ctrl_tb.log" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -n 1)
[ -n "$closing" ] || fail "the testbench stopped before its closing line"
failed=${closing#* passed, }
failed=${failed% failed}
passed=${closing% passed,*}
[ "$status" -eq 0 ] && [ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
