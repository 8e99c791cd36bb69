# The control's supply current from its routed netlist, with the activity of a whole-sensor run replayed in Icarus.

namespace eval power {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable replay [file join $root benches power_replay.sv]
    variable scope power_replay/control
    variable idle_cycles 100
    # Clock to output of every flop and latch in the replay, so that flops
    # on deeper branches of the zero-delay clock tree never see new data
    variable sequential_delay_ns 0.01

    # Widths of the fields of an input line of the trace, after its time
    variable input_widths {clk 1 rst_n 1 en 1 start 1 trim_offset 14 trim_gain 11 trim_curve 10
        stop 1 count 12 ovf 1}
}

# TRACE
# benches/tsense_monitor.sv writes control_trace.txt with +trace. Returns a
# dict: inputs (the input lines), ready_ps, accept_ps, finished_ps, dones (a
# list of {ps raw temp}), period_ps and high_ps of the clock.
proc power::read_trace {path} {
    variable input_widths
    if {![file exists $path]} {
        error "power: the control's trace $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set inputs {}
    set dones {}
    set rises {}
    set falls {}
    set last_ps -1
    set clock ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        set time [lindex $fields 1]
        if {![string is wideinteger -strict $time] || $time < 0} {
            error "power: line $number of $path has no time: $line"
        }
        switch -- $kind {
            in {
                if {$time < $last_ps} {
                    error "power: line $number of $path goes back in time: $line"
                }
                set last_ps $time
                if {[llength $fields] != 2 + [dict size $input_widths]} {
                    error "power: line $number of $path is not an input line: $line"
                }
                foreach {name width} $input_widths value [lrange $fields 2 end] {
                    if {![regexp "^\[01\]{$width}\$" $value]} {
                        error "power: line $number of $path gives $name as \"$value\", not $width bits of 0 and 1"
                    }
                }
                set level [lindex $fields 2]
                if {$clock ne "" && $level ne $clock} {
                    lappend [expr {$level ? "rises" : "falls"}] $time
                }
                set clock $level
                lappend inputs $line
            }
            ready - accept - finished {
                if {[llength $fields] != 2} {
                    error "power: line $number of $path is garbled: $line"
                }
                if {![info exists ${kind}_ps]} {
                    set ${kind}_ps $time
                }
            }
            done {
                if {[llength $fields] != 4 || ![string is integer -strict [lindex $fields 2]]
                        || ![string is integer -strict [lindex $fields 3]]} {
                    error "power: line $number of $path is garbled: $line"
                }
                lappend dones [lrange $fields 1 3]
            }
            default {
                error "power: line $number of $path is garbled: $line"
            }
        }
    }
    foreach kind {ready accept finished} {
        if {![info exists ${kind}_ps]} {
            error "power: the trace $path has no $kind line"
        }
    }
    if {![llength $dones]} {
        error "power: the trace $path has no done line"
    }
    if {[llength $rises] < 3} {
        error "power: the trace $path holds [llength $rises] rising clock edges, too few for a period"
    }

    # The clock's edges come from ngspice's time steps, a few ps apart from
    # a fixed period, so the period is their mean.
    set period [expr {round(double([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1))}]
    foreach rise [lrange $rises 1 end] previous [lrange $rises 0 end-1] {
        if {abs($rise - $previous - $period) > 0.01 * $period} {
            error "power: the trace's clock period moves from $period ps to [expr {$rise - $previous}] ps at $rise ps"
        }
    }
    set highs {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend highs [expr {$fall - $rise}]
                break
            }
        }
    }
    set high [expr {round(double([tcl::mathop::+ {*}$highs]) / [llength $highs])}]
    return [dict create inputs $inputs ready_ps $ready_ps accept_ps $accept_ps \
        finished_ps $finished_ps dones $dones period_ps $period high_ps $high]
}

# INTERVAL
# benches/tsense.cir averages the supply current from the first rise of
# clr_core to the end of the run, and prints both times on its i_vdd line.
proc power::interval {log} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?n)^i_vdd\\s+=\\s+$number\\s+from=\\s*($number)\\s+to=\\s*($number)\\s*\$" $log -> from to]} {
        error "power: the run's log has no i_vdd line with its interval"
    }
    set begin [expr {round($from * 1e12)}]
    set end [expr {round($to * 1e12)}]
    if {$end <= $begin} {
        error "power: the current's interval ends at $end ps, before its start at $begin ps"
    }
    return [list $begin $end]
}

# CELL MODELS
# A run-time copy of the kit's cell Verilog for Icarus, which stops at the
# edge-sensitive ifnone paths of its specify blocks. The blocks go, the
# delayed_ nets that only their timing checks drove are tied to their pins,
# and the outputs of flops and latches take a short delay.
proc power::cell_models {kit_dir path} {
    set out ""
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        set source [file join $kit_dir $name]
        if {![file exists $source]} {
            error "power: the kit's cell Verilog $source is missing"
        }
        set file [open $source]
        set text [read $file]
        close $file
        if {$name eq "sg13g2_udp.v"} {
            append out $text \n
            continue
        }

        set lines {}
        set module {}
        set specify_blocks 0
        set delayed 0
        foreach line [split $text \n] {
            if {[regexp {^module\s} $line]} {
                set module [list $line]
                continue
            }
            if {![llength $module]} {
                lappend lines $line
                continue
            }
            lappend module $line
            if {[regexp {^endmodule} $line]} {
                lassign [cell_module $module] changed blocks sequential
                lappend lines {*}$changed
                incr specify_blocks $blocks
                incr delayed $sequential
                set module {}
            }
        }
        set text [join $lines \n]
        if {$specify_blocks == 0 || $delayed == 0} {
            error "power: $source does not read as expected ($specify_blocks specify blocks, $delayed sequential cells)"
        }
        append out $text \n
    }
    set file [open $path w]
    puts -nonewline $file $out
    close $file
    return $path
}

# One cell's lines, changed for Icarus, with its count of specify blocks
# and whether it is a flop or latch
proc power::cell_module {lines} {
    variable sequential_delay_ns
    set sequential [expr {[lsearch -regexp $lines {\mihp_(dff|latch)\w*\s*\(}] >= 0}]
    set out {}
    set blocks 0
    set inside 0
    set outputs 0
    foreach line $lines {
        if {[regexp {^\s*specify\s*$} $line]} {
            set inside 1
            incr blocks
            continue
        }
        if {$inside} {
            if {[regexp {^\s*endspecify\s*$} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp {^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;\s*$} $line -> nets]} {
            set ties {}
            foreach net [regexp -all -inline {delayed_\w+} $nets] {
                lappend ties "$net = [string range $net 8 end]"
            }
            set line "\twire [join $ties {, }];"
        }
        if {$sequential && [regexp {^(\s*)(buf|not)\s*\((Q|Q_N)\s*,(.*)$} $line -> indent gate pin rest]} {
            set line "$indent$gate #$sequential_delay_ns ($pin,$rest"
            incr outputs
        }
        lappend out $line
    }
    if {$inside} {
        error "power: a specify block of the kit's cells has no end"
    }
    # The clock gate's output stays a zero-delay clock.
    if {$sequential && !$outputs && [lsearch -regexp $lines {^\s*output\s+GCLK\s*;}] < 0} {
        error "power: no output gate found in the kit's cell [lindex $lines 0]"
    }
    return [list $out $blocks $sequential]
}

# REPLAY
# Runs the trace's inputs on the netlist in Icarus in folder, checks its
# first done against the trace's, and dumps its nets over the interval (the
# trace's times), or over idle cycles after the first done when idle is
# given. Returns a dict: vcd, shift_ps, from_ps, to_ps, dones.
proc power::replay {netlist trace interval folder {idle 0}} {
    global env
    variable replay
    if {![file exists $netlist]} {
        error "power: the routed netlist $netlist is missing; run make flow"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "power: PDK_ROOT is not set"
    }
    file mkdir $folder
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set cells [cell_models $kit [file join $folder cells.v]]

    set events [file join $folder events.txt]
    set file [open $events w]
    puts $file [join [dict get $trace inputs] \n]
    close $file

    set name [expr {$idle ? "idle" : "conversion"}]
    set image [file join $folder replay.vvp]
    if {[catch {exec iverilog -g2012 -o $image $replay $netlist $cells 2>@1} message]} {
        error "power: the replay does not compile: $message"
    }
    set vcd [file join $folder $name.vcd]
    file delete $vcd
    set arguments [list +events=$events +vcd=$vcd +ready_ps=[dict get $trace ready_ps] \
        +period_ps=[dict get $trace period_ps] +high_ps=[dict get $trace high_ps]]
    if {$idle} {
        lappend arguments +idle=$idle
    } else {
        lassign $interval begin end
        lappend arguments +begin_ps=$begin +end_ps=$end
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "power: the replay failed: $output"
    }
    set file [open [file join $folder $name.log] w]
    puts $file $output
    close $file

    set result [read_replay $output $trace]
    compare $trace $result
    if {![file exists $vcd]} {
        error "power: the replay wrote no $vcd"
    }
    dict set result vcd [rebase_vcd $vcd [dict get $result from_ps] [dict get $result to_ps]]
    return $result
}

# The replay's report lines
proc power::read_replay {output trace} {
    set result [dict create dones {}]
    foreach line [split $output \n] {
        if {[regexp {^REPLAY shift ps=(\d+)$} $line -> shift]} {
            dict set result shift_ps $shift
        } elseif {[regexp {^REPLAY done ps=(\d+) raw=(\d+) temp=(-?\d+)$} $line -> time raw temp]} {
            dict lappend result dones [list $time $raw $temp]
        } elseif {[regexp {^REPLAY dumped from=(\d+) to=(\d+)$} $line -> from to]} {
            dict set result from_ps $from
            dict set result to_ps $to
        } elseif {[regexp {^REPLAY error ps=(\d+)$} $line -> time]} {
            error "power: the netlist raised error at $time ps in the replay"
        } elseif {[regexp {^REPLAY} $line]} {
            error "power: unreadable replay line: $line"
        }
    }
    foreach key {shift_ps from_ps} {
        if {![dict exists $result $key]} {
            error "power: the replay did not finish: [string trim $output]"
        }
    }
    return $result
}

# The netlist's first done must come in the same clock cycle as the RTL's,
# with the same raw and temp.
proc power::compare {trace result} {
    set netlist_dones [dict get $result dones]
    if {![llength $netlist_dones]} {
        error "power: the netlist raised no done in the replay"
    }
    lassign [lindex [dict get $trace dones] 0] rtl_ps rtl_raw rtl_temp
    lassign [lindex $netlist_dones 0] netlist_ps netlist_raw netlist_temp
    set late [expr {$netlist_ps - [dict get $result shift_ps] - $rtl_ps}]
    if {abs($late) >= [dict get $trace period_ps] / 2} {
        error "power: the netlist raised done $late ps from the RTL's cycle"
    }
    if {$netlist_raw != $rtl_raw || $netlist_temp != $rtl_temp} {
        error "power: the netlist gave raw $netlist_raw, temp $netlist_temp against the RTL's raw $rtl_raw, temp $rtl_temp"
    }
}

# OpenSTA takes the activity over the dump's own span, so the dump is made
# to start at time 0 and to end exactly at the interval's end.
proc power::rebase_vcd {vcd from to} {
    set file [open $vcd]
    set text [read $file]
    close $file
    if {![regexp {\$timescale\s+1ps\s+\$end} $text]} {
        error "power: $vcd is not in ps"
    }
    set out {}
    set last -1
    foreach line [split $text \n] {
        if {[regexp {^#(\d+)$} $line -> time]} {
            set last [expr {$time - $from}]
            if {$last < 0} {
                error "power: $vcd has a change before its start"
            }
            set line "#$last"
        }
        lappend out $line
    }
    if {$last < 0} {
        error "power: $vcd holds no time"
    }
    while {[llength $out] && [lindex $out end] eq ""} {
        set out [lrange $out 0 end-1]
    }
    if {$last < $to - $from} {
        lappend out "#[expr {$to - $from}]"
    }
    set path [file rootname $vcd]_rebased.vcd
    set file [open $path w]
    puts $file [join $out \n]
    close $file
    return $path
}

# POWER
# OpenSTA on the routed netlist with the typical library, the flow's own
# extracted parasitics, the flow's SDC and the replay's activity. Returns
# the report's text.
proc power::analyse {netlist spef sdc liberty vcd folder} {
    variable scope
    foreach path [list $netlist $spef $sdc $liberty $vcd] {
        if {![file exists $path]} {
            error "power: $path is missing"
        }
    }
    set script [file join $folder [file rootname [file tail $vcd]]_power.tcl]
    set file [open $script w]
    puts $file [join [list \
        "read_liberty $liberty" \
        "read_verilog $netlist" \
        "link_design tsense_ctrl" \
        "set ::clock_tree_built 1" \
        "read_sdc $sdc" \
        "read_spef $spef" \
        "read_vcd -scope $scope $vcd" \
        "report_activity_annotation" \
        "report_power -digits 8"] \n]
    close $file
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} text]} {
        error "power: OpenSTA failed: $text"
    }
    set file [open [file rootname $script].log w]
    puts $file $text
    close $file
    return $text
}

# Total power in W from the text of report_power, and the share of pins that
# the VCD annotated
proc power::total_w {text} {
    if {[regexp {(?n)^\s*Error\M.*$} $text line]} {
        error "power: OpenSTA reported an error: $line"
    }
    if {![regexp {(?n)^\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*$} $text]} {
        error "power: no power report in OpenSTA's output"
    }
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?n)^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)(?:\\s+\[0-9.\]+%)?\\s*\$" $text -> internal switching leakage total]} {
        error "power: the power report has no Total line"
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * abs($total) + 1e-15} {
        error "power: the power report's Total line does not add up"
    }
    if {$total <= 0} {
        error "power: the power report's total is $total W"
    }
    return $total
}

proc power::annotated {text} {
    if {![regexp {(?n)^Annotated (\d+) pin activities\.} $text -> count]} {
        error "power: OpenSTA did not annotate the VCD"
    }
    if {$count == 0} {
        error "power: the VCD annotated no pin"
    }
    return $count
}

# ROUTED DESIGN
# The files of the stock flow's run (flow/run.sh), which must be newer than
# the RTL
proc power::routed {} {
    variable root
    global env
    set work [expr {[info exists env(TSENSE_FLOW_WORK)] ? $env(TSENSE_FLOW_WORK) : [file join $root build flow]}]
    set results [file join $work results ihp-sg13g2 tsense_ctrl base]
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    set routed [dict create \
        netlist [file join $results 6_final.v] \
        spef [file join $results 6_final.spef] \
        sdc [file join $root flow tsense_ctrl.sdc] \
        liberty [file join $flow_home platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    dict for {key path} $routed {
        if {![file exists $path]} {
            error "power: $path is missing; run make flow"
        }
    }
    # The flow script alone decides whether the routed design is current.
    if {[catch {exec bash [file join $root flow run.sh] --check 2>@1} message]} {
        error "power: [lindex [split $message \n] 0]"
    }
    return $routed
}

# The library's own supply, which must be the run's
proc power::library_volts {liberty} {
    set file [open $liberty]
    set text [read $file 100000]
    close $file
    if {![regexp {(?n)^\s*nom_voltage\s*:\s*([0-9.]+)\s*;} $text -> volts]} {
        error "power: $liberty gives no nom_voltage"
    }
    return $volts
}

# CURRENT
# The control's mean current in uA over the interval, or over idle cycles
# after the first done. Returns a dict: ua, watts, annotated.
proc power::current {routed trace interval folder vdd {idle 0}} {
    set volts [library_volts [dict get $routed liberty]]
    if {abs($volts - $vdd) > 0.005} {
        error "power: the library is characterised at $volts V, the run's supply is $vdd V"
    }
    set name [expr {$idle ? "idle" : "conversion"}]
    set run [replay [dict get $routed netlist] $trace $interval [file join $folder $name] $idle]
    set text [analyse [dict get $routed netlist] [dict get $routed spef] [dict get $routed sdc] \
        [dict get $routed liberty] [dict get $run vcd] [file join $folder $name]]
    set watts [total_w $text]
    return [dict create ua [expr {$watts / $vdd * 1e6}] watts $watts annotated [annotated $text]]
}
