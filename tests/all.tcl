package require tcltest 2.5

tcltest::configure {*}$argv

set passed 0
set failed 0

# Each file's cleanupTests clears the counts after this hook.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

set here [file dirname [file normalize [info script]]]
foreach file [lsort [glob [file join $here * *.test]]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
