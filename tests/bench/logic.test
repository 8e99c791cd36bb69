package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches logic.tcl]

proc bench_log {args} {
    return [join [list {*}$args {benches/logic_tb.sv:654: $finish called at 151720000000 (1fs)}] \n]
}

# TESTBENCH LOG
test bench-clean {a clean run gives its failures} -body {
    logic::bench_failures [bench_log "1085 checks" "failures = 0"]
} -result 0

test bench-failed {each failed check has its FAIL line} -body {
    logic::bench_failures [bench_log "FAIL 4300.0 ns: first conversion: one done and no error" \
        "FAIL 5000.0 ns: 3 cycles with ldo_en and ring_en apart" "1085 checks" "failures = 2"]
} -result 2

test bench-no-closing {a run that stopped before its closing line fails} -body {
    logic::bench_failures "1085 checks\nlogic_tb: watchdog at 2000000.0 ns, the run is stuck"
} -returnCodes error -result {no closing line "failures = N"}

test bench-two-closings {two closing lines fail} -body {
    logic::bench_failures [bench_log "1085 checks" "failures = 0" "failures = 0"]
} -returnCodes error -match glob -result {more than one closing line*}

test bench-garbled-closing {a closing line without a count fails} -body {
    logic::bench_failures [bench_log "1085 checks" "failures = none"]
} -returnCodes error -match glob -result {no closing line*}

test bench-no-checks {a run that made no check fails} -body {
    logic::bench_failures [bench_log "0 checks" "failures = 0"]
} -returnCodes error -result {no check was made}

test bench-count-apart {FAIL lines and the closing count must agree} -body {
    logic::bench_failures [bench_log "FAIL 4300.0 ns: first conversion: one clr pulse" "1085 checks" "failures = 0"]
} -returnCodes error -result {1 FAIL lines against 0 failed checks}

# RESET TEST LOG
test reset-clean {a clean reset test gives zero} -body {
    logic::reset_unknowns "7594 samples of 8 units\nreset_unknowns = 0"
} -result 0

test reset-unknown {unknown bits with their FAIL line} -body {
    logic::reset_unknowns "FAIL 11.0 ns: unit 3 has unknown outputs ready in reset\n7594 samples of 8 units\nreset_unknowns = 59"
} -result 59

test reset-no-closing {a reset test without its closing line fails} -body {
    logic::reset_unknowns "7594 samples of 8 units"
} -returnCodes error -result {no closing line "reset_unknowns = N"}

test reset-no-samples {a reset test that sampled nothing fails} -body {
    logic::reset_unknowns "0 samples of 8 units\nreset_unknowns = 0"
} -returnCodes error -result {no output was sampled}

test reset-count-apart {unknown bits without a FAIL line fail} -body {
    logic::reset_unknowns "7594 samples of 8 units\nreset_unknowns = 4"
} -returnCodes error -result {4 unknown output bits against 0 FAIL lines}

# WHOLE SCRIPT
test script-no-icarus {without Icarus the script fails and prints no figure} -body {
    set caught [catch {exec env PATH=/nonexistent [info nameofexecutable] [file join $root benches logic.tcl] 2>@1} output]
    list $caught [lindex [split $output \n] 0] [regexp -line {^\w+ = } $output]
} -result {1 {logic: iverilog is not installed} 0}

cleanupTests
