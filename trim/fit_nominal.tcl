#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "fit_nominal: $message"
    exit 1
}

# ARGUMENTS

set out [file join [file dirname [file normalize [info script]]] nominal.tcl]
set logs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    if {$argument eq "-out"} {
        incr i
        if {$i >= [llength $argv]} {
            fail "-out needs a file"
        }
        set out [lindex $argv $i]
    } else {
        lappend logs $argument
    }
}
if {[llength $logs] < 3} {
    puts stderr "usage: tclsh trim/fit_nominal.tcl ?-out FILE? RING_PAIR_RUN_LOG ... (at least three, one at tt)"
    exit 2
}

# RUNS
# Each log is one ring_pair run under signoff, named by the process and the
# passives' corner in its title. The typical run is tt with typical passives.

proc value {log text name} {
    set found [regexp -all -inline "(?n)^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        fail "$log has no $name"
    }
    if {[llength $found] > 2} {
        fail "$log prints $name more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        fail "$log has a garbled $name: \"$value\""
    }
    return $value
}

set runs [dict create]
foreach log $logs {
    if {![file isfile $log] || ![file readable $log]} {
        fail "no readable log $log"
    }
    set file [open $log]
    set text [string map [list \r \n] [read $file]]
    close $file

    if {![regexp {(?n)^Circuit: \* run at (\w+), ([^\n]*)$} $text -> corner conditions]} {
        fail "$log has no title line naming its corner"
    }
    set passives {}
    foreach part {res cap hbt} {
        if {[regexp "(?:^|, )$part (\\w+)" $conditions -> corner_of_part]} {
            lappend passives $corner_of_part
        }
    }
    if {[llength [lsort -unique $passives]] == 1} {
        append corner _[lindex $passives 0]
    } elseif {[llength $passives] > 0} {
        append corner _[join $passives _]
    }
    if {[dict exists $runs $corner]} {
        fail "two runs at $corner ($log and [dict get $runs $corner log])"
    }
    set count_25 [value $log $text count_25]
    set count_100 [value $log $text count_100]
    if {$count_25 <= 0 || $count_100 <= $count_25} {
        fail "$log: the count does not rise from 25 to 100 C ($count_25 to $count_100)"
    }
    dict set runs $corner [dict create log $log count_25 $count_25 count_100 $count_100 \
        q [expr {double($count_100) / $count_25}] \
        c2 [expr {[value $log $text curvature_ppm_per_c] * 1e-6}]]
}
if {![dict exists $runs tt]} {
    fail "no run at tt among the logs"
}

# LINE
# Least squares of c2 on q over the runs, each run weighted alike.

set corners [dict keys $runs]
set count [llength $corners]
set q_mean 0.0
set c2_mean 0.0
foreach corner $corners {
    set q_mean [expr {$q_mean + [dict get $runs $corner q] / $count}]
    set c2_mean [expr {$c2_mean + [dict get $runs $corner c2] / $count}]
}
set spread 0.0
set moment 0.0
foreach corner $corners {
    set dq [expr {[dict get $runs $corner q] - $q_mean}]
    set spread [expr {$spread + $dq * $dq}]
    set moment [expr {$moment + $dq * ([dict get $runs $corner c2] - $c2_mean)}]
}
if {$spread < 1e-12} {
    fail "the runs' q do not spread, so no line can be fitted"
}
set k_2 [expr {$moment / $spread}]
set q_0 [dict get $runs tt q]
set c2_0 [expr {$c2_mean + $k_2 * ($q_0 - $q_mean)}]

# NOMINAL WORDS OF THE TYPICAL CORNER

set typical [dict get $runs tt]
set gain [expr {round(1024.0 * 75 / ([dict get $typical count_100] - [dict get $typical count_25]))}]
if {$gain < 1 || $gain > 2047} {
    fail "the nominal gain word $gain is outside 1 to 2047"
}
set curve [expr {round([dict get $typical c2] * 262144.0)}]
if {$curve < -512 || $curve > 511} {
    fail "the nominal curve word $curve is outside -512 to 511"
}

# RECORD
# The residual in C is that of the curvature term at -20 C, where it is largest.

puts [format "%-8s %9s %14s %14s %18s %14s" corner q c2_ppm_per_c line_ppm_per_c residual_ppm_per_c residual_c_m20]
set worst_ppm 0.0
foreach corner $corners {
    set q [dict get $runs $corner q]
    set c2 [dict get $runs $corner c2]
    set line [expr {$c2_0 + $k_2 * ($q - $q_0)}]
    set residual [expr {$c2 - $line}]
    set worst_ppm [expr {max($worst_ppm, abs($residual) * 1e6)}]
    puts [format "%-8s %9.6f %14.2f %14.2f %18.2f %14.3f" $corner $q [expr {$c2 * 1e6}] \
        [expr {$line * 1e6}] [expr {$residual * 1e6}] [expr {$residual * (-20 - 25) * (-20 - 100)}]]
}
puts "c2_0 = [format %.5e $c2_0]"
puts "k_2 = [format %.5e $k_2]"
puts "q_0 = [format %.6f $q_0]"
puts "nominal_gain_word = $gain"
puts "nominal_curve_word = $curve"
puts "residual_max_ppm_per_c = [format %.2f $worst_ppm]"
puts "residual_max_c_m20 = [format %.3f [expr {$worst_ppm * 1e-6 * 45 * 120}]]"

# NOMINAL FILE
# Written whole to a scratch file first, so that a failed write leaves the old one.

set scratch $out.new
set file [open $scratch w]
puts $file "# Generated by trim/fit_nominal.tcl from ring_pair runs at [join [lsort $corners] {, }]. Do not edit."
puts $file "namespace eval tsense {"
puts $file "    variable nominal_gain_word $gain"
puts $file "    variable nominal_curve_word $curve"
puts $file "    variable c2_0 [format %.5e $c2_0]"
puts $file "    variable k_2 [format %.5e $k_2]"
puts $file "    variable q_0 [format %.6f $q_0]"
puts $file "}"
close $file
file rename -force $scratch $out
