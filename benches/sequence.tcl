# Power-up from en, then two conversions at 500 kS/s, with the product's ready timing and a 50 MHz clock.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

set clock 20.0
set slot 2000.0
set first 4400.0
set starts [list $first [expr {$first + 2 * $clock}] [expr {$first + $slot}] [expr {$first + $slot + 2 * $clock}]]
set length [expr {$first + 2 * $slot + 200}]

# Mean macro current from the first start to the second done.
set measure "let half = 0.6
meas tran t_start when v(start_source)=\$&half rise=1
meas tran t_done when v(done_a)=\$&half rise=2
meas tran i_vdd avg i(VSUP) from=\$&t_start to=\$&t_done
meas tran i_bias avg i(VIBIAS) from=\$&t_start to=\$&t_done
let idd = (i_bias - i_vdd) * 1e6
echo \"idd_measured_ua = \$&idd\""

set deck [sensor::deck sequence -settled 0 -clock_ns $clock -starts $starts -stop_ns $length -measure $measure]
set text [sensor::run $deck]
set conversions [sensor::take $text 2 "sequence"]

# Each conversion must raise done inside its own 2 us slot.
foreach conversion $conversions slot_start [list $first [expr {$first + $slot}]] index {1 2} {
    set late [expr {[dict get $conversion done_ns] - $slot_start}]
    puts "done_in_slot_ns_$index = [format %.1f $late]"
    if {$late > $slot} {
        puts stderr "sequence: conversion $index raised done $late ns after its start, beyond its 2 us slot"
        exit 1
    }
}

lassign [measure::raws $conversions] first_raw second_raw
puts "raw_1 = $first_raw"
puts "raw_2 = $second_raw"
puts "repeat_lsb = [expr {abs($first_raw - $second_raw)}]"
# The macro's figure, idd_ua, also needs the control's share from a power
# analysis of its routed netlist, which does not exist yet. Only the
# transistor part is printed, under its own name, so supply_current stays
# unmet rather than passing on part of the current.
puts "idd_core_ua = [format %.3f [sensor::figure $text idd_measured_ua]]"
