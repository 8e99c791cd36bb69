# Repeated conversions under 50 mV of 10 MHz ripple on VDD, at ripple phases spread over one period.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

set settle 300
set length 3000
set phases {0 60 120 180 240 300}

# The rail's own ripple is taken from the end of clr to done.
set measure "let half = 0.5
meas tran t_clear when v(clr_core)=\$&half fall=1
meas tran t_done when v(done_a)=\$&half rise=1
meas tran rail_pp pp v(xcore.vring) from=\$&t_clear to=\$&t_done
echo \"rail_pp = \$&rail_pp\""

set jobs {}
foreach phase $phases {
    lappend jobs $phase [sensor::deck ripple_$phase -temp 25 -supply "sin({vdd} 0.05 10meg 0 0 $phase)" \
        -starts [list $settle 1000] -stop_ns $length -measure $measure -halt 1]
}

set logs [sensor::run_all $jobs]
set conversions {}
set rail 0.0
foreach phase $phases {
    set text [dict get $logs $phase]
    lappend conversions {*}[sensor::take $text 1 "ripple at $phase deg"]
    set rail [expr {max($rail, [sensor::figure $text rail_pp])}]
}

foreach phase $phases conversion $conversions {
    puts "raw_phase_$phase = [dict get $conversion raw]"
}
puts "spread_lsb = [measure::spread $conversions]"
puts "rail_ripple_mv = [format %.3f [expr {$rail * 1000}]]"
