# Netlists for a bench, with a subcircuit on transistors or in its logic view.

namespace eval views {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Slowest clock-to-output and clear-to-output delays of the transistor
    # tff at each corner, over -20 and 125 C, in ps. Measured with the tff
    # loaded as in the counter (next stage's clock and an output NOR).
    # The crossing corners of benches/crossings.toml were not measured and
    # take the figures of the sign-off corner with the same process, although
    # fast_hot_low runs at 1.14 V.
    variable tff_delays {
        tt            {209 149}
        slow_cold     {305 209}
        fast_hot      {150 111}
        slow_hot      {305 209}
        fast_cold     {150 111}
        fast_hot_low  {150 111}
        slow_cold_bcs {305 209}
        fast_hot_wcs  {150 111}
    }
}

# .param lines that set the tff logic view's delays to the corner's own
proc views::delay_params {corner} {
    variable tff_delays
    if {![dict exists $tff_delays $corner]} {
        error "views: no tff delays for corner \"$corner\", only for [join [dict keys $tff_delays] {, }]"
    }
    lassign [dict get $tff_delays $corner] clock clear
    return ".param tff_clock_delay=${clock}p tff_clear_delay=${clear}p"
}

# The logic view of CELL is spice/CELL_logic.spice.
proc views::logic_file {cell} {
    variable root
    return [file join $root spice ${cell}_logic.spice]
}

# Ports of the first .subckt CELL in a text, continuation lines joined
proc views::ports {text what {cell tff}} {
    set text [regsub -all {\n[ \t]*\+} $text " "]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            return [string toupper [join [regexp -all -inline {\S+} $ports] " "]]
        }
    }
    error "views: $what holds no .subckt $cell"
}

# Writes IN to OUT with VIEW "transistor" (as is) or "logic" (the CELL
# subcircuit replaced by an .include of its logic view). Nothing is written
# when an error is raised.
proc views::netlist {in out view {cell tff}} {
    if {$view ni {transistor logic}} {
        error "views: unknown view \"$view\", expected transistor or logic"
    }
    if {![file isfile $in]} {
        error "views: netlist $in is missing"
    }
    if {[file normalize $in] eq [file normalize $out]} {
        error "views: $out would overwrite its own input"
    }
    set file [open $in]
    set text [read $file]
    close $file

    if {$view eq "logic"} {
        set text [logic_text $text $in $cell]
    }

    set file [open $out w]
    puts -nonewline $file $text
    close $file
    return $out
}

proc views::logic_text {text in cell} {
    set logic [logic_file $cell]
    if {![file isfile $logic]} {
        error "views: logic view $logic is missing"
    }
    set file [open $logic]
    set logic_ports [ports [read $file] $logic $cell]
    close $file

    # FIND THE BLOCK
    set lines [split $text \n]
    set starts [lsearch -all -regexp -nocase $lines "^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {[llength $starts] == 0} {
        error "views: $in holds no .subckt $cell, so there is nothing to replace"
    }
    if {[llength $starts] > 1} {
        error "views: $in holds [llength $starts] .subckt $cell blocks, expected one"
    }
    set start [lindex $starts 0]
    set end -1
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            error "views: the $cell subcircuit in $in has a nested .subckt on line [expr {$i + 1}]"
        }
        if {[regexp -nocase {^\s*\.ends(\s|$)} $line]} {
            set end $i
            break
        }
    }
    if {$end < 0} {
        error "views: the $cell subcircuit in $in has no .ends"
    }

    # SAME PORTS IN THE SAME ORDER
    set cell_ports [ports [join [lrange $lines $start $end] \n] $in $cell]
    if {$cell_ports ne $logic_ports} {
        error "views: $cell ports in $in are \"$cell_ports\", the logic view's are \"$logic_ports\""
    }

    set include ".include [file normalize $logic]"
    return [join [lreplace $lines $start $end $include] \n]
}

# CODES OF A CLOSING SWEEP
# Slot number to code, from counter_parity's "slot K: code N" lines, and the
# count errors that it printed. Every slot from 1 to SLOTS must be there once.
proc views::codes {text view slots} {
    set out [dict create]
    foreach line [split [string map [list \r \n] $text] \n] {
        if {![regexp {^slot\M} $line]} {
            continue
        }
        if {![regexp {^slot (\d+): code (\d+) } $line -> slot code]} {
            error "views: the $view view printed an unreadable slot line: $line"
        }
        if {[dict exists $out $slot]} {
            error "views: the $view view printed slot $slot twice"
        }
        dict set out $slot $code
    }
    for {set slot 1} {$slot <= $slots} {incr slot} {
        if {![dict exists $out $slot]} {
            error "views: the $view view printed no code for slot $slot"
        }
    }
    if {[dict size $out] != $slots} {
        error "views: the $view view printed [dict size $out] codes, expected $slots"
    }
    if {![regexp -line {^count_errors = (\d+)\s*$} $text -> errors]} {
        error "views: the $view view printed no count_errors"
    }
    return [list $out $errors]
}

# Slots whose codes differ between two views
proc views::mismatches {first second} {
    if {[lsort -integer [dict keys $first]] ne [lsort -integer [dict keys $second]]} {
        error "views: the views hold different slots"
    }
    set out {}
    foreach slot [lsort -integer [dict keys $first]] {
        if {[dict get $first $slot] != [dict get $second $slot]} {
            lappend out $slot
        }
    }
    return $out
}
