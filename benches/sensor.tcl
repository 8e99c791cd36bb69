# Whole-sensor decks: tsense_core with the product control in Icarus, one sensor per ngspice process.

namespace eval sensor {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Bench values the specification leaves to the user of the macro
    variable clock_ns 40.0          ;# 25 MHz, the slowest clock allowed
    variable settled_ready 16       ;# ready cycles when the rail starts settled
    variable product_ready 200
    variable trim_offset 2000
    variable trim_gain 400
}

# SETTING
# Under signoff the header and netlist come from the run. Alone (make convert)
# the typical corner is written here from the kit.
proc sensor::setting {} {
    variable root
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_CORNER} {
            if {![info exists env($name)]} {
                error "sensor: $name is not set, so this is not a signoff run"
            }
        }
        # One whole-sensor conversion costs about 20 core-minutes, so the
        # runs at slow_cold and fast_hot take hours and are made only by
        # `make corners`. Elsewhere they fail here, and their rows stay on
        # the pending list.
        if {$env(SIGNOFF_CORNER) ne "tt" && ![info exists env(TSENSE_CORNERS)]} {
            error "sensor: whole-sensor runs at $env(SIGNOFF_CORNER) are made only by make corners (TSENSE_CORNERS=1), so this corner has no figure here"
        }
        return [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
            dir $env(SIGNOFF_DIR) temp $env(SIGNOFF_TEMP) corner $env(SIGNOFF_CORNER)]
    }

    set dir [file join $root build convert]
    file mkdir $dir
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set header [file join $dir header.spice]
    set file [open $header w]
    foreach {part section} {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt} {
        puts $file ".lib $models/corner$part.lib $section"
    }
    puts $file ".option seed=1 method=gear reltol=1e-4\n.temp 25\n.param vdd=1.2\n.param vref=0.89\n.param ibias=2e-06"
    close $file

    set netlist [file join $dir cells.spice]
    set file [open $netlist w]
    foreach cell {ring_ref ring_sense lvl_shift tff ota5t ldo_pass} {
        set path [file join $root build netlist $cell.spice]
        if {![file exists $path]} {
            close $file
            error "sensor: $path is missing; run make netlists"
        }
        set part [open $path]
        puts $file [read $part]
        close $part
    }
    close $file
    return [dict create header $header netlist $netlist dir $dir temp 25 corner tt]
}

# CONTROL IMAGE
# The product control, compiled with the bench wrapper that reports conversions.
proc sensor::control {dir ready c2_q} {
    variable root
    set image [file join $dir control_$ready.vvp]
    set command [list iverilog -g2012 -o $image \
        -Ptsense_monitor.READY_CYCLES=$ready -Ptsense_monitor.C2_Q=$c2_q \
        [file join $root rtl tsense_ctrl.sv] [file join $root benches tsense_monitor.sv]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "sensor: the control does not compile: $message"
    }
    return $image
}

proc sensor::bits {value width} {
    set out {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend out [expr {($value >> $bit) & 1 ? "one" : "zero"}]
    }
    return [join $out " "]
}

# Count nets with the top bit first, as the control's input vector takes
# them, or with bit 0 first (-ascending), as the core's pins are ordered.
proc sensor::count_nets {prefix {order ""}} {
    set out {}
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend out $prefix$bit
    }
    if {$order eq "-ascending"} {
        set out [lreverse $out]
    } elseif {$order ne ""} {
        error "sensor::count_nets: unknown order $order"
    }
    return [join $out " "]
}

# DECK
# Options:
#   -temp C            die temperature (default: the corner's)
#   -supply TEXT       the VDD source's value (default {vdd})
#   -starts LIST       start pulses as {rise_ns fall_ns ...}
#   -en_ns T           en rises (default 40)
#   -settled 0|1       1: the rail starts settled with the rings stopped
#   -stop_ns T         end of the run
#   -clock_ns T        clock period (default 40, the slowest clock)
#   -c2_q N            curvature word of the control
#   -save LIST         extra nodes to keep
#   -measure TEXT      .control lines run after the transient
#   -halt 0|1          1: end the transient when done first rises
proc sensor::deck {name args} {
    variable clock_ns
    variable settled_ready
    variable product_ready
    variable trim_offset
    variable trim_gain
    variable root

    set setting [setting]
    set options [dict merge [dict create -temp [dict get $setting temp] -supply "{vdd}" \
        -starts {} -en_ns 40 -settled 1 -stop_ns 3000 -clock_ns $clock_ns -c2_q 0 -save {} -measure "" -halt 0] $args]
    foreach key [dict keys $options] {
        if {$key ni {-temp -supply -starts -en_ns -settled -stop_ns -clock_ns -c2_q -save -measure -halt}} {
            error "sensor::deck: unknown option $key"
        }
    }
    dict with options {}
    set period ${-clock_ns}
    set starts ${-starts}
    if {[llength $starts] % 2} {
        error "sensor::deck: -starts takes pairs of rise and fall times"
    }

    set dir [dict get $setting dir]
    set ready [expr {${-settled} ? $settled_ready : $product_ready}]
    set image [control $dir $ready ${-c2_q}]
    set half [expr {$period / 2.0}]
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

    set start_pwl "0 0"
    foreach {rise fall} $starts {
        append start_pwl " ${rise}n 0 [expr {$rise + 0.2}]n {vdd} ${fall}n {vdd} [expr {$fall + 0.2}]n 0"
    }
    set preset_pwl [expr {${-settled} ? "0 {vdd} [expr {${-en_ns} + 2 * $period}]n {vdd} [expr {${-en_ns} + 2 * $period + 0.2}]n 0" : "0 0"}]

    set deck "$name, tsense_core with its control at [set -temp] C
.include [dict get $setting header]
.include [dict get $setting netlist]
.include $stdcells
.include $root/spice/ldo.spice
.include $root/spice/window.spice
.include $root/spice/counter.spice
.include $root/spice/wires.spice
.include $root/spice/tsense_core.spice

* SUPPLY, REFERENCE AND BIAS
* A source impedance on each, as on the die.
VSUP vdd_source 0 ${-supply}
RSUP vdd_source vdd_feed 1
LSUP vdd_feed vdd 1n
VREF vref_source 0 {vref}
RREF vref_source vref 2k
IBIAS 0 ibias_source {ibias}
RBIAS ibias_source 0 10meg
VIBIAS ibias_source ibias 0

* CORE
XCORE vdd 0 vref ibias ldo_en_core ring_en_core clr_core arm_core stop
+ [count_nets count -ascending] ovf tsense_core

* CONTROL INPUTS THROUGH KIT BUFFERS
* The user's drivers have a supply of their own, kept out of the macro's current.
VBENCH vdd_bench 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} ${half}n 0.2n 0.2n [expr {$half - 0.2}]n ${period}n)
VRST rst_source 0 pwl(0 0 20n 0 20.2n {vdd})
VEN en_source 0 pwl(0 0 ${-en_ns}n 0 [expr {${-en_ns} + 0.2}]n {vdd})
VSTART start_source 0 pwl($start_pwl)
XBCLK clk_pin clk_source vdd_bench 0 sg13g2_buf_1
XBRST rst_pin rst_source vdd_bench 0 sg13g2_buf_1
XBEN en_pin en_source vdd_bench 0 sg13g2_buf_1
XBSTART start_pin start_source vdd_bench 0 sg13g2_buf_1
AIN \[clk_pin rst_pin en_pin start_pin stop [count_nets count] ovf\]
+ \[clk rst_n en start stop_d [count_nets count_d] ovf_d\] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROL
AONE one pullup
AZERO zero pulldown
.model pullup d_pullup load=0
.model pulldown d_pulldown load=0
ACONTROL \[clk rst_n en start [bits $trim_offset 14] [bits $trim_gain 11]
+ stop_d [count_nets count_d] ovf_d\]
+ \[ready busy done error t8 t7 t6 t5 t4 t3 t2 t1 t0
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ldo_en ring_en clr arm\] control
.model control d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=50p

* CONTROL OUTPUTS TO THE CORE
* Until the control enables the rail, the preset holds the LDO on with the
* rings stopped, so a settled start needs no power-up.
AOUT \[ldo_en ring_en clr arm done\] \[ldo_en_a ring_en_a clr_a arm_a done_a\] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
VPRESET preset_source 0 pwl($preset_pwl)
XOLDO ldo_en_core ldo_en_a preset_source vdd 0 sg13g2_or2_1
XBRING ring_en_core ring_en_a vdd 0 sg13g2_buf_1
XBCLR clr_core clr_a vdd 0 sg13g2_buf_1
XBARM arm_core arm_a vdd 0 sg13g2_buf_1

.save v(xcore.vring) i(VSUP) i(VIBIAS) v(stop) v(clr_core) v(done_a) v(start_source) [join ${-save} " "]

.control
set num_threads=1
option temp=${-temp}
* The control's XSPICE devices make ngspice drop trtol to 1 for the whole
* circuit. xtrtol puts back the default of 7 that every block bench runs at.
set xtrtol=7
* reltol 1e-3 in place of the configuration's 1e-4 saves a third of the run;
* at tt and 25 C it moved the count by 2 of 545 and the window end by 0.4 ns.
option reltol=1e-3
[expr {${-halt} ? "stop when v(done_a) > 0.5" : "*"}]
* Keep the 50 ps step cap. With a 100 ps cap the count at tt and 25 C fell
* from 543 to 533, and with 200 ps the run stopped where the rings start.
tran 50p ${-stop_ns}n
${-measure}
.endc
.end
"
    set path [file join $dir $name.cir]
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
    return $path
}

# RUN
# One ngspice process, one thread, its output in a log beside the deck.
# Runs started together are niced, so that a lone long run (the sequence
# bench) keeps a whole core while the others share the rest.
proc sensor::start {deck {niceness 0}} {
    set dir [file dirname [file normalize $deck]]
    spiceinit $dir
    set log [file rootname $deck].log
    set script {cd "$1" && nice -n "$4" ngspice -b "$2" > "$3" 2>&1; echo "exit $?"}
    return [open |[list sh -c $script sh $dir [file normalize $deck] [file normalize $log] $niceness] r]
}

# The kit's compiled device models are loaded from .spiceinit in the run
# folder. Under signoff the folder may already have one, which is kept.
proc sensor::spiceinit {dir} {
    global env
    set path [file join $dir .spiceinit]
    if {[file exists $path]} {
        return
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set file [open $path w]
    puts $file "set num_threads=1\nset ng_nomodcheck"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $file "osdi [file join $osdi $model.osdi]"
    }
    close $file
}

# Waits for the process, then fails on any error that its log shows.
proc sensor::finish {channel deck} {
    set reply [read $channel]
    catch {close $channel}
    set log [file rootname $deck].log
    if {![file exists $log]} {
        error "sensor: ngspice left no log for $deck"
    }
    set file [open $log]
    set text [read $file]
    close $file

    # ngspice ends its progress lines with a carriage return, and the
    # control's report lines land right after one.
    set text [string map [list \r \n] $text]
    foreach pattern {{(?n)^\s*Error\b.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            error "sensor: ngspice failed on $deck: [string trim $line]"
        }
    }
    if {![regexp {exit (\d+)} $reply -> status]} {
        error "sensor: ngspice on $deck ended with no exit status"
    }
    if {$status != 0} {
        error "sensor: ngspice exited with status $status on $deck"
    }
    return $text
}

proc sensor::run {deck} {
    return [finish [start $deck] $deck]
}

# CONVERSIONS
# Each accepted start and each done line of the control's report, in order.
proc sensor::conversions {text} {
    set out {}
    set accept {}
    foreach line [split $text \n] {
        if {[regexp {^TSENSE accept t_ns=([-0-9.]+)\s*$} $line -> time]} {
            set accept $time
        } elseif {[regexp {^TSENSE done t_ns=([-0-9.]+) raw=(\d+) temp=(-?\d+)\s*$} $line -> time raw temp]} {
            if {$accept eq ""} {
                error "sensor: done at $time ns with no accepted start"
            }
            lappend out [dict create accept_ns $accept done_ns $time raw $raw temp $temp]
            set accept {}
        } elseif {[regexp {^TSENSE error t_ns=([-0-9.]+)} $line -> time]} {
            error "sensor: the control ended a conversion with error at $time ns"
        } elseif {[regexp {^TSENSE} $line] && ![regexp {^TSENSE ready t_ns=[-0-9.]+\s*$} $line]} {
            error "sensor: unreadable report line: $line"
        }
    }
    return $out
}

# Figures printed by the deck's own .control lines, as name = number
proc sensor::figure {text name} {
    if {![regexp "(?n)^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $text -> value]} {
        error "sensor: the run printed no $name"
    }
    return $value
}

# Runs {key deck ...} a few processes at a time and returns key -> log text.
proc sensor::run_all {jobs {parallel 6}} {
    set out [dict create]
    while {[llength $jobs]} {
        set batch [lrange $jobs 0 [expr {2 * $parallel - 1}]]
        set jobs [lrange $jobs [expr {2 * $parallel}] end]
        set channels {}
        foreach {key deck} $batch {
            lappend channels [start $deck 10]
        }
        foreach {key deck} $batch channel $channels {
            dict set out $key [finish $channel $deck]
        }
    }
    return $out
}

# The first count conversions of a run, or an error naming the run.
proc sensor::take {text count what} {
    set found [conversions $text]
    if {[llength $found] < $count} {
        error "$what: $count conversions wanted, [llength $found] done"
    }
    return [lrange $found 0 [expr {$count - 1}]]
}
