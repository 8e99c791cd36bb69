package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root benches trim_cover.tcl]
set work [file join $root build tests trim_cover]
file delete -force $work
file mkdir $work

# Runs the script on a run log with the given text; returns its exit status,
# then its output (stdout and stderr)
proc post {text} {
    set file [open [file join $::work run.log] w]
    puts -nonewline $file $text
    close $file
    set status [catch {exec env SIGNOFF_DIR=$::work tclsh $::script 2>@1} output]
    return [list $status $output]
}

proc figures {output} {
    set out [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set out $name $value
    }
    return $out
}

# KNOWN READINGS
# 555.46 and 654.17 round to 555.5 and 654.25, a span of 395 quarters:
# gain round(307200 / 395) = 778, offset round(2222 - 102400 / 778) = 2090.
test known "words and margins of known readings" -body {
    lassign [post "raw_25 = 555.46\nraw_100 = 654.17\n"] status output
    set got [figures $output]
    list $status [dict get $got r1] [dict get $got r2] [dict get $got span_lsb] \
        [dict get $got gain_word] [dict get $got gain_margin_lsb] \
        [dict get $got offset_word] [dict get $got offset_margin_lsb]
} -result {0 555.5 654.25 98.7100 778 777 2090 2090}

test known-curve "the curve margin is the curve word's distance to the nearer end" -body {
    set got [figures [lindex [post "raw_25 = 555.46\nraw_100 = 654.17\n"] 1]]
    set curve [dict get $got curve_word]
    expr {[dict get $got curve_margin_lsb] == min($curve + 512, 511 - $curve)}
} -result 1

test readings-order "the readings are found in either order in the log" -body {
    set got [figures [lindex [post "raw_100 = 654.17\nnoise\nraw_25 = 555.46\n"] 1]]
    list [dict get $got r1] [dict get $got r2]
} -result {555.5 654.25}

# BAD LOGS
test missing "a log without the 100 C reading" -body {
    post "raw_25 = 555.46\n"
} -result {1 {trim_cover: the run printed 0 lines 'raw_100 = number', one expected
child process exited abnormally}}

test garbled "a reading that is not a number" -body {
    post "raw_25 = 55x\nraw_100 = 654.17\n"
} -result {1 {trim_cover: raw_25 = 55x is not a positive number
child process exited abnormally}}

test twice "a reading printed twice" -body {
    post "raw_25 = 555.46\nraw_25 = 556\nraw_100 = 654.17\n"
} -result {1 {trim_cover: the run printed 2 lines 'raw_25 = number', one expected
child process exited abnormally}}

test falling "a 100 C reading below the 25 C reading" -body {
    lindex [post "raw_25 = 654.17\nraw_100 = 555.46\n"] 0
} -result 1

test no-folder "run outside signoff" -body {
    catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output
    set output
} -result {trim_cover: SIGNOFF_DIR is not set, so this is not a signoff run
child process exited abnormally}

cleanupTests
