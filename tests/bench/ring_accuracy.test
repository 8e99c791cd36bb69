package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches ring_accuracy.tcl]

set temps {-20 25 60 100 125}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Counts whose trimmed and corrected reading is exactly T for a given c2,
# with 1 C per LSB and 500 at 25 C. The reading r solves r + c2 (r-25)(r-100) = T.
proc bowed {c2 temps} {
    set out {}
    foreach temp $temps {
        set a $c2
        set b [expr {1.0 - 125.0 * $c2}]
        set c [expr {2500.0 * $c2 - $temp}]
        set reading [expr {(-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a)}]
        lappend out [expr {475.0 + $reading}]
    }
    return $out
}

# A run log as the study's deck writes it, from T_W and T_C in ns
proc run_log {tw tc {points {3700 3683 3691 3650 3604}} {step 100}} {
    set text ""
    foreach temp {-20 25 60 100 125} count $points {
        append text "accuracy_tran temp=$temp points=$count step_max_ps=$step\n"
    }
    set sum 0
    foreach name {m20 25 60 100 125} w $tw c $tc count $points {
        append text "tw_ns_$name = $w\ntc_ns_$name = $c\n"
        incr sum $count
    }
    set j 0
    foreach w $tw c $tc {
        append text "tw\[$j\] = [format %.12e [expr {$w * 1e-9}]]\n"
        append text "tc\[$j\] = [format %.12e [expr {$c * 1e-9}]]\r\n"
        incr j
    }
    append text "Transient timepoints = $sum\nAccepted timepoints = $sum\n"
    return $text
}

set good_tw {7.49912 8.01562 8.39238 8.79868 9.03827}
set good_tc {3.9205 3.77616 3.65609 3.51782 3.43103}

# LINEAR TRIM
test linear-exact {an exactly linear count reads the true temperature} -body {
    set counts {}
    foreach temp $temps {
        lappend counts [expr {543.0 + 1.3 * ($temp - 25)}]
    }
    set readings [accuracy::linear $counts $temps]
    list [near [lindex $readings 0] -20 1e-9] [near [lindex $readings end] 125 1e-9] \
        [near [accuracy::curvature $counts $temps] 0 1e-12] \
        [near [accuracy::trimmed_error $counts $temps 0] 0 1e-9]
} -result {1 1 1 1}

test linear-known {hand-worked readings at 1 C per LSB} -body {
    accuracy::linear {450 500 540 575 600} $temps
} -result {-25.0 25.0 65.0 100.0 125.0}

test linear-flat {equal counts at the trim points fail} -body {
    accuracy::linear {450 500 540 500 600} $temps
} -returnCodes error -match glob -result {*no gain*}

# CURVATURE
# Residuals 5, -5 and 0 against bows 6250, -1400 and 2500:
# c2 = 38250 / 47272500, and the worst corrected error is 3.867 C at 60 C.
test curvature-known {hand-worked fit and error} -body {
    set counts {450 500 540 575 600}
    set c2 [accuracy::curvature $counts $temps]
    list [format %.4e $c2] [format %.4f [accuracy::trimmed_error $counts $temps $c2]]
} -result {8.0914e-04 3.8672}

test curvature-removed {a known bow is removed by its own c2} -body {
    set counts [bowed -8e-4 $temps]
    set c2 [accuracy::curvature $counts $temps]
    list [format %.6e $c2] [near [accuracy::trimmed_error $counts $temps $c2] 0 1e-9]
} -result {-8.000000e-04 1}

test curvature-sign {the opposite sign of c2 doubles the bow left over} -body {
    set counts [bowed -8e-4 $temps]
    set none [accuracy::trimmed_error $counts $temps 0]
    set swapped [accuracy::trimmed_error $counts $temps 8e-4]
    list [format %.3f $none] [format %.3f $swapped]
} -result {3.827 7.653}

test curvature-other-bow {another bow is not removed by the first one's c2} -body {
    set counts [bowed -4e-4 $temps]
    expr {[accuracy::trimmed_error $counts $temps -8e-4] > 1}
} -result 1

# COUNT AND RATIO
test count-known {both edges of C over 128 periods of W} -body {
    accuracy::count 8e-9 4e-9
} -result 512.0

test count-order {T_W and T_C swapped give a quarter of the count} -body {
    accuracy::count 4e-9 8e-9
} -result 128.0

test ratio-error-sign {a long T_C reads the ratio low} -body {
    set reference {tw {8e-9 8e-9} tc {4e-9 4e-9}}
    set run {tw {8e-9 8.08e-9} tc {4.04e-9 4e-9}}
    lmap error [accuracy::ratio_errors $run $reference] {format %.4f $error}
} -result {-0.9901 1.0000}

test ratio-worst {the largest error by magnitude, wherever it lies} -body {
    set reference {tw {8e-9 8e-9 8e-9} tc {4e-9 4e-9 4e-9}}
    list [format %.4f [accuracy::worst_ratio_error {tw {8e-9 8.008e-9 8e-9} tc {4.04e-9 4e-9 4e-9}} $reference]] \
        [format %.4f [accuracy::worst_ratio_error {tw {8e-9 8.08e-9 8e-9} tc {4e-9 4e-9 4.004e-9}} $reference]]
} -result {0.9901 1.0000}

# CHOICE
set corners {tt slow_cold fast_hot}

proc results {args} {
    set out {}
    foreach {setting points differences} $args {
        foreach corner {tt slow_cold fast_hot} difference $differences {
            dict set out $setting $corner [dict create points $points difference_c $difference]
        }
    }
    return $out
}

test cheapest-first {fewer points win, the cheaper listed first} -body {
    accuracy::cheapest [results trap_100 4000 {0.01 0.02 0.03} trap_50 7000 {0 0 0}] $corners 0.1
} -result trap_100

test cheapest-last {fewer points win, the cheaper listed last} -body {
    accuracy::cheapest [results trap_50 7000 {0 0 0} trap_100 4000 {0.01 0.02 0.03}] $corners 0.1
} -result trap_100

test cheapest-one-corner-out {a setting over the tolerance at one corner is left out} -body {
    list [accuracy::cheapest [results gear_100 4000 {0.01 -0.15 0.03} trap_50 7000 {0 0 0}] $corners 0.1] \
        [accuracy::cheapest [results trap_50 7000 {0 0 0} gear_100 4000 {0.01 0.02 -0.15}] $corners 0.1]
} -result {trap_50 trap_50}

test cheapest-failed {a setting whose run failed at one corner is left out, in both orders} -body {
    set broken [results trap_70 3000 {0.01 0.02 0.03} trap_50 7000 {0 0 0}]
    dict set broken trap_70 fast_hot [dict create failed "timestep too small"]
    set swapped [results trap_50 7000 {0 0 0} trap_70 3000 {0.01 0.02 0.03}]
    dict set swapped trap_70 tt [dict create failed "timestep too small"]
    list [accuracy::cheapest $broken $corners 0.1] [accuracy::cheapest $swapped $corners 0.1]
} -result {trap_50 trap_50}

test cheapest-tie {equal points go to the smaller worst difference, in both orders} -body {
    list [accuracy::cheapest [results gear_50 7000 {0.05 0.01 0.0} trap_50 7000 {0.01 -0.02 0.0}] $corners 0.1] \
        [accuracy::cheapest [results trap_50 7000 {0.01 -0.02 0.0} gear_50 7000 {0.05 0.01 0.0}] $corners 0.1]
} -result {trap_50 trap_50}

test cheapest-none {nothing within the tolerance gives no choice} -body {
    accuracy::cheapest [results gear_100 4000 {0.2 0 0}] $corners 0.1
} -result {}

test cheapest-missing-corner {a setting without a corner fails} -body {
    set partial [results trap_50 7000 {0 0 0}]
    dict unset partial trap_50 fast_hot
    accuracy::cheapest $partial $corners 0.1
} -returnCodes error -match glob -result {*no result at fast_hot*}

# RUN LOG
test log-good {a complete log gives periods, points and caps} -body {
    set run [accuracy::parse_log [run_log $good_tw $good_tc] 100]
    list [format %.5f [expr {[lindex [dict get $run tw] 0] * 1e9}]] [dict get $run points] \
        [format %.3f [lindex [accuracy::counts $run] 1]]
} -result {7.49912 18328 543.409}

test log-missing-period {a log without one period fails} -body {
    set text [regsub -line {^tc\[3\] = .*$} [run_log $good_tw $good_tc] ""]
    accuracy::parse_log $text 100
} -returnCodes error -match glob -result {*no readable tc\[3\]*}

test log-garbled-period {an unreadable period fails} -body {
    set text [regsub -line {^tw\[2\] = .*$} [run_log $good_tw $good_tc] "tw\[2\] = 8.39x-09"]
    accuracy::parse_log $text 100
} -returnCodes error -match glob -result {*no readable tw\[2\]*}

test log-failed-measure {a period preset to -1 fails} -body {
    set tw [lreplace $good_tw 4 4 -1]
    set text [run_log $tw $good_tc]
    accuracy::parse_log $text 100
} -returnCodes error -match glob -result {*measure failed*}

test log-missing-points {a log without one temperature's points fails} -body {
    set text [regsub -line {^accuracy_tran temp=60 .*$} [run_log $good_tw $good_tc] ""]
    accuracy::parse_log $text 100
} -returnCodes error -match glob -result {*0 point lines for 60 C*}

test log-garbled-points {an unreadable point count fails} -body {
    set text [regsub -line {points=3650} [run_log $good_tw $good_tc] "points=36x0"]
    accuracy::parse_log $text 100
} -returnCodes error -match glob -result {*unreadable point line for 100 C*}

test log-cap-exceeded {a step over the named cap fails} -body {
    accuracy::parse_log [run_log $good_tw $good_tc {3700 3683 3691 3650 3604} 100] 50
} -returnCodes error -match glob -result {*over the 50 ps cap*}

test log-cap-unused {a cap that never bound fails} -body {
    accuracy::parse_log [run_log $good_tw $good_tc {3700 3683 3691 3650 3604} 50] 100
} -returnCodes error -match glob -result {*never bound*}

test log-points-disagree {accepted points that differ from the saved ones fail} -body {
    set text [string map {"Accepted timepoints = 18328" "Accepted timepoints = 18000"} [run_log $good_tw $good_tc]]
    accuracy::parse_log $text 100
} -returnCodes error -match glob -result {*accepted 18000 points*}

test log-ngspice-error {a timestep failure in the log fails} -body {
    accuracy::parse_log "[run_log $good_tw $good_tc]doAnalyses: TRAN:  Timestep too small\n" 100
} -returnCodes error -match glob -result {*ngspice failed*}

test log-empty {an empty log fails} -body {
    accuracy::parse_log "" 100
} -returnCodes error -match glob -result {*point lines for -20 C*}

# RUN FOLDER
set scratch [file join $root build tests ring_accuracy]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

test log-no-file {a run folder without its log fails} -body {
    set dir [file join $scratch empty]
    file mkdir $dir
    set result [accuracy::read_run [dict create dir $dir reply "exit 0\n"] 100]
    list [lindex $result 0] [string match {*no run.log*} [lindex $result 1]]
} -result {error 1}

test log-exit-status {a run that exited non-zero fails even with a good log} -body {
    set dir [file join $scratch status]
    file mkdir $dir
    write [file join $dir run.log] [run_log $good_tw $good_tc]
    write [file join $dir cpu.log] "0m0.01s 0m0.00s\n1m15.667s 0m0.212s\n"
    list [lindex [accuracy::read_run [dict create dir $dir reply "exit 1\n"] 100] 0] \
        [lindex [accuracy::read_run [dict create dir $dir reply "exit 0\n"] 100] 0] \
        [lindex [accuracy::read_run [dict create dir $dir reply ""] 100] 0]
} -result {error ok error}

file delete -force $scratch

test cpu-known {children's user and system seconds} -body {
    accuracy::parse_cpu "0m0.01s 0m0.00s\n1m15.667s 0m0.212s\n"
} -result 75.879

test cpu-garbled {unreadable times fail} -body {
    accuracy::parse_cpu "0m0.01s 0m0.00s\n"
} -returnCodes error -match glob -result {*unreadable CPU times*}

# DECK
test deck-swap {the tran line takes the cap as tstep and tmax} -body {
    set text "title\n.control\nforeach t 25\n  tran 20p 170n\nend\n.endc\n.end\n"
    set deck [accuracy::deck $text tt trap 30 1e-4]
    list [regexp -line {^  tran 30p 170n 0 30p$} $deck] [regexp -line {^\.option seed=1 method=trap reltol=1e-4$} $deck] \
        [regexp -line {cornerMOSlv.lib mos_tt$} $deck] [regexp -line {^\.param vdd=1.2$} $deck] \
        [regexp -all -line {^\s*tran\s} $deck]
} -result {1 1 1 1 1}

test deck-trtol {a trtol of the setting goes on the option line, none otherwise} -body {
    set text "title\n.control\ntran 20p 170n\n.endc\n"
    set with [accuracy::deck $text tt trap 50 1e-3 20]
    set without [accuracy::deck $text tt trap 50 1e-3]
    list [regexp -line {^\.option seed=1 method=trap reltol=1e-3 trtol=20$} $with] [regexp {trtol} $without]
} -result {1 0}

test deck-own-trtol {a bench that sets its own trtol is refused} -body {
    accuracy::deck "title\n.option trtol=3\n.control\ntran 20p 170n\n.endc\n" tt trap 50 1e-3 20
} -returnCodes error -match glob -result {*sets its own integration*}

test deck-corner {the slow corner's sections and supply} -body {
    set deck [accuracy::deck "title\n.control\ntran 20p 170n\n.endc\n" slow_cold gear 50 1e-4]
    list [regexp -line {cornerRES.lib res_wcs$} $deck] [regexp -line {^\.param vdd=1.14$} $deck] \
        [regexp -line {^\.temp -20$} $deck]
} -result {1 1 1}

test deck-bench {the bench's own deck keeps its circuit and measures} -body {
    set file [open [file join $root benches ring_pair.sp]]
    set text [read $file]
    close $file
    set deck [accuracy::deck $text fast_hot gear 100 1e-4]
    list [regexp -all -line {^\s*tran 100p 170n 0 100p$} $deck] [regexp -all -line {^\s*tran\s} $deck] \
        [regexp -all -line {^\s*meas tran (w_per|c_per) } $deck] [regexp -line {^XW en w_p w_n vring 0 ring_sense$} $deck] \
        [regexp -all -line {^print t[wc]\[[0-4]\]$} $deck] [regexp -line {cornerCAP.lib cap_bcs$} $deck]
} -result {1 1 2 1 10 1}

test deck-include {a relative include is taken from the project's root} -body {
    set deck [accuracy::deck "title\n.include spice/ring_wires.spice\n.control\ntran 20p 170n\n.endc\n" tt trap 30 1e-4]
    list [regexp -all -line "^\\.include [file join $root spice ring_wires.spice]\$" $deck] \
        [regexp -all -line {^\.include spice/} $deck]
} -result {1 0}

test deck-include-absolute {an absolute include is kept as it is} -body {
    set deck [accuracy::deck "title\n.include /opt/models/x.lib\n.control\ntran 20p 170n\n.endc\n" tt trap 30 1e-4]
    regexp -all -line {^\.include /opt/models/x\.lib$} $deck
} -result 1

test deck-include-missing {an include found nowhere fails} -body {
    accuracy::deck "title\n.include spice/no_such_file.spice\n.control\ntran 20p 170n\n.endc\n" tt trap 30 1e-4
} -returnCodes error -match glob -result {*includes spice/no_such_file.spice*}

test deck-own-options {a bench that sets its own method fails} -body {
    accuracy::deck "title\n.option method=gear\n.control\ntran 20p 170n\n.endc\n" tt trap 30 1e-4
} -returnCodes error -match glob -result {*sets its own integration*}

test deck-two-trans {a bench with two tran lines fails} -body {
    accuracy::deck "title\n.control\ntran 20p 170n\ntran 20p 100n\n.endc\n" tt trap 30 1e-4
} -returnCodes error -match glob -result {*2 tran lines*}

test deck-unknown-corner {an unknown corner fails} -body {
    accuracy::deck "title\n.control\ntran 20p 170n\n.endc\n" nocorner trap 30 1e-4
} -returnCodes error -match glob -result {*unknown corner nocorner*}

cleanupTests
