#!/usr/bin/env tclsh
# The closing sweep of counter_parity.sp with the tff on transistors and in its logic view, compared slot by slot.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches views.tcl]

proc fail {message} {
    puts stderr "counter_parity: $message"
    exit 1
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# SETTING
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set, so this is not a signoff run"
    }
}
set dir $env(SIGNOFF_DIR)
set source [file join $root benches counter_parity.sp]
if {![file isfile $source]} {
    fail "$source is missing"
}
if {![regexp -line {^\.param .*\mslots=(\d+)} [slurp $source] -> slots]} {
    fail "$source sets no slots"
}

# C OF THE SWEEP
# Each corner sweeps at a rate above its own fastest C, which is at 125 C on
# the ring pair. One C for every corner would test the ss front end at a rate
# that an ss part never runs. The crossing corners of benches/crossings.toml
# take theirs from the ring pair at the same process, passives and supply.
# The rates were set at 1.2 times the schematic rings' fastest C (2.385,
# 3.720 and 1.584 ns at tt, slow_cold and fast_hot). The extracted rings are
# slower (2.956, 4.521 and 2.006 ns), so each rate is now about 1.5 times the
# fastest C.
set fastest_c {
    tt            504e6
    slow_cold     323e6
    fast_hot      758e6
    slow_hot      323e6
    fast_cold     758e6
    fast_hot_low  755e6
    slow_cold_bcs 368e6
    fast_hot_wcs  667e6
}
if {![dict exists $fastest_c $env(SIGNOFF_CORNER)]} {
    fail "no fastest C for the corner $env(SIGNOFF_CORNER)"
}
set fc [dict get $fastest_c $env(SIGNOFF_CORNER)]

# The kit's compiled device models are loaded from .spiceinit in the run
# folder. Under signoff the folder may already have one, which is kept.
set spiceinit [file join $dir .spiceinit]
if {![file exists $spiceinit]} {
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        append text "osdi [file join $osdi $model.osdi]\n"
    }
    spit $spiceinit $text
}

# DECK
# The bench's own text, with the run's header, one view of the cells and the
# kit's standard cells, which signoff supplies to a plain deck. The
# XSPICE parts of the logic view make ngspice drop trtol to 1 for the whole
# circuit, so xtrtol puts back the default of 7 that the transistor run has.
proc deck {view} {
    global root dir source env fc
    set netlist [file join $dir cells_$view.spice]
    if {[catch {views::netlist $env(SIGNOFF_NETLIST) $netlist $view} message]} {
        fail $message
    }
    set lines [split [slurp $source] \n]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {[catch {views::delay_params $env(SIGNOFF_CORNER)} delays]} {
        fail $delays
    }
    set text "[lindex $lines 0] ($view view)\n.include $env(SIGNOFF_HEADER)\n.include $netlist\n$delays\n.include $stdcells\n"
    set threads 0
    set rates 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(spice/\S+)\s*$} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        if {[regsub {^(\.param\s+fc=)\S+} $line "\\1$fc" line]} {
            incr rates
        }
        append text $line\n
        if {[regexp {^set num_threads=1\s*$} $line]} {
            append text "set xtrtol=7\n"
            incr threads
        }
    }
    if {$threads != 1} {
        fail "$source has no single set num_threads=1 line"
    }
    if {$rates != 1} {
        fail "$source has no single .param fc= line"
    }
    set path [file join $dir counter_$view.cir]
    spit $path $text
    return $path
}

# RUN
# One ngspice process with one thread a view, both side by side, each in a
# folder of its own with its log beside its deck.
proc start {view} {
    global dir spiceinit
    set deck [deck $view]
    set log [file rootname $deck].log
    set folder [file join $dir $view]
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set script {cd "$1" && stdbuf -oL ngspice -b "$2" > "$3" 2>&1; echo "exit $?"}
    return [list [open |[list sh -c $script sh $folder $deck $log] r] $log [clock milliseconds]]
}

proc finish {view run} {
    lassign $run channel log started
    set reply [read $channel]
    catch {close $channel}
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![file exists $log]} {
        fail "ngspice left no log for the $view view"
    }
    set text [string map [list \r \n] [slurp $log]]
    foreach pattern {{(?n)^\s*Error\y.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            fail "ngspice failed on the $view view: [string trim $line] (log $log)"
        }
    }
    if {![regexp {exit (\d+)} $reply -> status] || $status != 0} {
        fail "ngspice failed on the $view view: [string trim $reply] (log $log)"
    }
    puts "$view view: [format %.0f $seconds] s"
    return $text
}

# COMPARISON
foreach view {transistor logic} {
    set runs($view) [start $view]
}
foreach view {transistor logic} {
    set logs($view) [finish $view $runs($view)]
    if {[catch {views::codes $logs($view) $view $slots} result]} {
        fail $result
    }
    lassign $result codes($view) errors($view)
}
if {[catch {views::mismatches $codes(transistor) $codes(logic)} mismatches]} {
    fail $mismatches
}
foreach slot [lsort -integer [dict keys $codes(transistor)]] {
    puts "slot $slot: transistor code [dict get $codes(transistor) $slot], logic code [dict get $codes(logic) $slot]"
}
puts "count errors: transistor $errors(transistor), logic $errors(logic)"

# FIGURES
# The block's own figures come from the transistor run.
foreach name {parity_odd parity_even count_errors counter_idd_ua} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*\$" $logs(transistor) -> value]} {
        fail "the transistor view printed no $name"
    }
    puts "$name = $value"
}
puts "view_mismatches = [llength $mismatches]"
