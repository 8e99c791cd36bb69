# The real-number model against the whole sensor at five temperatures, and the model's fine sweep after two-point trim.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here model_params.tcl]
source [file join $here measure.tcl]
source [file join $here .. trim trim.tcl]

namespace eval model {
    variable root $sensor::root
    variable sweep {-20 125}            ;# fine sweep, 1 C steps
    variable phases 100                 ;# drawn C phases a temperature of the sweep
    variable readings 4                 ;# conversions a trim reading
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# MODEL RUNS
# One Icarus run of benches/model_tb.sv a plan: lines of temperature, C
# phase and conversions. Returns {temperature expected raws temps phases}
# for each plan line, expected being the model's mean code there.
proc model::compile {dir} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model::compile: $tool is not on the path"
        }
    }
    set image [file join $dir model_tb.vvp]
    set sources [list [file join $root rtl tsense_ctrl.sv] [file join $root model tsense_model.sv] \
        [file join $root benches model_tb.sv]]
    foreach source $sources {
        if {![file isfile $source]} {
            error "model::compile: no source $source"
        }
    }
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
        error "model::compile: model_tb does not compile: $message"
    }
    return $image
}

# Runs the image on a plan in a folder of its own, with any further
# plusargs (trim words, the model's seed), and returns the plan's points.
proc model::run {image params folder plan args} {
    file mkdir $folder
    set plan_path [file join $folder run.plan]
    set file [open $plan_path w]
    puts -nonewline $file [join $plan \n]\n
    close $file

    set log [file join $folder run.log]
    if {[catch {exec vvp -n $image +model_params=$params +plan=$plan_path {*}$args > $log 2>@1}]} {
        error "the model run in $folder failed, see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    if {[catch {points $text $plan} points]} {
        error "the model run in $folder: $points, see $log"
    }
    return $points
}

# Trim words as the image's plusargs
proc model::word_arguments {words} {
    set out {}
    dict for {word value} $words {
        lappend out +trim_$word=$value
    }
    return $out
}

# The report of a model run against its plan
proc model::points {text plan} {
    if {![regexp -line {^conversions = (\d+)$} $text]} {
        error "the run stopped before its closing line"
    }
    set points {}
    set point {}
    foreach line [split $text \n] {
        if {[regexp {^point temp_c=(\S+) expected=(\S+)$} $line -> temp expected]} {
            if {[llength $point]} {
                lappend points $point
            }
            set point [list $temp $expected {} {} {}]
        } elseif {[regexp {^conversion temp_c=\S+ phase=([0-9.]+) raw=(\d+) temp=(-?\d+)$} $line -> phase raw temp]} {
            if {![llength $point]} {
                error "a conversion before the first point"
            }
            lset point 2 end+1 $raw
            lset point 3 end+1 $temp
            lset point 4 end+1 $phase
        } elseif {[regexp {^(point|conversion) } $line]} {
            error "unreadable line \"$line\""
        }
    }
    if {[llength $point]} {
        lappend points $point
    }
    if {[llength $points] != [llength $plan]} {
        error "[llength $points] points for [llength $plan] plan lines"
    }
    foreach point $points line $plan {
        if {[llength [lindex $point 2]] != [lindex $line 2]} {
            error "[llength [lindex $point 2]] conversions at [lindex $point 0] C, [lindex $line 2] planned"
        }
    }
    return $points
}

# FIGURES
# Largest difference of raw between the transistor and model runs, each
# given as temperature -> raw
proc model::agreement {transistors models} {
    if {[lsort [dict keys $transistors]] ne [lsort [dict keys $models]]} {
        error "model::agreement: the runs are at different temperatures"
    }
    set worst 0
    dict for {temp raw} $transistors {
        set worst [expr {max($worst, abs($raw - [dict get $models $temp]))}]
    }
    return $worst
}

# The sweep's worst error of temp against the die temperature, with where it
# falls, and the coarsest step of the mean code per C between adjacent
# points (Inf where the code does not rise)
proc model::sweep_figures {points} {
    if {[llength $points] < 2} {
        error "model::sweep_figures: fewer than two points"
    }
    set worst 0
    set worst_at [lindex $points 0 0]
    set coarsest 0.0
    set previous {}
    foreach point $points {
        lassign $point temp expected raws temps
        foreach reading $temps {
            set error [expr {abs($reading - $temp)}]
            if {$error > $worst} {
                set worst $error
                set worst_at $temp
            }
        }
        if {[llength $previous]} {
            lassign $previous previous_temp previous_expected
            set step [expr {$expected - $previous_expected}]
            if {$step <= 0} {
                set coarsest Inf
            } elseif {$coarsest != Inf} {
                set coarsest [expr {max($coarsest, ($temp - $previous_temp) / $step)}]
            }
        }
        set previous $point
    }
    return [list $worst $worst_at $coarsest]
}

proc model::main {} {
    variable readings
    variable phases
    variable sweep

    # WHOLE SENSOR AND BLOCK RUNS
    # The rings and the LDO for the parameters run beside the conversions.
    if {[catch {
        set setting [sensor::setting]
        set dir [dict get $setting dir]
        set block_runs [model_params::start $setting]
        set jobs {}
        foreach temp $model_params::temps {
            lappend jobs $temp [sensor::prepare model_[string map {- m} $temp] -temp $temp \
                -conversions 1 -stop_ns [expr {$sensor::settled_ready_ns + 3000}]]
        }
        set logs [sensor::run_all $jobs]
        set params [file join $dir model_params.txt]
        model_params::write $setting [model_params::collect $setting $block_runs] $params

        set transistors [dict create]
        set phases_read [dict create]
        set halves [dict create]
        set rails [dict create]
        foreach temp $model_params::temps {
            set text [dict get $logs $temp]
            dict set transistors $temp [dict get [lindex [sensor::take $text 1 "model at $temp C"] 0] raw]
            dict set phases_read $temp [sensor::figure $text open_phase]
            dict set halves $temp [sensor::figure $text window_halves]
            dict set rails $temp [sensor::figure $text rail_window_mv]
        }
    } message]} {
        fail $message
    }
    puts "model_params: $params"

    # AGREEMENT
    # Each model conversion starts from the C phase of the transistor run at
    # the same temperature.
    if {[catch {compile $dir} image]} {
        fail $image
    }
    set plan {}
    dict for {temp phase} $phases_read {
        if {!($phase > 0 && $phase <= 2)} {
            fail "the run at $temp C read C's phase at the opening as $phase, outside 0 to 2"
        }
        lappend plan [list $temp [format %.6f [expr {min($phase, 1.999999)}]] 1]
    }
    set models [dict create]
    if {[catch {run $image $params [file join $dir model_agreement] $plan} points]} {
        fail $points
    }
    foreach point $points line $plan {
        lassign $line temp phase
        lassign $point - expected raws
        dict set models $temp [lindex $raws 0]
        puts "model at $temp C: raw [dict get $transistors $temp] on transistors, [lindex $raws 0] on the model;\
            C half periods in the window [format %.3f [dict get $halves $temp]] and [format %.3f $expected];\
            C phase at the opening $phase; rail in the window [format %.2f [dict get $rails $temp]] mV"
    }
    puts "error_lsb = [agreement $transistors $models]"

    # FINE SWEEP
    # Two-point trim from four conversions at 25 and 100 C, then every 1 C
    # step with drawn phases, each temp from the product's control with
    # those words.
    if {[catch {run $image $params [file join $dir model_trim] \
            [list [list 25 -1 $readings] [list 100 -1 $readings]]} trim]} {
        fail $trim
    }
    set r1 [measure::mean [lindex $trim 0 2]]
    set r2 [measure::mean [lindex $trim 1 2]]
    puts "trim readings: r1 = $r1, r2 = $r2"
    if {[catch {tsense::trim2 $r1 $r2} words]} {
        puts "model: two-point trim on the model failed, so no error after trim: $words"
        set words {}
    } else {
        puts "trim words: offset [dict get $words offset], gain [dict get $words gain],\
            curve [dict get $words curve]"
    }

    lassign $sweep low high
    set plan {}
    for {set temp $low} {$temp <= $high} {incr temp} {
        lappend plan [list $temp -1 $phases]
    }
    if {[catch {sweep_figures [run $image $params [file join $dir model_sweep] $plan \
            {*}[word_arguments $words]]} figures]} {
        fail $figures
    }
    lassign $figures worst worst_at coarsest
    if {[llength $words]} {
        puts "trim2_error_c = $worst"
        puts "worst error after trim: $worst C at $worst_at C, $phases phases a temperature"
    }
    if {$coarsest == Inf} {
        puts "model: the mean code does not rise at every 1 C step, so no resolution is printed"
    } else {
        puts "resolution_max_c = [format %.4f $coarsest]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main
}
