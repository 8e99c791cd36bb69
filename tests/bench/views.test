package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches views.tcl]

set work [file join $root build tests views]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

set cells "** cells
.subckt ring_ref EN C VDD VSS
XM1 C EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt tff CK CLR Q QB VDD VSS
XM1 ckb CK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XM2 ckb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt lvl_shift INP INN OUT VDD VSS
XM1 OUT INP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.end
"
set include ".include [file join $root spice tff_logic.spice]"

# TRANSISTOR VIEW
test transistor-copy {the transistor view is an exact copy} -body {
    set in [write cells.spice $cells]
    views::netlist $in [file join $work transistor.spice] transistor
    string equal [slurp [file join $work transistor.spice]] $cells
} -result 1

# LOGIC VIEW
test logic-replaces-tff {only the tff block is replaced, by the include} -body {
    set in [write cells.spice $cells]
    views::netlist $in [file join $work logic.spice] logic
    slurp [file join $work logic.spice]
} -result "** cells
.subckt ring_ref EN C VDD VSS
XM1 C EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
$include
.subckt lvl_shift INP INN OUT VDD VSS
XM1 OUT INP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.end
"

test logic-first-and-last {a tff first in the file, with upper case and continued ports} -body {
    set in [write upper.spice ".SUBCKT tff CK CLR Q
+ QB VDD VSS
XM1 ckb CK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ENDS tff
.subckt tffx A Y
.ends"]
    views::netlist $in [file join $work upper_logic.spice] logic
    slurp [file join $work upper_logic.spice]
} -result "$include
.subckt tffx A Y
.ends"

test logic-include-absolute {the include names an existing absolute path} -body {
    set in [write cells.spice $cells]
    views::netlist $in [file join $work logic.spice] logic
    regexp -line {^\.include (\S+)$} [slurp [file join $work logic.spice]] -> path
    list [file pathtype $path] [file isfile $path]
} -result {absolute 1}

# BAD INPUT
test missing-input {a missing netlist fails and writes nothing} -body {
    file delete -force [file join $work none.spice]
    catch {views::netlist [file join $work absent.spice] [file join $work none.spice] logic} message
    list $message [file exists [file join $work none.spice]]
} -match glob -result {{*absent.spice is missing} 0}

test unknown-view {an unknown view fails and writes nothing} -body {
    set in [write cells.spice $cells]
    file delete -force [file join $work none.spice]
    catch {views::netlist $in [file join $work none.spice] behavioural} message
    list $message [file exists [file join $work none.spice]]
} -match glob -result {{*unknown view "behavioural"*} 0}

test no-tff {a logic view of a netlist without a tff fails} -body {
    set in [write plain.spice ".subckt tffx A Y\n.ends\n.subckt ring_ref EN C VDD VSS\n.ends\n"]
    file delete -force [file join $work none.spice]
    catch {views::netlist $in [file join $work none.spice] logic} message
    list $message [file exists [file join $work none.spice]]
} -match glob -result {{*holds no .subckt tff*} 0}

test two-tffs {a logic view of a netlist with two tff blocks fails} -body {
    set in [write twice.spice "$cells\n.subckt tff CK CLR Q QB VDD VSS\n.ends\n"]
    file delete -force [file join $work none.spice]
    catch {views::netlist $in [file join $work none.spice] logic} message
    list $message [file exists [file join $work none.spice]]
} -match glob -result {{*holds 2 .subckt tff blocks*} 0}

test two-tffs-transistor {the transistor view copies even two tff blocks as they are} -body {
    set text "$cells\n.subckt tff CK CLR Q QB VDD VSS\n.ends\n"
    set in [write twice.spice $text]
    views::netlist $in [file join $work twice_copy.spice] transistor
    string equal [slurp [file join $work twice_copy.spice]] $text
} -result 1

test no-ends {a tff block without .ends fails} -body {
    set in [write open.spice ".subckt tff CK CLR Q QB VDD VSS\nXM1 a b c d sg13_lv_nmos\n"]
    views::netlist $in [file join $work none.spice] logic
} -returnCodes error -match glob -result {*has no .ends}

test swapped-ports {a tff with its ports in another order fails} -body {
    set in [write swapped.spice ".subckt tff CLR CK Q QB VDD VSS\n.ends\n"]
    views::netlist $in [file join $work none.spice] logic
} -returnCodes error -match glob -result {*ports*"CLR CK Q QB VDD VSS"*"CK CLR Q QB VDD VSS"*}

test same-file {writing over the input fails and keeps it} -body {
    set in [write cells.spice $cells]
    catch {views::netlist $in $in logic} message
    list $message [string equal [slurp $in] $cells]
} -match glob -result {{*overwrite its own input} 1}

# CODES OF A CLOSING SWEEP
proc sweep {codes {tail "count_errors = 0\n"}} {
    set text "Circuit: counter_parity\n"
    set slot 0
    foreach code $codes {
        incr slot
        append text "slot $slot: code $code edges $code, nearest C edge -30.5 ps from OPEN, 79.6 ps from CLOSED\n"
    }
    return "$text$tail"
}

test codes-known {codes and count errors of every slot} -body {
    views::codes [sweep {8 9 9} "parity_odd = 2\ncount_errors = 1\n"] logic 3
} -result {{1 8 2 9 3 9} 1}

test codes-carriage-return {a slot line after a progress line} -body {
    lindex [views::codes "Reference value : 1.0e-09\rslot 1: code 8 edges 8\ncount_errors = 0\n" logic 1] 0
} -result {1 8}

test codes-missing-slot {a slot left out fails} -body {
    views::codes [string map {"slot 2: code 9 " "slot 4: code 9 "} [sweep {8 9 9}]] logic 3
} -returnCodes error -match glob -result {*no code for slot 2}

test codes-short {fewer slots than the sweep fails} -body {
    views::codes [sweep {8 9}] logic 3
} -returnCodes error -match glob -result {*no code for slot 3}

test codes-extra {more slots than the sweep fails} -body {
    views::codes [sweep {8 9 9 9}] logic 3
} -returnCodes error -match glob -result {*printed 4 codes, expected 3}

test codes-twice {a slot printed twice fails} -body {
    views::codes "[sweep {8}]slot 1: code 9 edges 9\n" logic 1
} -returnCodes error -match glob -result {*slot 1 twice}

test codes-garbled {an unreadable slot line fails} -body {
    views::codes [string map {"code 9 " "code nine "} [sweep {8 9}]] transistor 2
} -returnCodes error -match glob -result {*transistor view printed an unreadable slot line: slot 2: code nine*}

test codes-no-errors {a run without count_errors fails} -body {
    views::codes [sweep {8 9} ""] logic 2
} -returnCodes error -match glob -result {*printed no count_errors}

test mismatches-equal {equal views have no mismatch} -body {
    views::mismatches {1 8 2 9 3 9} {3 9 2 9 1 8}
} -result {}

test mismatches-one {one code off by one in either view} -body {
    list [views::mismatches {1 8 2 9 3 9} {1 8 2 8 3 9}] [views::mismatches {1 8 2 8 3 9} {1 8 2 9 3 9}]
} -result {2 2}

test mismatches-all {every code different} -body {
    views::mismatches {1 8 2 9} {1 9 2 8}
} -result {1 2}

test mismatches-slots {views with different slots fail} -body {
    views::mismatches {1 8 2 9} {1 8 3 9}
} -returnCodes error -match glob -result {*different slots}

file delete -force $work
# DELAYS OF THE LOGIC VIEW
test delays-per-corner {each corner gets its own slowest delays} -body {
    list [views::delay_params slow_cold] [views::delay_params fast_hot]
} -result {{.param tff_clock_delay=305p tff_clear_delay=209p} {.param tff_clock_delay=150p tff_clear_delay=111p}}

test delays-unknown-corner {a corner with no measured delays fails} -body {
    views::delay_params nocorner
} -returnCodes error -match glob -result {*no tff delays for corner "nocorner"*}

cleanupTests
