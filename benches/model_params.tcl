# Parameters of model/tsense_model.sv from runs of the rings and the LDO at one corner.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]

namespace eval model_params {
    variable temps {-20 25 60 100 125}
    variable names {m20 25 60 100 125}
    variable vref_step 0.005            ;# VREF moved either side, V
}

# RUNS
# The rings on the LDO at VREF and 5 mV either side, and the LDO's supply
# sensitivity with the rings' load, each a process of its own. Returns the
# channels for model_params::collect.
proc model_params::start {setting} {
    variable vref_step
    set runs {}
    foreach {name shift} [list low [expr {-$vref_step}] nominal 0 high $vref_step] {
        set folder [sensor::block_folder $setting model_rings_$name {ldo ring_wires} \
            [list ".param vref_run={vref+$shift}"]]
        lappend runs rings_$name $folder \
            [sensor::start $folder 0 [file join $sensor::root benches model_rings.cir]]
    }
    set folder [sensor::block_folder $setting model_supply {ldo}]
    lappend runs supply $folder [sensor::start $folder 0 [file join $sensor::root benches model_supply.cir]]
    return $runs
}

# Waits for the runs and returns the parameters as the model reads them.
proc model_params::collect {setting runs} {
    set logs [dict create]
    foreach {key folder channel} $runs {
        dict set logs $key [sensor::finish $channel $folder]
    }
    return [parameters $setting $logs]
}

# logs: rings_low, rings_nominal, rings_high and supply -> log text
proc model_params::parameters {setting logs} {
    variable temps
    variable names
    variable vref_step
    set lines [list "vref_v [dict get $setting vref]" "vdd_v [dict get $setting vdd]"]
    foreach temp $temps name $names point {0 1 2 3 4} {
        foreach run {low nominal high} {
            set text [dict get $logs rings_$run]
            set tw($run) [sensor::figure $text tw_ns_$name]
            set tc($run) [sensor::figure $text tc_ns_$name]
            set rail($run) [expr {[sensor::figure $text rail_mv_$name] / 1000.0}]
        }
        set duty [sensor::figure [dict get $logs rings_nominal] c_duty_$name]
        if {!($duty > 0.2 && $duty < 0.8)} {
            error "model_params: C's duty of $duty at $temp C is not that of a running ring"
        }
        set moved [expr {$rail(high) - $rail(low)}]
        if {$moved < $vref_step} {
            error "model_params: the rail moved [format %.2f [expr {$moved * 1000}]] mV at $temp C\
                for [expr {2000 * $vref_step}] mV of VREF"
        }
        set pattern "(?n)^supply at $temp C: .* line (\\S+) V/V, gain at 10 MHz (\\S+) V/V\\s*$"
        if {![regexp $pattern [dict get $logs supply] -> line ripple]
                || ![string is double -strict $line] || ![string is double -strict $ripple]} {
            error "model_params: the supply run printed no line and ripple figures at $temp C"
        }
        lappend lines \
            "temp_c $point $temp" \
            "tw_ns $point $tw(nominal)" \
            "tc_ns $point $tc(nominal)" \
            "c_duty $point [format %.5f $duty]" \
            "rail_v $point [format %.6f $rail(nominal)]" \
            "rail_gain $point [format %.5f [expr {$moved / (2 * $vref_step)}]]" \
            "tw_per_v $point [format %.5f [expr {log($tw(high) / $tw(low)) / $moved}]]" \
            "tc_per_v $point [format %.5f [expr {log($tc(high) / $tc(low)) / $moved}]]" \
            "line $point $line" \
            "ripple $point $ripple"
    }
    return $lines
}

proc model_params::write {setting lines path} {
    set file [open $path w]
    puts $file "# Parameters of model/tsense_model.sv at [dict get $setting corner], written by\
        benches/model_params.tcl from runs of the rings and the LDO. Do not edit."
    foreach line $lines {
        puts $file $line
    }
    close $file
}

# ALONE
# make model-params writes model/params/CORNER.txt for the logic bench and
# the trim procedure's test, with the corner headers of benches/sensor.tcl.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh benches/model_params.tcl CORNER ..."
        exit 2
    }
    foreach corner $argv {
        if {![dict exists $sensor::corners $corner]} {
            puts stderr "model_params: unknown corner \"$corner\", expected [join [dict keys $sensor::corners] {, }]"
            exit 2
        }
    }
    set started {}
    foreach corner $argv {
        set sensor::corner $corner
        set setting [sensor::setting]
        lappend started $setting [model_params::start $setting]
    }
    set collected {}
    foreach {setting runs} $started {
        lappend collected $setting [model_params::collect $setting $runs]
    }
    foreach {setting lines} $collected {
        set path [file join $sensor::root model params [dict get $setting corner].txt]
        model_params::write $setting $lines $path
        puts "wrote $path"
    }
}
