# Figures of the whole-sensor benches, from the conversions that the control reported.

namespace eval measure {}

proc measure::require {caller condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$caller: $message"
    }
}

proc measure::mean {values} {
    measure::require measure::mean {[llength $values] > 0} "no values"
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::raws {conversions} {
    set out {}
    foreach conversion $conversions {
        if {![dict exists $conversion raw] || ![string is integer -strict [dict get $conversion raw]]} {
            error "measure: a conversion has no integer raw code: $conversion"
        }
        lappend out [dict get $conversion raw]
    }
    return $out
}

# Start to done of one conversion: the accepting edge less one clock period,
# since start may have risen up to a period before it.
proc measure::conversion_us {conversion clock_ns} {
    foreach key {accept_ns done_ns} {
        if {![dict exists $conversion $key] || ![string is double -strict [dict get $conversion $key]]} {
            error "measure: a conversion has no $key: $conversion"
        }
    }
    set span [expr {[dict get $conversion done_ns] - [dict get $conversion accept_ns]}]
    measure::require measure::conversion_us {$span > 0} "done before its start in $conversion"
    return [expr {($span + $clock_ns) / 1000.0}]
}

# TRANSFER
# results: temperature -> list of conversions. Temperatures 25 and 100 carry
# the trim readings, as means of their conversions. The one-point trim takes
# the given nominal gain and curve words.
proc measure::transfer {results clock_ns gain_nominal curve_nominal} {
    set temps [lsort -real [dict keys $results]]
    foreach needed {25 100} {
        measure::require measure::transfer {$needed in $temps} "no conversions at $needed C"
    }
    measure::require measure::transfer {[llength $temps] >= 3} "fewer than three temperatures"

    set figures {}
    set longest 0.0
    foreach temp $temps {
        foreach conversion [dict get $results $temp] {
            set longest [expr {max($longest, [conversion_us $conversion $clock_ns])}]
        }
    }
    lappend figures conversion_us [format %.4f $longest]

    # Resolution and steps between adjacent temperatures
    set steps {}
    set resolutions {}
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] {
        set step [expr {[mean [raws [dict get $results $high]]] - [mean [raws [dict get $results $low]]]}]
        lappend steps $step
        if {$step > 0} {
            lappend resolutions [expr {($high - $low) / $step}]
        }
    }
    lappend figures min_step_lsb [format %.3f [tcl::mathfunc::min {*}$steps]]
    if {[llength $resolutions] == [llength $steps]} {
        lappend figures resolution_max_c [format %.4f [tcl::mathfunc::max {*}$resolutions]]
        lappend figures resolution_min_c [format %.4f [tcl::mathfunc::min {*}$resolutions]]
    } else {
        puts stderr "measure::transfer: the code does not rise at every step ($steps), so no resolution is printed"
    }

    # Two-point and one-point trim with the product's procedures
    set r1 [mean [raws [dict get $results 25]]]
    set r2 [mean [raws [dict get $results 100]]]
    lappend figures raw_25 $r1 raw_100 $r2
    if {[catch {tsense::trim2 $r1 $r2} words]} {
        puts stderr "measure::transfer: two-point trim refused: $words"
        return $figures
    }
    lappend figures trim_gain_word [dict get $words gain] trim_offset_word [dict get $words offset] \
        trim_curve_word [dict get $words curve]
    lappend figures trim2_error_c [format %.3f [worst_error $results $words]]

    if {[catch {tsense::trim1 $r1 $gain_nominal $curve_nominal} words]} {
        puts stderr "measure::transfer: one-point trim refused: $words"
        return $figures
    }
    lappend figures trim1_error_c [format %.3f [worst_error $results $words]]
    return $figures
}

proc measure::worst_error {results words} {
    set worst 0.0
    foreach temp [dict keys $results] {
        foreach raw [raws [dict get $results $temp]] {
            set reading [tsense::correct $raw [dict get $words offset] [dict get $words gain] [dict get $words curve]]
            set worst [expr {max($worst, abs($reading - $temp))}]
        }
    }
    return $worst
}

# SPREAD
# Largest minus smallest raw code.
proc measure::spread {conversions} {
    set codes [raws $conversions]
    measure::require measure::spread {[llength $codes] >= 2} "fewer than two conversions"
    return [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]
}

# OPERATING-POINT SWEEP
# text: the log of op_sweep.cir, cases opened by "OP_CASE supply=V temp=C".
# Returns cases, worst rail error (V) and the failed cases with their reasons.
# A case fails when either analysis failed or left no fresh plot, when a
# logic node of the core is not low after clear, or when the rail is more than
# 20 mV off VREF.
proc measure::op_value {section name} {
    foreach line [split $section \n] {
        if {[regexp {^(\S+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key number] && $key eq $name} {
            return $number
        }
    }
    return ""
}

proc measure::op_cases {text vref failures {expected 0}} {
    set sections [lrange [split [string map [list "OP_CASE " \x01] $text] \x01] 1 end]
    measure::require measure::op_cases {[llength $sections] > 0} "the log holds no case"
    if {$expected > 0} {
        measure::require measure::op_cases {[llength $sections] == $expected} \
            "[llength $sections] cases in the log, $expected planned"
    }
    set failed {}
    set worst 0.0
    set plots {}
    foreach section $sections {
        if {![regexp {^supply=([0-9.]+) temp=(-?[0-9]+)} $section -> supply temp]} {
            error "measure::op_cases: unreadable case: [string range $section 0 60]"
        }
        set why {}
        foreach pattern $failures {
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
            set level [op_value $section $node]
            if {$level eq "" || $level > 0.1 * $supply} {
                lappend why "$node = $level, not low after clear"
            }
        }
        set rail [op_value $section v(xcore.vring)]
        if {![regexp {OP_RAIL rail=([-+0-9.eE]+)} $section -> rail_end]} {
            set rail_end ""
        }
        foreach figure [list $rail $rail_end] {
            if {$figure eq "" || abs($figure - $vref) > 0.02} {
                lappend why "rail $figure V against VREF $vref V"
            } else {
                set worst [expr {max($worst, abs($figure - $vref))}]
            }
        }
        if {[llength $why]} {
            lappend failed "${supply}_$temp" $why
        }
    }
    return [dict create cases [llength $sections] worst_rail $worst failed $failed]
}

# CODES OF ONE CONVERSION
# The window holds N half periods of C, and the counter takes both of its
# edges. C rises at even phases (in half periods) and falls 2 d later, d its
# duty, so a window opening at phase p counts the edges in (p, p + N]. The
# count lies within 2 max(d, 1 - d) of N, so away from d = 0.5 a third code
# appears where N is near a whole number.
proc measure::count {phase mean duty} {
    set fall [expr {2.0 * $duty}]
    set end [expr {$phase + $mean}]
    return [expr {entier(floor($end / 2) - floor($phase / 2)
        + floor(($end - $fall) / 2) - floor(($phase - $fall) / 2))}]
}

# Each code that some opening phase gives, lowest first, with one phase in
# [0, 2) that gives it. The count changes only where p or p + N meets an edge.
proc measure::code_phases {mean duty} {
    foreach {name value} [list mean $mean duty $duty] {
        if {![string is double -strict $value]} {
            error "measure::code_phases: $name must be a number, got \"$value\""
        }
    }
    measure::require measure::code_phases {$mean > 0} "the mean code must be positive, got $mean"
    measure::require measure::code_phases {$duty > 0 && $duty < 1} "C's duty must be between 0 and 1, got $duty"
    set fall [expr {2.0 * $duty}]
    set edges [list 0.0 2.0]
    foreach edge [list $fall [expr {-$mean}] [expr {$fall - $mean}]] {
        lappend edges [expr {$edge - 2 * floor($edge / 2)}]
    }
    set edges [lsort -real $edges]
    set phases [dict create]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        if {$high - $low > 1e-6} {
            set phase [expr {($low + $high) / 2}]
            set code [count $phase $mean $duty]
            if {![dict exists $phases $code]} {
                dict set phases $code $phase
            }
        }
    }
    set out [dict create]
    foreach code [lsort -integer [dict keys $phases]] {
        dict set out $code [dict get $phases $code]
    }
    return $out
}

