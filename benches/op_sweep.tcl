# Operating point of the whole-sensor deck from -20 to 125 C in 5 C steps at 1.14 and 1.26 V.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]

set supplies {1.14 1.26}
set temps {}
for {set temp -20} {$temp <= 125} {incr temp 5} {
    lappend temps $temp
}
set vref $env(SIGNOFF_VREF)

set folder [sensor::prepare op_sweep]
set text [sensor::run $folder [file join $here op_sweep.cir] -own]

# CASES
# A case fails when either analysis failed or left no fresh plot, when a
# logic node of the core is not at a rail, or when the rail is off VREF.
proc value {section name} {
    if {![regexp "(?n)^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $section -> value]} {
        return ""
    }
    return $value
}

set sections [lrange [split [string map [list "OP_CASE " \x01] $text] \x01] 1 end]
if {[llength $sections] != [llength $supplies] * [llength $temps]} {
    puts stderr "op_sweep: [llength $sections] cases in the log, [expr {[llength $supplies] * [llength $temps]}] planned"
    exit 1
}

set failures 0
set worst_rail 0.0
set plots {}
foreach section $sections {
    if {![regexp {^supply=([0-9.]+) temp=(-?[0-9]+)} $section -> supply temp]} {
        puts stderr "op_sweep: unreadable case: [string range $section 0 60]"
        exit 1
    }
    set why {}
    foreach pattern $sensor::failures {
        if {[regexp $pattern $section line]} {
            lappend why [string trim $line]
        }
    }
    set found [regexp -all -inline {OP_PLOT (\S+)} $section]
    lassign [list [lindex $found 1] [lindex $found 3]] op_plot tran_plot
    if {![string match op* $op_plot] || $op_plot in $plots} {
        lappend why "no operating point of its own ($op_plot)"
    }
    if {![string match tran* $tran_plot] || $tran_plot in $plots} {
        lappend why "no transient of its own ($tran_plot)"
    }
    lappend plots $op_plot $tran_plot
    foreach node {v(stop) v(count0) v(count11) v(ovf) v(xcore.open) v(xcore.closed)} {
        set level [value $section [string map {( \( ) \) . \.} $node]]
        if {$level eq "" || $level > 0.1 * $supply} {
            lappend why "$node = $level, not low after clear"
        }
    }
    set rail [value $section {v\(xcore\.vring\)}]
    if {![regexp {OP_RAIL rail=([-+0-9.eE]+)} $section -> rail_end]} {
        set rail_end ""
    }
    foreach figure [list $rail $rail_end] {
        if {$figure eq "" || abs($figure - $vref) > 0.02} {
            lappend why "rail $figure V against VREF $vref V"
        } else {
            set worst_rail [expr {max($worst_rail, abs($figure - $vref))}]
        }
    }
    if {[llength $why]} {
        incr failures
        puts "op_fail_${supply}_$temp: [join $why {; }]"
    }
}

puts "cases = [llength $sections]"
puts "worst_rail_error_mv = [format %.3f [expr {$worst_rail * 1000}]]"
puts "failures = $failures"
