# Trim words of one mismatch sample from the readings of benches/trim_cover.sp,
# after each run under signoff, and the error that they leave at -20, 60 and
# 125 C. A trim reading is the mean of four raw codes, so each is taken to the
# nearest quarter LSB, as the counter would average it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
source [file join $root benches measure.tcl]

proc fail {message} {
    puts stderr "trim_cover: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set, so this is not a signoff run"
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {open $log} file]} {
    fail "no run log: $file"
}
set text [read $file]
close $file

proc figure {text name} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        fail "the run printed [expr {[llength $found] / 2}] lines '$name = number', one expected"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        fail "$name = $value is not a finite positive number"
    }
    return $value
}

# READINGS
set raw_25 [figure $text raw_25]
set raw_100 [figure $text raw_100]
set checked {m20 -20 60 60 125 125}
set raws [dict create]
foreach {name temp} $checked {
    dict set raws $name [figure $text raw_$name]
}

# TWO-POINT TRIM
set r1 [expr {round($raw_25 * 4) / 4.0}]
set r2 [expr {round($raw_100 * 4) / 4.0}]
if {[catch {tsense::trim2 $r1 $r2} words]} {
    fail $words
}
set margins [tsense::margins $words]

# TRIMMED ERROR
# A single conversion counts one of the codes that C's phase at the opening
# can give around raw (measure::code_phases), so each temperature takes the
# worst of them.
set errors [dict create]
foreach {name temp} $checked {
    set duty [figure $text c_duty_$name]
    if {[catch {measure::code_phases [dict get $raws $name] $duty} codes]} {
        fail $codes
    }
    set worst 0
    foreach code [dict keys $codes] {
        if {[catch {tsense::correct $code [dict get $words offset] [dict get $words gain] \
                [dict get $words curve]} reading]} {
            fail $reading
        }
        set worst [expr {max($worst, abs($reading - $temp))}]
    }
    dict set errors $name $worst
}

puts "span_lsb = [format %.4f [expr {$raw_100 - $raw_25}]]"
puts "r1 = $r1"
puts "r2 = $r2"
foreach word {gain offset curve} {
    puts "${word}_word = [dict get $words $word]"
    puts "${word}_margin_lsb = [dict get $margins $word]"
}
dict for {name error} $errors {
    puts "error_c_$name = $error"
}
puts "trim_error_c = [tcl::mathfunc::max {*}[dict values $errors]]"
