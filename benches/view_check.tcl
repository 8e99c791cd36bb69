# One conversion at the corner's own temperature in each view of the counting chain.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

# Both views start alike and their analog parts are the same circuit, so the
# rail's settling after the rings start is common to them and cancels in the
# difference. Ready therefore follows en after 200 ns (10 cycles), not the
# default 640 ns, which saves 0.44 us of the transistor run at each corner.
# Start is high from 100 ns, so the conversion begins at ready.
set clock 20.0
set options [list -clock_ns $clock -settle_ns 200 -start_at 100]
set jobs [list transistor [sensor::prepare view_transistor -view transistor {*}$options] \
    logic [sensor::prepare view_logic -view logic {*}$options]]
set logs [sensor::run_all $jobs]

foreach view {transistor logic} {
    set raw($view) [lindex [measure::raws [sensor::take [dict get $logs $view] 1 "view_check, $view view"]] 0]
    puts "raw_$view = $raw($view)"
}
puts "view_diff_lsb = [expr {abs($raw(transistor) - $raw(logic))}]"
