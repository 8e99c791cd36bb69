#!/usr/bin/env tclsh

namespace eval accuracy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches ring_pair.sp]
    variable out [file join $root build accuracy]
    variable temps {-20 25 60 100 125}
    variable names {m20 25 60 100 125}
    variable cells {ring_ref ring_sense lvl_shift tff}
    variable parallel 3
    variable tolerance_c 0.1        ;# trimmed error allowed over the reference's
    variable reference_agreement 0.02   ;# percent, on T_W/T_C

    # Name, method, step cap (ps), reltol, and trtol where it is not the
    # default of 7. The checks of the reference run
    # at tt only, and the first of them decides whether it has converged.
    variable reference {ref_trap_10 trap 10 1e-5}
    variable checks {
        {ref_trap_5 trap 5 1e-5}
        {ref_gear_10 gear 10 1e-5}
    }
    variable candidates {
        {gear_30 gear 30 1e-4}
        {gear_50 gear 50 1e-4}
        {gear_100 gear 100 1e-4}
        {trap_30 trap 30 1e-4}
        {trap_50 trap 50 1e-4}
        {trap_100 trap 100 1e-4}
        {trap_70 trap 70 1e-4}
        {trap_50_loose trap 50 1e-3}
        {trap_70_loose trap 70 1e-3}
        {trap_50_loose_trtol20 trap 50 1e-3 20}
    }

    # Corner name, .lib sections, vdd, temperature, as signoff writes them
    variable corners {
        tt {{mos_tt mos_tt res_typ cap_typ hbt_typ dio_tt} 1.2 25}
        slow_cold {{mos_ss mos_ss res_wcs cap_wcs hbt_wcs dio_ss} 1.14 -20}
        fast_hot {{mos_ff mos_ff res_bcs cap_bcs hbt_bcs dio_ff} 1.26 125}
    }
    variable vref 0.89
    variable ibias 2e-06
}

# TRIM ARITHMETIC
# The two-point linear trim at 25 and 100 C of a real-valued count.
proc accuracy::linear {counts temps} {
    set low [lsearch -exact -real $temps 25]
    set high [lsearch -exact -real $temps 100]
    if {$low < 0 || $high < 0} {
        error "accuracy: the temperatures $temps lack a trim point at 25 or 100 C"
    }
    if {[llength $counts] != [llength $temps]} {
        error "accuracy: [llength $counts] counts for [llength $temps] temperatures"
    }
    set n25 [lindex $counts $low]
    set n100 [lindex $counts $high]
    if {$n100 == $n25} {
        error "accuracy: equal counts at 25 and 100 C give no gain"
    }
    set gain [expr {75.0 / ($n100 - $n25)}]
    set out {}
    foreach count $counts {
        lappend out [expr {25.0 + ($count - $n25) * $gain}]
    }
    return $out
}

proc accuracy::bow {reading} {
    return [expr {($reading - 25.0) * ($reading - 100.0)}]
}

# Least-squares c2 over the points off the trim temperatures, as the
# ring_pair deck fits it.
proc accuracy::curvature {counts temps} {
    set readings [linear $counts $temps]
    set above 0.0
    set below 0.0
    foreach reading $readings temp $temps {
        if {$temp == 25 || $temp == 100} {
            continue
        }
        set bow [bow $reading]
        set above [expr {$above + ($temp - $reading) * $bow}]
        set below [expr {$below + $bow * $bow}]
    }
    if {$below == 0} {
        error "accuracy: no temperature off the trim points to fit the curvature"
    }
    return [expr {$above / $below}]
}

# Largest |t_corrected - T| with a given c2
proc accuracy::trimmed_error {counts temps c2} {
    set worst 0.0
    foreach reading [linear $counts $temps] temp $temps {
        set corrected [expr {$reading + $c2 * [bow $reading]}]
        set worst [expr {max($worst, abs($corrected - $temp))}]
    }
    return $worst
}

proc accuracy::count {tw tc} {
    if {$tc <= 0 || $tw <= 0} {
        error "accuracy: periods must be positive, got T_W $tw and T_C $tc"
    }
    return [expr {2.0 * 128.0 * $tw / $tc}]
}

proc accuracy::counts {run} {
    set out {}
    foreach tw [dict get $run tw] tc [dict get $run tc] {
        lappend out [count $tw $tc]
    }
    return $out
}

# Ratio error in percent at each temperature
proc accuracy::ratio_errors {run reference} {
    set out {}
    foreach tw [dict get $run tw] tc [dict get $run tc] \
        rw [dict get $reference tw] rc [dict get $reference tc] {
        lappend out [expr {100.0 * (($tw / $tc) / ($rw / $rc) - 1.0)}]
    }
    return $out
}

proc accuracy::worst_ratio_error {run reference} {
    set worst 0.0
    foreach error [ratio_errors $run $reference] {
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# CHOICE
# results: setting -> corner -> {points N difference_c D}. The cheapest
# setting within the tolerance at every corner wins, by the points summed
# over the corners, and on equal points by the smaller worst difference.
proc accuracy::cheapest {results corners tolerance} {
    set best ""
    foreach setting [dict keys $results] {
        set points 0
        set worst 0.0
        set fits 1
        foreach corner $corners {
            if {![dict exists $results $setting $corner]} {
                error "accuracy: $setting has no result at $corner"
            }
            set entry [dict get $results $setting $corner]
            if {[dict exists $entry failed]} {
                set fits 0
                break
            }
            foreach key {points difference_c} {
                if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                    error "accuracy: $setting at $corner has no $key"
                }
            }
            incr points [dict get $entry points]
            set difference [expr {abs([dict get $entry difference_c])}]
            set worst [expr {max($worst, $difference)}]
            if {$difference > $tolerance} {
                set fits 0
            }
        }
        if {!$fits} {
            continue
        }
        if {$best eq "" || $points < $best_points || ($points == $best_points && $worst < $best_worst)} {
            set best $setting
            set best_points $points
            set best_worst $worst
        }
    }
    return $best
}

# DECK
# The run folders are under build/accuracy, so a relative .include of the
# bench is made absolute, found beside the bench or else from the project's
# root, as signoff finds it.
proc accuracy::include_path {line} {
    variable root
    variable bench
    if {![regexp -nocase {^(\s*\.inc\w*\s+)(['"]?)([^'"\s]+)(['"]?\s*)$} $line -> head open name close]
            || [file pathtype $name] ne "relative"} {
        return $line
    }
    foreach place [list [file dirname $bench] $root] {
        set path [file join $place $name]
        if {[file exists $path]} {
            return "$head$open$path$close"
        }
    }
    error "accuracy: the bench includes $name, which is neither beside it nor under $root"
}

# The bench's own text with the corner header, the integration setting and
# the extra prints of points and full-precision periods.
proc accuracy::deck {text corner method cap_ps reltol {trtol ""}} {
    variable corners
    variable vref
    variable ibias
    variable temps
    global env

    if {![dict exists $corners $corner]} {
        error "accuracy: unknown corner $corner"
    }
    lassign [dict get $corners $corner] sections vdd temp
    set lines [split [string trimright $text \n] \n]
    set title [lindex $lines 0]
    set body [lmap line [lrange $lines 1 end] {include_path $line}]

    foreach line $body {
        if {[regexp -nocase {\m(method|reltol|trtol|maxstep|tmax)\s*=} $line]} {
            error "accuracy: the bench sets its own integration ($line), which the study would not replace"
        }
    }
    set trans [lsearch -all -regexp $body {^\s*tran\s}]
    if {[llength $trans] != 1} {
        error "accuracy: the bench has [llength $trans] tran lines, not one"
    }
    set index [lindex $trans 0]
    if {![regexp {^(\s*)tran\s+(\S+)\s+(\S+)(\s+\S+)*\s*$} [lindex $body $index] -> indent step stop]} {
        error "accuracy: unreadable tran line: [lindex $body $index]"
    }
    set ends [lsearch -all -regexp $body {^\s*\.endc\s*$}]
    if {[llength $ends] != 1} {
        error "accuracy: the bench has [llength $ends] .endc lines, not one"
    }

    # The step cap is set as both tstep and tmax. Each analysis then prints
    # its accepted points and its largest step, so that the cap can be checked.
    set swap [list "${indent}tran ${cap_ps}p $stop 0 ${cap_ps}p"]
    lappend swap "${indent}let accuracy_points = length(time)"
    lappend swap "${indent}let accuracy_steps = time\[1,accuracy_points-1\] - time\[0,accuracy_points-2\]"
    lappend swap "${indent}let accuracy_step_ps = vecmax(accuracy_steps) * 1e12"
    lappend swap "${indent}echo \"accuracy_tran temp=\$t points=\$&accuracy_points step_max_ps=\$&accuracy_step_ps\""

    set prints [list "* FULL-PRECISION PERIODS AND RUN STATISTICS" "set numdgt=12"]
    for {set j 0} {$j < [llength $temps]} {incr j} {
        lappend prints "print tw\[$j\]" "print tc\[$j\]"
    }
    lappend prints "rusage everything"

    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set option "method=$method reltol=$reltol"
    if {$trtol ne ""} {
        append option " trtol=$trtol"
    }
    set header [list "$title, $method at a ${cap_ps} ps step cap, reltol $reltol[expr {$trtol eq "" ? "" : ", trtol $trtol"}], $corner"]
    foreach part {MOSlv MOShv RES CAP HBT DIO} section $sections {
        lappend header ".lib [file join $models corner$part.lib] $section"
    }
    lappend header ".include [file join $models sg13g2_bondpad.lib]"
    lappend header ".option seed=1 $option"
    lappend header ".temp $temp" ".param vdd=$vdd" ".param vref=$vref" ".param ibias=$ibias"
    lappend header ".include cells.spice"
    lappend header ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"

    set endc [lindex $ends 0]
    set out [concat $header [lrange $body 0 [expr {$index - 1}]] $swap \
        [lrange $body [expr {$index + 1}] [expr {$endc - 1}]] $prints [lrange $body $endc end]]
    return "[join $out \n]\n"
}

# Leaf cells without their .end lines, in the run folder
proc accuracy::cell_text {} {
    variable root
    variable cells
    set out ""
    foreach cell $cells {
        set path [file join $root build [expr {$cell in {ring_ref ring_sense} ? "extracted" : "netlist"}] $cell.spice]
        if {![file exists $path]} {
            error "accuracy: $path is missing; run make netlists extracted"
        }
        set file [open $path]
        set text [read $file]
        close $file
        if {![regexp -line "^\\.subckt $cell\\s" $text]} {
            error "accuracy: $path holds no .subckt $cell"
        }
        foreach line [split $text \n] {
            if {![regexp -nocase {^\s*\.end\s*$} $line]} {
                append out $line \n
            }
        }
    }
    return $out
}

proc accuracy::spiceinit {dir} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $dir .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            close $file
            error "accuracy: $path is missing"
        }
        puts $file "osdi $path"
    }
    close $file
}

# LOG
# Every figure the study needs from one run's log, or an error naming the
# first one missing or unreadable.
proc accuracy::parse_log {text cap_ps} {
    variable temps
    variable names
    set text [string map [list \r \n] $text]
    foreach pattern {{(?n)^\s*Error\y.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*failed to oscillate.*$}} {
        if {[regexp $pattern $text line]} {
            error "accuracy: ngspice failed: [string trim $line]"
        }
    }

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set run [dict create tw {} tc {} points_each {} step_max_ps {}]
    set sum 0
    foreach temp $temps name $names {
        set found [regexp -all -inline -line "^accuracy_tran temp=$temp points=(\\S+) step_max_ps=(\\S+)\\s*\$" $text]
        if {[llength $found] != 3} {
            error "accuracy: the log has [expr {[llength $found] / 3}] point lines for $temp C, not one"
        }
        lassign $found -> points step
        if {![string is integer -strict $points] || $points < 2 || ![regexp "^$number\$" $step]} {
            error "accuracy: unreadable point line for $temp C: [lindex $found 0]"
        }
        if {$step > $cap_ps * 1.0001} {
            error "accuracy: a step of $step ps at $temp C is over the $cap_ps ps cap"
        }
        if {$step < $cap_ps * 0.99} {
            error "accuracy: the largest step at $temp C is $step ps, so the $cap_ps ps cap never bound"
        }
        dict lappend run points_each $points
        dict lappend run step_max_ps $step
        incr sum $points
    }
    for {set j 0} {$j < [llength $temps]} {incr j} {
        foreach vector {tw tc} {
            if {![regexp -line "^$vector\\\[$j\\\] = ($number)\\s*\$" $text -> value]} {
                error "accuracy: the log has no readable $vector\[$j\]"
            }
            if {$value <= 0} {
                error "accuracy: $vector\[$j\] is $value, so a measure failed"
            }
            dict lappend run $vector $value
        }
    }

    # The bench's own figures must agree with the full-precision ones
    foreach name $names tw [dict get $run tw] tc [dict get $run tc] {
        foreach {label value} [list tw_ns $tw tc_ns $tc] {
            if {![regexp -line "^${label}_$name = ($number)\\s*\$" $text -> printed]} {
                error "accuracy: the log has no readable ${label}_$name"
            }
            if {abs($printed - $value * 1e9) > 1e-4 * abs($printed)} {
                error "accuracy: ${label}_$name = $printed disagrees with [expr {$value * 1e9}]"
            }
        }
    }

    if {![regexp -line {^Accepted timepoints = (\d+)\s*$} $text -> accepted]} {
        error "accuracy: the log has no accepted point count"
    }
    if {$accepted != $sum} {
        error "accuracy: ngspice accepted $accepted points, the analyses saved $sum"
    }
    dict set run points $accepted
    return $run
}

# Children's user plus system seconds from the shell's times
proc accuracy::parse_cpu {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2 ||
        ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [string trim [lindex $lines 1]] -> um us sm ss]} {
        error "accuracy: unreadable CPU times: $text"
    }
    return [expr {60.0 * $um + $us + 60.0 * $sm + $ss}]
}

# RUNS
proc accuracy::prepare {corner setting} {
    variable bench
    variable out
    lassign $setting name method cap reltol trtol
    set dir [file join $out ${corner}_$name]
    file delete -force $dir
    file mkdir $dir
    set file [open $bench]
    set text [read $file]
    close $file
    set file [open [file join $dir run.sp] w]
    puts -nonewline $file [deck $text $corner $method $cap $reltol $trtol]
    close $file
    set file [open [file join $dir cells.spice] w]
    puts -nonewline $file [cell_text]
    close $file
    spiceinit $dir
    return $dir
}

proc accuracy::start {key dir} {
    variable running
    set script {cd "$1" || { echo "exit 99"; exit; }; ngspice -b run.sp > run.log 2>&1; status=$?; times > cpu.log; echo "exit $status"}
    set channel [open |[list sh -c $script sh $dir] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create key $key dir $dir reply ""]
    fileevent $channel readable [list accuracy::collect $channel]
}

proc accuracy::collect {channel} {
    variable running
    variable finished
    dict set running $channel reply "[dict get $running $channel reply][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set entry [dict get $running $channel]
    dict unset running $channel
    dict set finished [dict get $entry key] $entry
    set ::accuracy::tick 1
}

# Reads one finished run, or returns an error message
proc accuracy::read_run {entry cap} {
    set dir [dict get $entry dir]
    if {![regexp {exit (\d+)} [dict get $entry reply] -> status]} {
        return [list error "$dir: ngspice ended with no exit status"]
    }
    foreach name {run.log cpu.log} {
        if {![file exists [file join $dir $name]]} {
            return [list error "$dir: no $name"]
        }
    }
    set file [open [file join $dir run.log]]
    set text [read $file]
    close $file
    set file [open [file join $dir cpu.log]]
    set times [read $file]
    close $file
    if {$status != 0} {
        set why ""
        regexp {[Tt]imestep too small[^\n]*} $text why
        return [list error "$dir: ngspice exited with status $status[expr {$why eq "" ? "" : " ([string trim $why])"}]"]
    }
    if {[catch {parse_log $text $cap} run]} {
        return [list error "$dir: $run"]
    }
    if {[catch {parse_cpu $times} cpu]} {
        return [list error "$dir: $cpu"]
    }
    dict set run cpu_s $cpu
    return [list ok $run]
}

proc accuracy::run_all {jobs} {
    variable parallel
    variable candidates
    variable running {}
    variable finished {}
    set queue $jobs
    set failures {}
    set results {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $parallel && [llength $failures] == 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign $job corner setting
            set key [list $corner [lindex $setting 0]]
            if {[catch {prepare $corner $setting} dir]} {
                lappend failures "$corner [lindex $setting 0]: $dir"
                continue
            }
            puts "started $corner [lindex $setting 0]"
            flush stdout
            start $key $dir
        }
        if {[dict size $running] == 0} {
            break
        }
        vwait ::accuracy::tick
        foreach key [dict keys $finished] {
            set entry [dict get $finished $key]
            dict unset finished $key
            set setting [lsearch -inline -index 0 [settings] [lindex $key 1]]
            lassign [read_run $entry [lindex $setting 2]] state run
            if {$state eq "ok"} {
                dict set results {*}$key $run
                puts "finished $key: [dict get $run points] points, [format %.1f [dict get $run cpu_s]] s CPU"
            } elseif {[lindex $key 1] in [lmap candidate $candidates {lindex $candidate 0}]} {
                # A candidate that does not run is out of the choice, and the
                # report says so; a failed reference or check stops the study.
                dict set results {*}$key [dict create failed $run]
                puts "failed $key: $run"
            } else {
                lappend failures $run
                puts "failed $key: $run"
            }
            flush stdout
        }
    }
    if {[llength $failures] > 0} {
        error "accuracy: [llength $failures] runs failed:\n[join $failures \n]"
    }
    return $results
}

proc accuracy::settings {} {
    variable reference
    variable checks
    variable candidates
    return [concat [list $reference] $checks $candidates]
}

# REPORT
proc accuracy::range {values digits} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return "[format %+.${digits}f $low] to [format %+.${digits}f $high]"
}

proc accuracy::report {results} {
    variable corners
    variable temps
    variable reference
    variable checks
    variable candidates
    variable tolerance_c
    variable reference_agreement

    set reference_name [lindex $reference 0]
    set check_names [lmap setting $checks {lindex $setting 0}]
    set choice {}
    set rows {}
    foreach corner [dict keys $corners] {
        set ref [dict get $results $corner $reference_name]
        set c2 [curvature [counts $ref] $temps]
        set ref_error [trimmed_error [counts $ref] $temps $c2]
        puts "\n== $corner: c2 of the reference [format %.1f [expr {$c2 * 1e6}]] ppm/C"
        set names [list $reference_name]
        foreach name $check_names {
            if {[dict exists $results $corner $name]} {
                lappend names $name
            }
        }
        foreach setting $candidates {
            lappend names [lindex $setting 0]
        }
        foreach name $names {
            set run [dict get $results $corner $name]
            if {[dict exists $run failed]} {
                puts "$corner $name: failed, [dict get $run failed]"
                dict set choice $name $corner $run
                lappend rows "| $corner | $name | failed: [lindex [split [dict get $run failed] \n] 0] | | | | | | |"
                continue
            }
            set counts [counts $run]
            set errors [ratio_errors $run $ref]
            set trimmed [trimmed_error $counts $temps $c2]
            set difference [expr {$trimmed - $ref_error}]
            puts "$corner $name: [dict get $run points] points, largest steps [join [dict get $run step_max_ps] /] ps,\
                [format %.1f [dict get $run cpu_s]] s CPU"
            puts [format "  %6s %10s %10s %9s %10s" "T (C)" "T_W (ns)" "T_C (ns)" N "ratio (%)"]
            foreach temp $temps tw [dict get $run tw] tc [dict get $run tc] count $counts error $errors {
                puts [format "  %6s %10.5f %10.5f %9.3f %+10.4f" $temp [expr {$tw * 1e9}] [expr {$tc * 1e9}] $count $error]
            }
            puts [format "  trimmed error %.3f C, reference %.3f C, difference %+.3f C" $trimmed $ref_error $difference]
            if {$name ne $reference_name && $name ni $check_names} {
                dict set choice $name $corner [dict create points [dict get $run points] difference_c $difference]
            }
            set tw [dict get $run tw]
            set tc [dict get $run tc]
            lappend rows [format "| %s | %s | %.3f / %.3f | %.3f / %.3f | %s | %.3f | %+.3f | %d | %.0f |" \
                $corner $name [expr {[lindex $tw 0] * 1e9}] [expr {[lindex $tw end] * 1e9}] \
                [expr {[lindex $tc 0] * 1e9}] [expr {[lindex $tc end] * 1e9}] [range $errors 3] \
                $trimmed $difference [dict get $run points] [dict get $run cpu_s]]
        }
    }

    puts "\n| corner | setting | T_W at -20 / 125 C (ns) | T_C at -20 / 125 C (ns) | ratio error (%) | trimmed error (C) | difference (C) | points | CPU (s) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    puts [join $rows \n]

    set status 0
    puts ""
    foreach name $check_names {
        if {![dict exists $results tt $name]} {
            puts "reference check at tt: $name did not run"
            set status 1
            continue
        }
        set worst [worst_ratio_error [dict get $results tt $name] [dict get $results tt $reference_name]]
        set verdict [expr {$worst <= $reference_agreement ? "within" : "outside"}]
        puts [format "reference check at tt: %s reads T_W/T_C at most %.4f %% from %s, %s %.2f %%" \
            $name $worst $reference_name $verdict $reference_agreement]
        if {$name eq [lindex $check_names 0] && $worst > $reference_agreement} {
            puts "the reference has not converged"
            set status 1
        }
    }

    set best [cheapest $choice [dict keys $corners] $tolerance_c]
    if {$best eq ""} {
        puts "no setting stays within $tolerance_c C of the reference's trimmed error at every corner"
        return 1
    }
    set points 0
    foreach corner [dict keys $corners] {
        incr points [dict get $choice $best $corner points]
    }
    puts "cheapest setting within $tolerance_c C of the reference at every corner: $best ($points points over the three corners)"
    return $status
}

proc accuracy::main {} {
    variable corners
    variable reference
    variable checks
    variable candidates
    variable out
    global env

    if {![info exists env(PDK_ROOT)]} {
        error "accuracy: PDK_ROOT is not set"
    }
    if {[catch {exec sh -c {command -v ngspice}}]} {
        error "accuracy: ngspice is not on the path"
    }
    file mkdir $out

    # The slow reference runs go first
    set jobs {}
    foreach setting $checks {
        lappend jobs [list tt $setting]
    }
    foreach corner [dict keys $corners] {
        lappend jobs [list $corner $reference]
    }
    foreach setting $candidates {
        foreach corner [dict keys $corners] {
            lappend jobs [list $corner $setting]
        }
    }
    set results [run_all $jobs]
    return [report $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {accuracy::main} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
