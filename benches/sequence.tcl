# Power-up from en, then two conversions at 500 kS/s, with the product's ready timing and a 50 MHz clock.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

set clock 20.0
set slot 2000.0
set first 4400.0

# RUNS
# The power-up runs in the logic view. XSPICE parts draw no current, so the
# macro's current comes from a second process that converts once from a
# settled rail with the window and counter wholly on transistors. Its
# conversion starts 200 ns after en, when the preloaded rail is within 2 mV of
# its running value, which moves the rings' current by under 0.5 %.
set jobs [list sequence [sensor::prepare sequence -settled 0 -clock_ns $clock -start_at $first \
    -start_width [expr {2 * $clock}] -start_period $slot -conversions 2 -stop_ns [expr {$first + 2 * $slot + 200}]]]
lappend jobs current [sensor::prepare current -clock_ns $clock -view transistor -settle_ns 200 -start_at 100]
set logs [sensor::run_all $jobs]
set text [dict get $logs sequence]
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

# CURRENT
# The macro's figure, idd_ua, also needs the control's share from a power
# analysis of its routed netlist, which does not exist yet. Only the
# transistor part is printed, under its own name, so supply_current stays
# unmet rather than passing on part of the current.
set current [dict get $logs current]
puts "raw_transistor = [lindex [measure::raws [sensor::take $current 1 current]] 0]"
puts "idd_core_ua = [format %.3f [sensor::figure $current idd_ua]]"
