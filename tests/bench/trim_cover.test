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

# Run log of five readings, each default replaced by any given, and C's duty
# at each temperature, 0.5 unless given
proc readings {args} {
    set values [dict merge {m20 497.3 25 555.46 60 600.5 100 654.17 125 689.8} $args]
    set text ""
    dict for {name value} $values {
        if {[string match duty_* $name]} {
            continue
        }
        set duty [expr {[dict exists $values duty_$name] ? [dict get $values duty_$name] : 0.5}]
        append text "raw_$name = $value\nc_duty_$name = $duty\n"
    }
    return $text
}

# KNOWN READINGS
# 555.46 and 654.17 round to 555.5 and 654.25, a span of 395 quarters:
# gain round(307200 / 395) = 778, offset round(2222 - 102400 / 778) = 2090.
test known "words and margins of known readings" -body {
    lassign [post [readings]] status output
    set got [figures $output]
    list $status [dict get $got r1] [dict get $got r2] [dict get $got span_lsb] \
        [dict get $got gain_word] [dict get $got gain_margin_lsb] \
        [dict get $got offset_word] [dict get $got offset_margin_lsb]
} -result {0 555.5 654.25 98.7100 778 777 2090 2090}

test known-curve "the curve margin is the curve word's distance to the nearer end" -body {
    set got [figures [lindex [post [readings]] 1]]
    set curve [dict get $got curve_word]
    expr {[dict get $got curve_margin_lsb] == min($curve + 512, 511 - $curve)}
} -result 1

# With q = 2617 / 2222 the curve line of trim/nominal.tcl gives the curve word
# -174 (a refit of the line moves it). The codes 497 and 498 then
# correct to -23 and -22, 600 and 601 to 60 and 61, and 689 and 690 both to
# 125. At 497, linear (1988 - 2090) x 778 = -79356, reading -79356 >> 4 =
# -4960, curvature (-11360 x -30560) >> 8 = 1356100, curve
# (-174 x 1356100) >> 14 = -14402, and (-79356 - 14402 + 2048) >> 12 = -23.
test known-error "trimmed errors of known readings, the worse code of each" -body {
    lassign [post [readings]] status output
    set got [figures $output]
    list $status [dict get $got curve_word] [dict get $got error_c_m20] [dict get $got error_c_60] \
        [dict get $got error_c_125] [dict get $got trim_error_c]
} -result {0 -174 3 1 0 3}

# 500 and 501 both correct to -20, 692 and 693 both to 127.
test worst-last "the worst error at 125 C after smaller ones" -body {
    set got [figures [lindex [post [readings m20 500.4 125 692.1]] 1]]
    list [dict get $got error_c_m20] [dict get $got error_c_60] [dict get $got error_c_125] \
        [dict get $got trim_error_c]
} -result {0 1 2 2}

test worst-first "the worst error at -20 C before smaller ones" -body {
    set got [figures [lindex [post [readings 125 689.8 60 600.5 m20 497.3]] 1]]
    list [dict get $got error_c_m20] [dict get $got error_c_60] [dict get $got error_c_125] \
        [dict get $got trim_error_c]
} -result {3 1 0 3}

# From 497.99 the count of floor(raw) is the worse at -20 C (497 reads -23,
# 498 reads -22), and from 600.01 one more is the worse at 60 C (600 reads 60,
# 601 reads 61). 498.01 and 599.99 move each pair by one code.
test worse-code "each temperature takes the worse of floor(raw) and one more" -body {
    set low [figures [lindex [post [readings m20 497.99 60 600.01]] 1]]
    set high [figures [lindex [post [readings m20 498.01 60 599.99]] 1]]
    list [dict get $low error_c_m20] [dict get $low error_c_60] \
        [dict get $high error_c_m20] [dict get $high error_c_60]
} -result {3 1 2 1}

# At a duty of 0.6 the edges of C lie 1.2 and 0.8 half periods apart, so
# from 690.9 a conversion can count 690, 691 or 692, and 692 reads 127. At
# 0.5 the same reading gives 690 or 691 alone (125 and 126).
test duty-third-code "a duty away from 0.5 adds the third code that a conversion can count" -body {
    set even [figures [lindex [post [readings 125 690.9]] 1]]
    set skewed [figures [lindex [post [readings 125 690.9 duty_125 0.6]] 1]]
    list [dict get $even error_c_125] [dict get $skewed error_c_125]
} -result {1 2}

test duty-missing "a log without C's duty at a checked temperature fails" -body {
    lassign [post [string map {"c_duty_60 = 0.5" ""} [readings]]] status output
    list $status [string match "*c_duty_60*" $output]
} -result {1 1}

test readings-order "the readings are found in any order in the log" -body {
    set text "raw_125 = 689.8\nraw_100 = 654.17\nnoise\nraw_60 = 600.5\nraw_25 = 555.46\nraw_m20 = 497.3\n"
    append text "c_duty_60 = 0.5\nc_duty_m20 = 0.5\nc_duty_125 = 0.5\n"
    set got [figures [lindex [post $text] 1]]
    list [dict get $got r1] [dict get $got r2] [dict get $got trim_error_c]
} -result {555.5 654.25 3}

# BAD LOGS
test missing "a log without the 100 C reading" -body {
    post "raw_25 = 555.46\nraw_m20 = 497.3\nraw_60 = 600.5\nraw_125 = 689.8\n"
} -result {1 {trim_cover: the run printed 0 lines 'raw_100 = number', one expected
child process exited abnormally}}

test missing-check "a log without the 60 C reading" -body {
    post "raw_25 = 555.46\nraw_100 = 654.17\nraw_m20 = 497.3\nraw_125 = 689.8\n"
} -result {1 {trim_cover: the run printed 0 lines 'raw_60 = number', one expected
child process exited abnormally}}

test garbled "a reading that is not a number" -body {
    post [readings 25 55x]
} -result {1 {trim_cover: raw_25 = 55x is not a finite positive number
child process exited abnormally}}

test garbled-check "a -20 C reading that is not a number" -body {
    post [readings m20 4.97.3]
} -result {1 {trim_cover: raw_m20 = 4.97.3 is not a finite positive number
child process exited abnormally}}

test infinite "a reading that is not finite" -body {
    post [readings 125 Inf]
} -result {1 {trim_cover: raw_125 = Inf is not a finite positive number
child process exited abnormally}}

test twice "a reading printed twice" -body {
    post "raw_25 = 556\n[readings]"
} -result {1 {trim_cover: the run printed 2 lines 'raw_25 = number', one expected
child process exited abnormally}}

test twice-check "a 125 C reading printed twice" -body {
    post "[readings]raw_125 = 689.8\n"
} -result {1 {trim_cover: the run printed 2 lines 'raw_125 = number', one expected
child process exited abnormally}}

test beyond-counter "a reading beyond the correction's codes fails" -body {
    post [readings 125 9000.2]
} -result {1 {trim_cover: correct: raw must be an integer from 0 to 8191, got "9000"
child process exited abnormally}}

test falling "a 100 C reading below the 25 C reading" -body {
    lindex [post [readings 25 654.17 100 555.46]] 0
} -result 1

test no-figures "a failed log prints no figure" -body {
    lassign [post [readings 60 -600.5]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test no-folder "run outside signoff" -body {
    catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output
    set output
} -result {trim_cover: SIGNOFF_DIR is not set, so this is not a signoff run
child process exited abnormally}

cleanupTests
