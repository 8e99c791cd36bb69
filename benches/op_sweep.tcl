# Operating point of the whole-sensor deck from -20 to 125 C in 5 C steps at 1.14 and 1.26 V.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

set supplies {1.14 1.26}
set temps {}
for {set temp -20} {$temp <= 125} {incr temp 5} {
    lappend temps $temp
}
set vref $env(SIGNOFF_VREF)

# One process sweeps every case, so the settled start's bench load on the
# rail, which follows the temperature, is left at zero. The LDO holds the
# rail within 1 mV of it at every corner (about 77 ohm at fast_hot and
# 125 C, for a load of at most about 10 uA).
set folder [sensor::prepare op_sweep -preload 0]
set text [sensor::run $folder [file join $here op_sweep.cir] -own]

# CASES
set result [measure::op_cases $text $vref $sensor::failures [expr {[llength $supplies] * [llength $temps]}]]
foreach {case why} [dict get $result failed] {
    puts "op_fail_$case: [join $why {; }]"
}
puts "cases = [dict get $result cases]"
puts "worst_rail_error_mv = [format %.3f [expr {[dict get $result worst_rail] * 1000}]]"
puts "failures = [expr {[llength [dict get $result failed]] / 2}]"
