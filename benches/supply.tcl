# Reading shift from 1.14 to 1.26 V at 25 C, in C by the part's own gain from a 100 C reading.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

# The fastest clock, because the reading does not depend on it. The shift
# compares runs that start alike, so the rail's settling after the rings
# start (about 2 mV at 200 ns) is common to them and cancels, as in the view
# check. Ready therefore follows en after 200 ns, not 640 ns, and start is
# high from 100 ns.
set clock 20.0
set options [list -clock_ns $clock -settle_ns 200 -start_at 100]

set jobs {}
foreach volts {1.14 1.20 1.26} {
    lappend jobs $volts [sensor::prepare supply_$volts -temp 25 -supply $volts {*}$options]
}
lappend jobs hot [sensor::prepare supply_hot -temp 100 {*}$options]

set logs [sensor::run_all $jobs]
set raws [dict create]
foreach key {1.14 1.20 1.26 hot} {
    dict set raws $key [measure::raws [sensor::take [dict get $logs $key] 1 "supply run $key"]]
}

set span [expr {[dict get $raws hot] - [dict get $raws 1.20]}]
if {$span <= 0} {
    puts stderr "supply: the code does not rise from 25 to 100 C ($span), so there is no gain"
    exit 1
}
set gain [expr {75.0 / $span}]
set codes [list [dict get $raws 1.14] [dict get $raws 1.20] [dict get $raws 1.26]]
set shift [expr {([tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]) * $gain}]

foreach key {1.14 1.20 1.26 hot} {
    puts "raw_[string map {. p} $key] = [dict get $raws $key]"
}
puts "gain_c_per_lsb = [format %.4f $gain]"
puts "shift_c = [format %.3f $shift]"
