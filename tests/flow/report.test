package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow report.tcl]

set scratch [file join $root build tests flow]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# A work folder laid out as the stock flow leaves it, every file of the
# given text and age
proc fake_work {name text {age now}} {
    set work [file join $::scratch $name]
    file delete -force $work
    foreach path {results/ihp-sg13g2/tsense_ctrl/base/6_final.odb results/ihp-sg13g2/tsense_ctrl/base/6_final.v
            results/ihp-sg13g2/tsense_ctrl/base/6_final.spef logs/ihp-sg13g2/tsense_ctrl/base/5_2_route.log} {
        write [file join $work $path] $text
        if {$age ne "now"} {
            file mtime [file join $work $path] $age
        }
    }
    return $work
}

# Runs flow/run.sh on a work folder and returns {status stdout stderr}.
proc run_script {work args} {
    set out [file join $::scratch out.txt]
    set err [file join $::scratch err.txt]
    set status 0
    if {[catch {exec env TSENSE_FLOW_WORK=$work [file join $::root flow run.sh] {*}$args \
            >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set file [open $out]
    set stdout [read $file]
    close $file
    set file [open $err]
    set stderr [read $file]
    close $file
    return [list $status [string trim $stdout] [string trim $stderr]]
}

set route_log {[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
}

# SCRIPT
test run-bad-option {an unknown option is refused} -body {
    lrange [run_script [file join $scratch none] --bogus] 0 1
} -result {2 {}}

test run-report-missing {--report without a routed design fails and prints nothing} -body {
    lassign [run_script [file join $scratch none] --report] status stdout stderr
    list $status $stdout [string match "*6_final.odb is missing*run flow/run.sh*" $stderr]
} -result {1 {} 1}

test run-report-stale {--report on a design older than the RTL fails} -body {
    set work [fake_work stale $route_log [expr {[file mtime [file join $root rtl tsense_ctrl.sv]] - 100}]]
    lassign [run_script $work --report] status stdout stderr
    list $status $stdout [string match "*is older than*tsense_ctrl.sv*" $stderr]
} -result {1 {} 1}

test run-check-current {--check on a current routed design passes and prints nothing} -body {
    set work [fake_work current $route_log]
    run_script $work --check
} -result {0 {} {}}

test run-check-stale {--check on a design older than the RTL fails} -body {
    set work [fake_work stale_check $route_log [expr {[file mtime [file join $root rtl tsense_ctrl.sv]] - 100}]]
    lassign [run_script $work --check] status stdout stderr
    list $status $stdout [string match "*is older than*tsense_ctrl.sv*" $stderr]
} -result {1 {} 1}

test run-report-garbled {--report with a garbled routing log fails} -body {
    set work [fake_work garbled "routing went well\n"]
    lassign [run_script $work --report] status stdout stderr
    list $status $stdout [string match "*no violation count*" $stderr]
} -result {1 {} 1}

# ROUTING LOG
test route-last {the last count of the detailed router is its result} -body {
    report::route_violations [write [file join $scratch route.log] $route_log]
} -result 0

test route-missing {a missing log fails} -body {
    report::route_violations [file join $scratch nothing.log]
} -returnCodes error -match glob -result {the detailed-route log * is missing}

test route-no-count {a log without a count fails, never 0} -body {
    report::route_violations [write [file join $scratch route.log] "\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {no violation count in *}

test route-unfinished {a log that stops before the router's end fails} -body {
    report::route_violations [write [file join $scratch route.log] [string map {"Complete detail routing" "Start"} $route_log]]
} -returnCodes error -match glob -result {* does not show detailed routing complete}

test route-garbled-count {a count that is not a number fails} -body {
    report::route_violations [write [file join $scratch route.log] \
        "\[INFO DRT-0199\]   Number of violations = many.\n\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {no violation count in *}

# SLACK
set corner_text "Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\nFound 0 partially unannotated drivers.\nfloating_outputs = clkload0/Y clkload1/Y\nworst_slack = 3.2715\n"

test slack-known {the worst slack as printed} -body {
    report::slack $corner_text
} -result 3.2715

test slack-negative {a negative slack is read} -body {
    report::slack [string map {3.2715 -0.125} $corner_text]
} -result -0.125

test slack-missing {no slack line fails} -body {
    report::slack "Found 0 unannotated drivers.\nfloating_outputs = \n"
} -returnCodes error -result {no worst slack in openroad's output}

test slack-unconstrained {an infinite slack, no constrained path, fails} -body {
    report::slack [string map {3.2715 1e+30} $corner_text]
} -returnCodes error -match glob -result {no constrained path*}

test slack-unannotated {a connected driver without parasitics fails} -body {
    report::slack [string map {" clkload1/Y\nFound 0" " clkload1/Y\n _0123_/Y\nFound 0" "Found 2" "Found 3"} $corner_text]
} -returnCodes error -result {1 of 3 drivers have no extracted parasitics: _0123_/Y}

test slack-no-floating-list {an openroad run without the list of floating outputs fails} -body {
    report::slack [regsub {(?n)^floating_outputs.*$} $corner_text ""]
} -returnCodes error -result {no list of floating outputs in openroad's output}

test slack-no-annotation-report {an openroad run without the parasitic report fails} -body {
    report::slack "worst_slack = 3.2715\n"
} -returnCodes error -result {no parasitic annotation report in openroad's output}

test slack-error {an error of openroad fails} -body {
    report::slack "\[ERROR STA-0123\] no such file\n$corner_text"
} -returnCodes error -result {openroad: [ERROR STA-0123] no such file}

# PRINTED NAMES
test names {the report prints its figures in order, one name = value a line} -setup {
    rename report::corner_run report::corner_run_kept
    rename report::area report::area_kept
    proc report::corner_run {results corner check} {
        return "Found 0 unannotated drivers.\nfloating_outputs = \nworst_slack = [expr {$check eq "max" ? 1.5 : 0.25}]\n"
    }
    proc report::area {results} {
        return {12345.6 987}
    }
    set log [write [file join $scratch names logs 5_2_route.log] $route_log]
} -body {
    report::main [file join $scratch names results] [file dirname $log]
} -cleanup {
    rename report::corner_run {}
    rename report::area {}
    rename report::corner_run_kept report::corner_run
    rename report::area_kept report::area
} -output "route_violations = 0\nsetup_slack_ns = 1.500\nhold_slack_ns = 0.250\ncell_area_um2 = 12345.6\ncell_count = 987\n"

cleanupTests
