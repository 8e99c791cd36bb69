# Whole-sensor runs of benches/tsense.cir, one sensor per ngspice process and one folder a run.

namespace eval sensor {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches tsense.cir]

    # Bench values the specification leaves to the user of the macro
    variable clock_ns 40.0          ;# 25 MHz, the slowest clock allowed
    variable settled_ready_ns 640   ;# en to ready for a settled start, unless -settle_ns
    variable product_ready 200
    variable step_ps 50             ;# step cap, from the integration record
    variable made {}                ;# images and view netlists of this bench

    # Corners for runs outside signoff: .lib sections, vdd, temperature
    variable corner tt
    variable corners {
        tt        {{mos_tt mos_tt res_typ cap_typ hbt_typ dio_tt} 1.2 25}
        slow_cold {{mos_ss mos_ss res_wcs cap_wcs hbt_wcs dio_ss} 1.14 -20}
        fast_hot  {{mos_ff mos_ff res_bcs cap_bcs hbt_bcs dio_ff} 1.26 125}
    }

    # Lines of an ngspice log that void a run
    variable failures {
        {(?n)^\s*Error\y.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*simulation\(s\) aborted.*$}
    }
}

source [file join $sensor::root benches views.tcl]
source [file join $sensor::root trim trim.tcl]

# The drawn rings as extracted (make extracted), the other leaves as drawn
# in xschem
proc sensor::cell_path {cell} {
    variable root
    if {$cell in {ring_ref ring_sense}} {
        return [file join $root build extracted $cell.spice]
    }
    return [file join $root build netlist $cell.spice]
}

# SETTING
# Under signoff the header and netlist come from the run. Alone (make convert,
# make cost) the corner's header is written here from the kit, as signoff
# writes it.
proc sensor::setting {} {
    variable root
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_CORNER} {
            if {![info exists env($name)]} {
                error "sensor: $name is not set, so this is not a signoff run"
            }
        }
        foreach name {SIGNOFF_VDD SIGNOFF_VREF} {
            if {![info exists env($name)]} {
                error "sensor: $name is not set by this signoff run"
            }
        }
        return [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
            dir $env(SIGNOFF_DIR) temp $env(SIGNOFF_TEMP) corner $env(SIGNOFF_CORNER) \
            vdd $env(SIGNOFF_VDD) vref $env(SIGNOFF_VREF)]
    }

    variable corner
    variable corners
    if {![dict exists $corners $corner]} {
        error "sensor: unknown corner \"$corner\", expected [join [dict keys $corners] {, }]"
    }
    lassign [dict get $corners $corner] sections vdd temp
    set dir [file join $root build convert $corner]
    file mkdir $dir
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set vref 0.89
    set text ""
    foreach part {MOSlv MOShv RES CAP HBT DIO} section $sections {
        append text ".lib $models/corner$part.lib $section\n"
    }
    append text ".option seed=1 method=gear reltol=1e-4\n.temp $temp\n.param vdd=$vdd\n.param vref=$vref\n.param ibias=2e-06\n"
    set header [file join $dir header.spice]
    write_changed $header $text

    set text ""
    foreach cell {ring_ref ring_sense lvl_shift tff ota5t ldo_pass} {
        set path [sensor::cell_path $cell]
        if {![file exists $path]} {
            error "sensor: $path is missing; run make netlists extracted"
        }
        set part [open $path]
        append text [read $part] \n
        close $part
    }
    set netlist [file join $dir cells.spice]
    write_changed $netlist $text
    return [dict create header $header netlist $netlist dir $dir temp $temp corner $corner \
        vdd $vdd vref $vref]
}

# A file that runs already started may be reading is left alone when its
# text is the same.
proc sensor::write_changed {path text} {
    if {[file exists $path]} {
        set file [open $path]
        set old [read $file]
        close $file
        if {$old eq $text} {
            return
        }
    }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# CONTROL IMAGE
# The product control inside the bench wrapper that reports conversions,
# compiled once a bench folder for each ready count.
proc sensor::control {dir ready} {
    variable root
    variable made
    set image [file join $dir control_$ready.vvp]
    if {$image in $made} {
        return $image
    }
    set command [list iverilog -g2012 -o $image -Ptsense_monitor.READY_CYCLES=$ready \
        [file join $root rtl tsense_ctrl.sv] [file join $root benches tsense_monitor.sv]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "sensor: the control does not compile: $message"
    }
    lappend made $image
    return $image
}

# BLOCK RUN FOLDER
# For a deck of the rings or the LDO alone: run.spice holds the corner's
# header, the cells, the kit's standard cells for the enable buffers, the
# given levels of spice/ and any further lines.
proc sensor::block_folder {setting name levels {lines {}}} {
    variable root
    global env
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $stdcells]} {
        error "sensor: the kit's standard cells are missing: $stdcells"
    }
    set folder [file join [dict get $setting dir] $name]
    file mkdir $folder
    set file [open [file join $folder run.spice] w]
    puts $file "* $name: [dict get $setting corner], written by benches/sensor.tcl"
    puts $file ".include [dict get $setting header]"
    puts $file ".include [dict get $setting netlist]"
    puts $file ".include $stdcells"
    foreach level $levels {
        puts $file ".include [file join $root spice $level.spice]"
    }
    foreach line $lines {
        puts $file $line
    }
    close $file
    spiceinit $folder
    return $folder
}

# Cell netlist of a view, written once a bench folder
proc sensor::cells {setting view} {
    variable made
    set path [file join [dict get $setting dir] cells_$view.spice]
    if {$path ni $made} {
        views::netlist [dict get $setting netlist] $path $view
        lappend made $path
    }
    return $path
}

# Levels above the cells. In the logic view the counter's output drivers take
# their logic view too.
proc sensor::levels {setting view} {
    variable root
    variable made
    set out {}
    foreach level {ldo window counter wires tsense_core} {
        set path [file join $root spice $level.spice]
        if {$level eq "counter" && $view eq "logic"} {
            set path [file join [dict get $setting dir] counter_logic.spice]
            if {$path ni $made} {
                views::netlist [file join $root spice counter.spice] $path logic counter_out
                lappend made $path
            }
        }
        lappend out $path
    }
    return $out
}

# RUN FOLDER
# Writes NAME/run.spice beside the bench's other runs and returns the folder.
# Options:
#   -temp C            die temperature (default: the corner's)
#   -supply V          VDD (default the corner's {vdd})
#   -ripple V          amplitude of a 10 MHz sine on VDD
#   -ripple_phase DEG  its phase at time zero
#   -start_at T        first rise of start, ns
#   -start_width T     start held high, ns (default: to the end, back to back)
#   -start_period T    start repeats, ns
#   -conversions N     the run stops at the N-th done
#   -en_ns T           en rises (default 40)
#   -settled 0|1       1: the rail starts settled with the rings stopped
#   -settle_ns T       with a settled start, en to ready (default 640)
#   -stop_ns T         longest run
#   -clock_ns T        clock period (default 40, the slowest clock)
#   -view NAME         logic (tff in its logic view) or transistor
#   -preload auto|UA   with a settled start, the bench load on the rail until
#                      en: auto measures it by benches/rail_load.cir before
#                      the run (sensor::preload), a number sets it in uA
#   -plusargs LIST     further +name=value arguments to the control's image
#   -trim WORDS        the control's trim pins, {gain offset curve} (default:
#                      the nominal words of trim/nominal.tcl)
proc sensor::prepare {name args} {
    variable clock_ns
    variable settled_ready_ns
    variable product_ready
    variable step_ps

    set setting [setting]
    set defaults [dict create -temp [dict get $setting temp] -supply "" -ripple 0 -ripple_phase 0 \
        -start_at 300 -start_width "" -start_period "" -conversions 1 -en_ns 40 -settled 1 \
        -stop_ns 3000 -clock_ns $clock_ns -view logic -settle_ns $settled_ready_ns -preload auto -plusargs {} -trim {}]
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "sensor::prepare: unknown option $key"
        }
    }
    set options [dict merge $defaults $args]
    dict with options {}
    foreach key {-temp -ripple -ripple_phase -start_at -en_ns -stop_ns -clock_ns -settle_ns} {
        if {![string is double -strict [dict get $options $key]]} {
            error "sensor::prepare: $key takes a number, got \"[dict get $options $key]\""
        }
    }
    if {![string is integer -strict ${-conversions}] || ${-conversions} < 1} {
        error "sensor::prepare: -conversions takes a count of at least 1, got \"${-conversions}\""
    }
    if {${-settled} ni {0 1}} {
        error "sensor::prepare: -settled takes 0 or 1, got \"${-settled}\""
    }
    if {${-preload} ne "auto" && ![string is double -strict ${-preload}]} {
        error "sensor::prepare: -preload takes auto or uA, got \"${-preload}\""
    }
    if {!${-settled} && ${-preload} ne "auto"} {
        error "sensor::prepare: -preload applies only to a settled start"
    }
    foreach plusarg ${-plusargs} {
        if {![regexp {^\+\w+(=[^\s"\[\]]*)?$} $plusarg]} {
            error "sensor::prepare: -plusargs takes +name or +name=value words, got \"$plusarg\""
        }
    }
    set words [trim_words ${-trim}]
    set supply [expr {${-supply} eq "" ? "{vdd}" : ${-supply}}]
    if {$supply ne "{vdd}" && ![string is double -strict $supply]} {
        error "sensor::prepare: -supply takes volts, got \"$supply\""
    }
    set width [expr {${-start_width} eq "" ? ${-stop_ns} : ${-start_width}}]
    set period [expr {${-start_period} eq "" ? 2 * ${-stop_ns} : ${-start_period}}]

    set folder [file join [dict get $setting dir] $name]
    file mkdir $folder
    # With a settled start the rings still start at en, where the dummy load
    # hands the rail over to them. With the preload the rail is within 2 mV
    # of its running value 200 ns after en and within 0.5 mV after 640 ns,
    # at both outer corners.
    set ready [expr {${-settled} ? int(ceil(${-settle_ns} / ${-clock_ns})) : $product_ready}]
    set image [control [dict get $setting dir] $ready]
    set cells [cells $setting ${-view}]
    set levels [levels $setting ${-view}]

    set file [open [file join $folder run.spice] w]
    puts $file "* $name: [dict get $setting corner], ${-view} view, written by benches/sensor.tcl"
    puts $file ".include [dict get $setting header]"
    puts $file ".include $cells"
    puts $file [views::delay_params [dict get $setting corner]]
    foreach level $levels {
        puts $file ".include $level"
    }
    set arguments [list "\"$image\"" "\"+conversions=${-conversions}\""]
    foreach plusarg ${-plusargs} {
        lappend arguments "\"$plusarg\""
    }
    puts $file ".model control d_cosim simulation=\"ivlng\" sim_args=\[[join $arguments { }]\] delay=50p"
    puts -nonewline $file [trim_pins $words]
    puts $file ".param vsup=$supply ripple=${-ripple} ripple_phase=${-ripple_phase}"
    puts $file ".param tclk=${-clock_ns}n en_at=${-en_ns}n settled=${-settled}"
    puts $file ".param start_at=${-start_at}n start_width=${width}n start_period=${period}n"
    puts $file ".param run_temp=${-temp} run_stop=${-stop_ns}n run_step=${step_ps}p"
    if {!${-settled}} {
        puts $file ".param preload=0"
    } elseif {${-preload} ne "auto"} {
        puts $file ".param preload=${-preload}u"
    }
    close $file
    spiceinit $folder
    return $folder
}

# TRIM PINS
# Words as {gain offset curve}, the order in which the trim procedures give
# them. An empty list gives the nominal words.

proc sensor::nominal_words {} {
    return [list $tsense::nominal_gain_word $tsense::nominal_offset_word $tsense::nominal_curve_word]
}

proc sensor::trim_words {words} {
    if {[llength $words] == 0} {
        return [nominal_words]
    }
    if {[catch {llength $words} count] || $count != 3} {
        error "sensor: the trim words are three integers, gain offset curve, got \"$words\""
    }
    set out {}
    foreach name {gain offset curve} value $words {
        lassign [dict get $tsense::word_range $name] low high
        if {![string is entier -strict $value] || $value < $low || $value > $high} {
            error "sensor: the $name word must be an integer from $low to $high, got \"$value\""
        }
        lappend out [expr {$value}]
    }
    return $out
}

# One digital source a pin, most significant bit first; the curve word is
# two's complement. The sources' models sit here too, because
# benches/rail_load.cir reads the same run.spice without the deck.
proc sensor::trim_pins {words} {
    lassign $words gain offset curve
    set text "* trim words: gain $gain, offset $offset, curve $curve\n"
    append text ".model pullup d_pullup load=0\n.model pulldown d_pulldown load=0\n"
    foreach {pin width value} [list trim_offset 14 $offset trim_gain 11 $gain trim_curve 10 $curve] {
        set code [expr {$value & ((1 << $width) - 1)}]
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            set level [expr {(($code >> $bit) & 1) ? "pullup" : "pulldown"}]
            append text "A_$pin$bit $pin$bit $level\n"
        }
    }
    return $text
}

# RUN
# One ngspice process, one thread, its output in run.log of the run folder.
# Runs started together are niced, so that a lone long run keeps a whole core
# while the others share the rest. Each process waits for one of the
# machine's slots (benches/slot.sh), which all benches share.
proc sensor::start {folder {niceness 0} {deck ""} {log run.log}} {
    variable root
    if {$deck eq ""} {
        set deck $sensor::deck
    }
    set slot [file join $root benches slot.sh]
    set slots [file join $root build slots]
    # stdout is line buffered, so that echo lines and ngspice's own notes on
    # stderr land in the log in the order they were written.
    set script {cd "$1" && nice -n "$3" "$5" "$6" stdbuf -oL ngspice -b "$2" > "$4" 2>&1; echo "exit $?"}
    return [open |[list sh -c $script sh [file normalize $folder] $deck $niceness $log $slot $slots] r]
}

# PRELOAD
# The rail's load until en of a settled start (benches/rail_load.cir says
# why), measured in each run folder whose run.spice has none yet, all of them
# side by side, and appended to run.spice.
proc sensor::preload {folders} {
    variable root
    set deck [file join $root benches rail_load.cir]
    set channels {}
    set pending {}
    foreach folder $folders {
        set file [open [file join $folder run.spice]]
        set text [read $file]
        close $file
        if {[regexp {(?n)^\.param preload=} $text]} {
            continue
        }
        lappend pending $folder
        lappend channels [start $folder 0 $deck rail_load.log]
    }
    foreach folder $pending channel $channels {
        set load [figure [finish $channel $folder "" rail_load.log] preload_ua]
        set file [open [file join $folder run.spice] a]
        puts $file "* rings' mean current less the dummy's, from rail_load.log"
        puts $file ".param preload=[format %.4f $load]u"
        close $file
    }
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
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $file "osdi [file join $osdi $model.osdi]"
    }
    close $file
}

# Waits for the process, then fails on any error that its log shows, unless
# the caller judges the log itself (-own).
proc sensor::finish {channel folder {judge ""} {name run.log}} {
    set reply [read $channel]
    catch {close $channel}
    set log [file join $folder $name]
    if {![file exists $log]} {
        error "sensor: ngspice left no $name in $folder"
    }
    set file [open $log]
    set text [read $file]
    close $file

    # ngspice ends its progress lines with a carriage return, and the
    # control's report lines land right after one.
    set text [string map [list \r \n] $text]
    foreach pattern [expr {$judge eq "-own" ? {} : $sensor::failures}] {
        if {[regexp $pattern $text line]} {
            error "sensor: ngspice failed on $log: [string trim $line]"
        }
    }
    if {![regexp {exit (\d+)} $reply -> status]} {
        error "sensor: ngspice ended with no exit status ($log)"
    }
    if {$status != 0} {
        error "sensor: ngspice exited with status $status ($log)"
    }
    return $text
}

proc sensor::run {folder {deck ""} {judge ""}} {
    preload [list $folder]
    return [finish [start $folder 0 $deck] $folder $judge]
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

# Runs {key folder ...} a few processes at a time and returns key -> log text.
proc sensor::run_all {jobs {parallel 6}} {
    set out [dict create]
    while {[llength $jobs]} {
        set batch [lrange $jobs 0 [expr {2 * $parallel - 1}]]
        set jobs [lrange $jobs [expr {2 * $parallel}] end]
        set channels {}
        preload [dict values $batch]
        foreach {key folder} $batch {
            lappend channels [start $folder 10]
        }
        foreach {key folder} $batch channel $channels {
            dict set out $key [finish $channel $folder]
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
