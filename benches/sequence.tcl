# Power-up from en, then two conversions at 500 kS/s, with the product's ready timing and a 50 MHz clock.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]
source [file join $here power.tcl]

set clock 20.0
set slot 2000.0
set first 4400.0

# ROUTED CONTROL
# Checked before the long runs start
if {[catch {power::routed} routed]} {
    puts stderr "sequence: $routed"
    exit 1
}

# RUNS
# The power-up runs in the logic view. XSPICE parts draw no current, so the
# macro's current comes from a second process that converts once from a
# settled rail with the window and counter wholly on transistors. Its
# conversion starts 200 ns after en, when the preloaded rail is within 2 mV of
# its running value, which moves the rings' current by under 0.5 %. Its
# control also writes a trace of its inputs for the replay on the routed
# netlist.
set jobs [list sequence [sensor::prepare sequence -settled 0 -clock_ns $clock -start_at $first \
    -start_width [expr {2 * $clock}] -start_period $slot -conversions 2 -stop_ns [expr {$first + 2 * $slot + 200}]]]
set current_folder [sensor::prepare current -clock_ns $clock -view transistor -settle_ns 200 \
    -start_at 100 -plusargs +trace]
lappend jobs current $current_folder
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
# The transistor part from the deck, and the control's share from OpenSTA's
# power report on its routed netlist (make flow), with the activity of the
# same run's control replayed on it over the same interval
set current [dict get $logs current]
set conversion [lindex [sensor::take $current 1 current] 0]
puts "raw_transistor = [lindex [measure::raws [list $conversion]] 0]"
set idd_core [sensor::figure $current idd_ua]
puts "idd_core_ua = [format %.3f $idd_core]"

set setting [sensor::setting]
set vdd [dict get $setting vdd]
set folder [file join [dict get $setting dir] control_power]
if {[catch {
    set trace [power::read_trace [file join $current_folder control_trace.txt]]
    set traced_raw [lindex [dict get $trace dones] 0 1]
    if {$traced_raw != [dict get $conversion raw]} {
        error "the control's trace gives raw $traced_raw, its report [dict get $conversion raw]"
    }
    set converting [power::current $routed $trace [power::interval $current] $folder $vdd]
    set idle [power::current $routed $trace {} $folder $vdd $power::idle_cycles]
} message]} {
    puts stderr "sequence: $message"
    exit 1
}
set control [dict get $converting ua]
set idd [expr {$idd_core + $control}]
puts "control_annotated_pins = [dict get $converting annotated]"
puts "control_ua = [format %.3f $control]"
puts "control_idle_ua = [format %.3f [dict get $idle ua]]"
puts "idd_ua = [format %.3f $idd]"
puts "control_share = [format %.4f [expr {$control / $idd}]]"
