# One conversion at the corner's own temperature in each view of the counting chain.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

# Both views start alike, so the rail's settling after the rings start is
# common to them and the default settle is enough.
set clock 20.0
set jobs [list transistor [sensor::prepare view_transistor -view transistor -clock_ns $clock] \
    logic [sensor::prepare view_logic -view logic -clock_ns $clock]]
set logs [sensor::run_all $jobs]

foreach view {transistor logic} {
    set raw($view) [lindex [measure::raws [sensor::take [dict get $logs $view] 1 "view_check, $view view"]] 0]
    puts "raw_$view = $raw($view)"
}
puts "view_diff_lsb = [expr {abs($raw(transistor) - $raw(logic))}]"
