# Trim words of one mismatch sample from the readings of benches/trim_cover.sp,
# after each run under signoff. A trim reading is the mean of four raw codes,
# so each is taken to the nearest quarter LSB, as the counter would average it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]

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
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name = $value is not a positive number"
    }
    return $value
}

set raw_25 [figure $text raw_25]
set raw_100 [figure $text raw_100]

# TWO-POINT TRIM
set r1 [expr {round($raw_25 * 4) / 4.0}]
set r2 [expr {round($raw_100 * 4) / 4.0}]
if {[catch {tsense::trim2 $r1 $r2} words]} {
    fail $words
}
set margins [tsense::margins $words]

puts "span_lsb = [format %.4f [expr {$raw_100 - $raw_25}]]"
puts "r1 = $r1"
puts "r2 = $r2"
foreach word {gain offset curve} {
    puts "${word}_word = [dict get $words $word]"
    puts "${word}_margin_lsb = [dict get $margins $word]"
}
