# Conversion spread from ring jitter, an estimate from .noise of one stage of
# each ring (benches/ring_noise.cir). Devices are silent in a transient, so
# no conversion run holds this noise.

namespace eval noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The stage that breaks open is the one driven by the OUTN tap
    variable tap OUTN
}

# Joins continuation lines and drops comments of a SPICE netlist
proc noise::cards {text} {
    set out {}
    foreach line [split [string map [list \r ""] $text] \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $out]} {
                error "noise: a continuation line opens the netlist"
            }
            lset out end "[lindex $out end] $rest"
        } else {
            lappend out $line
        }
    }
    return $out
}

# OPEN STAGE
# The ring cell with the gates of the stage after the tap on a new port IN,
# so the loop is open there and that stage drives its own load: the next
# stage's gates and its MIM or dummy. The stage's output is the port after
# IN. Returns the copy as NAME_open.
proc noise::open_stage {netlist cell} {
    variable tap
    set cards [cards $netlist]
    set first [lsearch -regexp $cards "(?i)^\\.subckt\\s+$cell\\s"]
    if {$first < 0} {
        error "noise: the netlist has no .subckt $cell"
    }
    set last [lsearch -start $first -regexp $cards {(?i)^\.ends(\s|$)}]
    if {$last < 0} {
        error "noise: .subckt $cell has no .ends"
    }
    set ports [lrange [lindex $cards $first] 2 end]
    if {$tap ni $ports || "IN" in $ports} {
        error "noise: $cell must have the port $tap and no port IN, has $ports"
    }

    set body {}
    set nets {pmos {} nmos {}}
    foreach card [lrange $cards [expr {$first + 1}] [expr {$last - 1}]] {
        set words [regexp -all -inline {\S+} $card]
        if {[regexp -nocase {^x} [lindex $words 0]] && [llength $words] >= 6
                && [regexp {sg13_lv_(pmos|nmos)$} [lindex $words 5] -> kind]
                && [string equal -nocase [lindex $words 2] $tap]} {
            lset words 2 IN
            dict lappend nets $kind [lindex $words 1] [lindex $words 3]
        }
        lappend body [join $words]
    }
    if {![llength [dict get $nets pmos]] || ![llength [dict get $nets nmos]]} {
        error "noise: no PMOS and NMOS of $cell take their gate from $tap"
    }

    # The stage's output joins the two stacks
    set output {}
    foreach net [lsort -unique [dict get $nets pmos]] {
        if {$net in [dict get $nets nmos] && $net ni $ports} {
            lappend output $net
        }
    }
    if {[llength $output] != 1} {
        error "noise: the stage after $tap in $cell has [llength $output] output nets ($output), one expected"
    }

    return ".subckt ${cell}_open $ports IN [lindex $output 0]\n[join $body \n]\n.ends\n"
}

# JITTER OVER ONE CONVERSION
# Each stage of a five-stage ring switches twice a period, so a period holds
# ten edges whose timing errors (output noise over slew) are taken as
# independent. The window is 128 periods of W; C's phase wanders over the
# C edges inside it. Both edges of C are counted, so an LSB is half T_C.
# Arguments in V rms, V/s and s; returns the spread's sigma in LSB.
# A rising and a falling edge alternate at each node, so each ring's slew is
# the one that gives their mean square timing error (noise::edge_slew).
proc noise::conversion_sigma {noise_w slew_w noise_c slew_c t_w t_c} {
    foreach name {noise_w slew_w noise_c slew_c t_w t_c} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "noise::conversion_sigma: $name must be a positive number, got \"$value\""
        }
    }
    set window [expr {128 * $t_w}]
    set window_jitter [expr {$noise_w / $slew_w * sqrt(128 * 10)}]
    set count_jitter [expr {$noise_c / $slew_c * sqrt(10 * $window / $t_c)}]
    return [expr {hypot($window_jitter, $count_jitter) / ($t_c / 2)}]
}

proc noise::edge_slew {rise fall} {
    foreach name {rise fall} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "noise::edge_slew: $name must be a positive slew, got \"$value\""
        }
    }
    return [expr {sqrt(2.0 / (1.0 / $rise ** 2 + 1.0 / $fall ** 2))}]
}

# RUN
# Writes the run folder of benches/ring_noise.cir: the corner's header, the
# cells, the kit's standard cells for the enable buffer, the ring wires and
# the open copies.
proc noise::prepare {setting} {
    set file [open [dict get $setting netlist]]
    set netlist [read $file]
    close $file
    set stages {}
    foreach cell {ring_sense ring_ref} {
        lappend stages [open_stage $netlist $cell]
    }
    return [sensor::block_folder $setting noise {ring_wires} $stages]
}

# The estimate from the run's log (sensor::figure reads each figure, and the
# procedures above refuse any that is not positive)
proc noise::estimate {text} {
    foreach name {t_w t_c slew_w_rise slew_w_fall slew_c_rise slew_c_fall noise_w noise_c} {
        set $name [sensor::figure $text $name]
    }
    set slew_w [edge_slew $slew_w_rise $slew_w_fall]
    set slew_c [edge_slew $slew_c_rise $slew_c_fall]
    return [dict create \
        jitter_w_edge_ps [expr {$noise_w / $slew_w * 1e12}] \
        jitter_c_edge_ps [expr {$noise_c / $slew_c * 1e12}] \
        noise_estimate_sigma_lsb [conversion_sigma $noise_w $slew_w $noise_c $slew_c $t_w $t_c]]
}
