package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim trim.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

namespace eval trim_procedure {
    variable root $::root
    variable work [file join $root build tests trim_procedure]
    variable corners {tt slow_cold fast_hot}
    variable instances_file [file join $root tests cases trim_instances.txt]
    variable misses_file [file join $root tests cases trim_procedure_misses.txt]
    variable checks {words codes correction offset gain error}
    variable error_limit 2.5                   ; # C, the specification's two-point trim limit
    variable sweep_low -20
    variable sweep_high 125
    variable testbench ""
    variable instances {}
    variable misses {}
    variable evaluated {}
}
file delete -force $trim_procedure::work
file mkdir $trim_procedure::work

# FILES

proc trim_procedure::read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return [split [string map [list \r ""] $text] \n]
}

proc trim_procedure::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} good] && $good}
}

# The supplies and the points of temp_c, tw_ns, tc_ns and c_duty of a model
# parameter file. The other parameters act only off the nominal supplies.
proc trim_procedure::parameters {path} {
    set result [dict create]
    set points [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set name [lindex $fields 0]
        if {$name in {vdd_v vref_v}} {
            if {[llength $fields] != 2 || ![finite [lindex $fields 1]]} {
                error "$path:$number: expected \"$name VALUE\", got \"$line\""
            }
            dict set result $name [lindex $fields 1]
            continue
        }
        lassign $fields name point value
        if {[llength $fields] != 3 || ![string is digit -strict $point] || ![finite $value]} {
            error "$path:$number: expected \"NAME POINT VALUE\", got \"$line\""
        }
        if {$name in {temp_c tw_ns tc_ns c_duty}} {
            dict set points $name [scan $point %d] $value
        }
    }
    foreach name {vdd_v vref_v} {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    foreach name {temp_c tw_ns tc_ns c_duty} {
        if {![dict exists $points $name]} {
            error "$path has no $name"
        }
        set values {}
        for {set point 0} {$point < [dict size [dict get $points temp_c]]} {incr point} {
            if {![dict exists $points $name $point]} {
                error "$path has no $name for point $point"
            }
            lappend values [dict get $points $name $point]
        }
        if {[dict size [dict get $points $name]] != [llength $values]} {
            error "$path has points of $name beyond those of temp_c"
        }
        dict set result $name $values
    }
    foreach low [lrange [dict get $result temp_c] 0 end-1] high [lrange [dict get $result temp_c] 1 end] {
        if {$high <= $low} {
            error "$path: the temperatures of temp_c must rise"
        }
    }
    foreach value [concat [dict get $result tw_ns] [dict get $result tc_ns]] {
        if {$value <= 0} {
            error "$path: a period is not positive"
        }
    }
    foreach value [dict get $result c_duty] {
        if {$value <= 0 || $value >= 1} {
            error "$path: a duty of C is not between 0 and 1"
        }
    }
    return $result
}

# The tt file with the points of temp_c, tw_ns and tc_ns taken from a
# mismatch sample. The sample brings its own temperatures, so the rail,
# sensitivity and duty parameters stay at tt's points whatever those are.
proc trim_procedure::sample_parameters {tt_path sample path} {
    set text "# $tt_path with the periods of trim_cover sample [dict get $sample number]\n"
    foreach line [read_lines $tt_path] {
        if {![regexp {^\s*(temp_c|tw_ns|tc_ns)\s} $line]} {
            append text $line\n
        }
    }
    set point 0
    foreach temp [dict get $sample temp_c] tw [dict get $sample tw_ns] tc [dict get $sample tc_ns] {
        append text "temp_c $point $temp\ntw_ns $point $tw\ntc_ns $point $tc\n"
        incr point
    }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# MISMATCH SAMPLES

proc trim_procedure::samples {path} {
    set temperatures {}
    set samples {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[lindex $fields 0] eq "temp_c"} {
            set temperatures [lrange $fields 1 end]
            foreach temp $temperatures {
                if {![finite $temp]} {
                    error "$path:$number: a garbled temperature in \"$line\""
                }
            }
            continue
        }
        set count [llength $temperatures]
        if {$count == 0} {
            error "$path:$number: a sample before the temp_c line"
        }
        if {[llength $fields] != 2 * $count + 4 || [lindex $fields 0] ne "sample"
                || ![string is digit -strict [lindex $fields 1]] || [lindex $fields 2] ne "tw_ns"
                || [lindex $fields $count+3] ne "tc_ns"} {
            error "$path:$number: expected \"sample N tw_ns $count values tc_ns $count values\", got \"$line\""
        }
        set tw [lrange $fields 3 $count+2]
        set tc [lrange $fields $count+4 end]
        foreach value [concat $tw $tc] {
            if {![finite $value] || $value <= 0} {
                error "$path:$number: a garbled period in \"$line\""
            }
        }
        set sample [scan [lindex $fields 1] %d]
        if {[dict exists $samples $sample]} {
            error "$path:$number: sample $sample twice"
        }
        dict set samples $sample [dict create number $sample temp_c $temperatures tw_ns $tw tc_ns $tc]
    }
    if {[dict size $samples] == 0} {
        error "$path holds no sample"
    }
    return $samples
}

# KNOWN MISSES
# One line a miss: instance, check and the reason in words.

proc trim_procedure::misses {path instances} {
    variable checks
    set misses [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> instance check reason]
                || [llength [regexp -all -inline {\S+} $reason]] < 3} {
            error "$path:$number: expected \"INSTANCE CHECK REASON\" with a reason of three words or more, got \"$line\""
        }
        if {$instance ni $instances} {
            error "$path:$number: no instance $instance"
        }
        if {$check ni $checks} {
            error "$path:$number: no check $check (one of [join $checks {, }])"
        }
        if {[dict exists $misses $instance $check]} {
            error "$path:$number: $instance $check is listed twice"
        }
        dict set misses $instance $check $reason
    }
    return $misses
}

# Judges one instance's checks (check -> {passed figure}) against the known
# misses, prints every miss and every listed miss that now passes, and
# returns the misses that are not listed.
proc trim_procedure::judge {instance results misses} {
    set unlisted {}
    dict for {check result} $results {
        lassign $result passed figure
        set listed [dict exists $misses $instance $check]
        if {!$passed && $listed} {
            puts "MISS $instance $check: $figure (listed: [dict get $misses $instance $check])"
        } elseif {!$passed} {
            puts "MISS $instance $check: $figure (not on the list of known misses)"
            lappend unlisted "$instance $check: $figure"
        } elseif {$listed} {
            puts "LISTED MISS NOW PASSES $instance $check: $figure"
        }
    }
    return $unlisted
}

# EXACT TRANSFER
# Each point parameter is the polynomial through its points, as in the
# model, and the periods are interpolated as logarithms. At the nominal
# supplies the rail sits at its point value, so the mean code over a uniform
# phase of C is N = 2 x 128 x T_W / T_C.

proc trim_procedure::polynomial {temps values t} {
    set sum 0.0
    foreach temp_k $temps value $values {
        set term $value
        foreach temp_j $temps {
            if {$temp_j != $temp_k} {
                set term [expr {$term * ($t - $temp_j) / ($temp_k - $temp_j)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

proc trim_procedure::mean_code {parameters t} {
    set temps [dict get $parameters temp_c]
    set log_tw [polynomial $temps [lmap value [dict get $parameters tw_ns] {expr {log($value)}}] $t]
    set log_tc [polynomial $temps [lmap value [dict get $parameters tc_ns] {expr {log($value)}}] $t]
    return [expr {256.0 * exp($log_tw) / exp($log_tc)}]
}

# C's duty: it rises at even phases (half periods) and falls 2 c_duty later.
proc trim_procedure::duty {parameters t} {
    polynomial [dict get $parameters temp_c] [dict get $parameters c_duty] $t
}

# COUNTS
# benches/measure.tcl counts C's edges in a window from its opening phase.
# Within 1e-8 of an edge, where the printed phase cannot decide, either
# neighbouring count is taken.
proc trim_procedure::code_expected {code phase mean duty} {
    expr {$code == [measure::count [expr {$phase - 1e-8}] $mean $duty]
        || $code == [measure::count [expr {$phase + 1e-8}] $mean $duty]}
}

# TESTBENCH

proc trim_procedure::build {} {
    variable work
    variable testbench
    set testbench [model::compile $work]
}

# Runs the testbench on a plan (lines of temperature, C phase and
# conversions, benches/model_tb.sv) by model::run, which refuses a report
# that does not follow the plan, and returns each conversion as
# {temperature phase raw temp}.
proc trim_procedure::simulate {folder parameters_path plan args} {
    variable testbench
    if {$testbench eq ""} {
        error "the testbench was not built"
    }
    set records {}
    foreach point [model::run $testbench $parameters_path $folder $plan {*}$args] {
        lassign $point temp - raws temps phases
        foreach raw $raws reading $temps phase $phases {
            lappend records [list [expr {round($temp)}] $phase $raw $reading]
        }
    }
    return $records
}

# ONE INSTANCE

proc trim_procedure::evaluate {name parameters_path seed} {
    variable work
    variable error_limit
    variable sweep_low
    variable sweep_high
    set folder [file join $work $name]
    set parameters [parameters $parameters_path]

    # Exact words, from the linear fit of the transfer through 25 and 100 C
    set mean_25 [mean_code $parameters 25]
    set mean_100 [mean_code $parameters 100]
    set span [expr {$mean_100 - $mean_25}]
    set gain_exact [expr {1024.0 * 75 / $span}]
    set offset_exact [expr {4 * $mean_25 - 25 * 4096 / $gain_exact}]

    # Curvature of the transfer itself, as the c2 that maps its exact
    # linear reading to temperature best over the sweep (least squares)
    set moment 0.0
    set norm 0.0
    for {set t $sweep_low} {$t <= $sweep_high} {incr t} {
        set linear [expr {(4 * [mean_code $parameters $t] - $offset_exact) * $gain_exact / 4096}]
        set shape [expr {($linear - 25) * ($linear - 100)}]
        set moment [expr {$moment + ($t - $linear) * $shape}]
        set norm [expr {$norm + $shape * $shape}]
    }
    set curve_own [expr {$moment / $norm * 262144}]

    # BOUNDS
    # C's edges lie alternately 2d and 2 (1 - d) half periods apart, so the
    # edges in (p, p + N] number N + D with |D| < a = 2 max(d, 1 - d). At
    # d = 0.5 that is floor(N) or floor(N) + 1, and at the model's duty of
    # about 0.6 a third code appears. A reading is the mean of four codes, so
    # it lies within a of N, and the span S = N(100) - N(25) is read
    # within a_s = a(25) + a(100). The gain word rounds 76800 / S', which lies
    # within 76800 a_s / (S (S - a_s)) of G = 76800 / S, so the word lies
    # within b_gain = 0.5 + 76800 a_s / (S (S - a_s)) steps of G. The offset
    # word rounds 4 r1 - 102400 / g. Its first term is within 4 a(25) steps of
    # 4 N(25), and its second within 102400 b_gain / (G (G - b_gain)) of
    # 102400 / G, so the word lies within
    # b_offset = 0.5 + 4 a(25) + 102400 b_gain / (G (G - b_gain)) steps of the
    # exact offset.
    set duty_25 [duty $parameters 25]
    set duty_100 [duty $parameters 100]
    set reach_25 [expr {2 * max($duty_25, 1 - $duty_25)}]
    set reach_span [expr {$reach_25 + 2 * max($duty_100, 1 - $duty_100)}]
    set gain_bound [expr {0.5 + 76800 * $reach_span / ($span * ($span - $reach_span))}]
    set offset_bound [expr {0.5 + 4 * $reach_25
        + 102400 * $gain_bound / ($gain_exact * ($gain_exact - $gain_bound))}]

    set figures [dict create name $name r1 - r2 - gain - gain_exact $gain_exact gain_steps - \
        gain_bound $gain_bound offset - offset_exact $offset_exact offset_steps - offset_bound $offset_bound \
        curve - curve_own $curve_own error - error_at -]
    set results [dict create]

    # Trim readings
    set records [simulate [file join $folder trim] $parameters_path {{25 -1 4} {100 -1 4}} +model_seed=$seed]
    set sums {25 0 100 0}
    set wrong_codes {}
    foreach record $records index {0 1 2 3 4 5 6 7} {
        lassign $record temp phase raw
        set wanted [expr {$index < 4 ? 25 : 100}]
        if {$temp != $wanted} {
            error "reading [expr {$index + 1}] is at $temp C, $wanted C expected"
        }
        dict incr sums $temp $raw
        if {![code_expected $raw $phase [mean_code $parameters $temp] [duty $parameters $temp]]} {
            lappend wrong_codes "$raw at $temp C, phase $phase"
        }
    }
    set r1 [expr {[dict get $sums 25] / 4.0}]
    set r2 [expr {[dict get $sums 100] / 4.0}]
    dict set figures r1 $r1
    dict set figures r2 $r2

    if {[catch {tsense::trim2 $r1 $r2} words]} {
        dict set results words [list 0 "trim2 refused r1 = $r1, r2 = $r2: $words"]
        dict set results codes [list [expr {[llength $wrong_codes] == 0}] \
            "codes other than the count of C's edges: [join $wrong_codes {; }]"]
        return [list $figures $results]
    }
    dict set results words [list 1 "gain [dict get $words gain], offset [dict get $words offset],\
        curve [dict get $words curve]"]
    dict for {word value} $words {
        dict set figures $word $value
    }
    set gain_steps [expr {[dict get $words gain] - $gain_exact}]
    set offset_steps [expr {[dict get $words offset] - $offset_exact}]
    dict set figures gain_steps $gain_steps
    dict set figures offset_steps $offset_steps
    dict set results gain [list [expr {abs($gain_steps) <= $gain_bound}] \
        [format "gain word %d, exact %.3f, %+.3f steps against a bound of %.3f" \
            [dict get $words gain] $gain_exact $gain_steps $gain_bound]]
    dict set results offset [list [expr {abs($offset_steps) <= $offset_bound}] \
        [format "offset word %d, exact %.3f, %+.3f steps against a bound of %.3f" \
            [dict get $words offset] $offset_exact $offset_steps $offset_bound]]

    # Trimmed sweep through the control, at each temperature once for each
    # code that a conversion can give
    set sweep [list]
    set plan [list]
    for {set t $sweep_low} {$t <= $sweep_high} {incr t} {
        foreach phase [dict values [measure::code_phases [mean_code $parameters $t] [duty $parameters $t]]] {
            lappend sweep $t $phase
            lappend plan [list $t [format %.9f $phase] 1]
        }
    }
    set records [simulate [file join $folder sweep] $parameters_path $plan {*}[model::word_arguments $words]]
    set worst 0
    set worst_at {}
    set wrong_corrections {}
    foreach record $records {t phase_given} $sweep {
        lassign $record temp phase raw reading
        if {$temp != $t || abs($phase - $phase_given) > 1e-9} {
            error "sweep record \"$record\" where $t C at phase $phase_given was given"
        }
        if {![code_expected $raw $phase [mean_code $parameters $temp] [duty $parameters $temp]]} {
            lappend wrong_codes "$raw at $temp C, phase $phase"
        }
        set corrected [tsense::correct $raw [dict get $words offset] [dict get $words gain] [dict get $words curve]]
        if {$reading != $corrected} {
            lappend wrong_corrections "raw $raw at $temp C read $reading, correct gives $corrected"
        }
        set deviation [expr {abs($reading - $temp)}]
        if {$deviation > $worst} {
            set worst $deviation
            set worst_at [list $temp]
        } elseif {$deviation == $worst && $temp ni $worst_at} {
            lappend worst_at $temp
        }
    }
    dict set figures error $worst
    dict set figures error_at $worst_at
    dict set results codes [list [expr {[llength $wrong_codes] == 0}] \
        "codes other than the count of C's edges: [join $wrong_codes {; }]"]
    dict set results correction [list [expr {[llength $wrong_corrections] == 0}] \
        "temp of the control against tsense::correct: [join $wrong_corrections {; }]"]
    dict set results error [list [expr {$worst <= $error_limit}] \
        "worst error $worst C at [join $worst_at {, }] C against $error_limit C"]
    return [list $figures $results]
}

# TABLE

set trim_procedure::columns {
    name 10 {} r1 7 {} r2 7 {} gain 5 {} gain_exact 9 .3 gain_steps 8 .3 gain_bound 6 .2
    offset 6 {} offset_exact 10 .3 offset_steps 8 .3 offset_bound 6 .2 curve 5 {} curve_own 7 .1
    error 5 {} error_at 0 {}
}

proc trim_procedure::heading {} {
    variable columns
    set cells {}
    foreach {key width decimals} $columns {
        lappend cells [format %${width}s $key]
    }
    puts [join $cells " "]
}

# A figure not reached prints as -.
proc trim_procedure::row {figures} {
    variable columns
    set cells {}
    foreach {key width decimals} $columns {
        set value [dict get $figures $key]
        if {$decimals ne "" && $value ne "-"} {
            set value [format %${decimals}f $value]
        } elseif {$key eq "error_at" && [llength $value] > 4} {
            set value "[llength $value] temperatures"
        } elseif {$key eq "error_at"} {
            set value [join $value ,]
        }
        lappend cells [format %${width}s $value]
    }
    puts [join $cells " "]
}

# BUILD AND INPUTS

test procedure-build "the testbench compiles with the control and the model" -body {
    trim_procedure::build
    file isfile $trim_procedure::testbench
} -result 1

test procedure-instances "the corners' parameter files and the mismatch samples are read" -body {
    set trim_procedure::instances {}
    foreach corner $trim_procedure::corners {
        set path [file join $root model params $corner.txt]
        trim_procedure::parameters $path
        dict set trim_procedure::instances $corner \
            [dict create path $path seed [expr {[dict size $trim_procedure::instances] + 1}]]
    }
    set tt_path [file join $root model params tt.txt]
    dict for {number sample} [trim_procedure::samples $trim_procedure::instances_file] {
        set path [file join $trim_procedure::work sample_$number.txt]
        trim_procedure::sample_parameters $tt_path $sample $path
        trim_procedure::parameters $path
        dict set trim_procedure::instances sample_$number [dict create path $path seed [expr {100 + $number}]]
    }
    expr {[dict size $trim_procedure::instances] > [llength $trim_procedure::corners]}
} -result 1

test procedure-misses "the list of known misses names instances and checks" -body {
    set trim_procedure::misses [trim_procedure::misses $trim_procedure::misses_file \
        [dict keys $trim_procedure::instances]]
    expr {[dict size $trim_procedure::misses] >= 0}
} -result 1

# INSTANCES
# Each instance is trimmed from its own readings and swept with its words.
# The test fails on a miss that is not listed.

trim_procedure::heading
dict for {name instance} $trim_procedure::instances {
    test procedure-$name "two-point trim of $name" -body {
        lassign [trim_procedure::evaluate $name [dict get $instance path] [dict get $instance seed]] \
            figures results
        trim_procedure::row $figures
        lappend trim_procedure::evaluated $name
        trim_procedure::judge $name $results $trim_procedure::misses
    } -result {}
}

test procedure-all-evaluated "every instance and every listed miss was evaluated" -body {
    set missing {}
    foreach name [concat [dict keys $trim_procedure::instances] [dict keys $trim_procedure::misses]] {
        if {$name ni $trim_procedure::evaluated && $name ni $missing} {
            lappend missing $name
        }
    }
    list [llength $trim_procedure::evaluated] $missing
} -result [list [expr {max(1, [dict size $trim_procedure::instances])}] {}]

# JUDGING OF MISSES

test procedure-judge-unlisted "a miss that is not listed is returned" -body {
    trim_procedure::judge sample_1 {error {0 "worst error 3 C at -20 C against 2.5 C"} gain {1 ok}} {}
} -output "MISS sample_1 error: worst error 3 C at -20 C against 2.5 C (not on the list of known misses)\n" \
    -result {{sample_1 error: worst error 3 C at -20 C against 2.5 C}}

test procedure-judge-listed "a listed miss is printed and not returned" -body {
    trim_procedure::judge sample_1 {error {0 "worst error 3 C"}} {sample_1 {error {the reason in words}}}
} -output "MISS sample_1 error: worst error 3 C (listed: the reason in words)\n" -result {}

test procedure-judge-now-passes "a listed miss that passes is printed" -body {
    trim_procedure::judge tt {gain {1 "gain word 846"}} {tt {gain {the reason in words}}}
} -output "LISTED MISS NOW PASSES tt gain: gain word 846\n" -result {}

test procedure-misses-garbled "a list entry without a reason is refused" -body {
    set path [file join $trim_procedure::work misses_garbled.txt]
    set file [open $path w]
    puts $file "tt error"
    close $file
    trim_procedure::misses $path {tt}
} -returnCodes error -match glob -result "*expected \"INSTANCE CHECK REASON\"*"

test procedure-misses-unknown "a list entry naming no instance is refused" -body {
    set path [file join $trim_procedure::work misses_unknown.txt]
    set file [open $path w]
    puts $file "sample_99 error a sample that is not there"
    close $file
    trim_procedure::misses $path {tt sample_1}
} -returnCodes error -match glob -result "*no instance sample_99"

# PARSING
# The testbench's report is read by model::points, whose own tests are in
# tests/bench/model.test.

test procedure-parse-missing-file "a missing parameter file fails" -body {
    trim_procedure::parameters [file join $trim_procedure::work none.txt]
} -returnCodes error -match glob -result "no readable file *none.txt"

cleanupTests
