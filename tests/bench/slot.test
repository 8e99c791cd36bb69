package require tcltest
namespace import ::tcltest::*

# benches/slot.sh, the machine's slots for whole-sensor processes

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set slot [file join $root benches slot.sh]
set work [file join $root build tests slot]
file delete -force $work
file mkdir $work

test slot-usage {a call with no command is refused with its usage} -body {
    set caught [catch {exec sh $slot $work} message]
    list $caught [string match {slot.sh: usage:*} $message]
} -result {1 1}

test slot-bad-count {a slot count that is not a positive integer is refused and nothing runs} -body {
    set marker [file join $work ran]
    file delete -force $marker
    set caught [catch {exec env TSENSE_SLOTS=0 sh $slot $work touch $marker} message]
    list $caught $message [file exists $marker]
} -result {1 {slot.sh: TSENSE_SLOTS must be a count of at least 1, got "0"} 0}

test slot-status {the command's exit status is passed on} -body {
    set caught [catch {exec sh $slot $work sh -c {exit 3}} message options]
    list $caught [lindex [dict get $options -errorcode] 2]
} -result {1 3}

test slot-output {the command runs with its arguments and output} -body {
    exec sh $slot $work echo one two
} -result {one two}

# Two commands of one second each through the pool, with the environment
# given; returns the order of their start and end lines.
proc pair {pool environment} {
    set log [file join $::work order.txt]
    file delete -force $log
    set script {echo "start $1" >> "$2"; sleep 1; echo "end $1" >> "$2"}
    set channels {}
    foreach name {a b} {
        lappend channels [open |[list env {*}$environment sh $::slot $pool sh -c $script sh $name $log] r]
    }
    foreach channel $channels {
        read $channel
        close $channel
    }
    set file [open $log]
    set lines [split [string trim [read $file]] \n]
    close $file
    return [lmap line $lines {lindex $line 0}]
}

test slot-one-core {with one slot, two commands run one after the other} -body {
    pair [file join $work one] TSENSE_SLOTS=1
} -result {start end start end}

# Every CI machine has at least two cores.
test slot-omp {OMP_NUM_THREADS=1, as signoff sets it, does not shrink the pool to one slot} -body {
    pair [file join $work omp] OMP_NUM_THREADS=1
} -result {start start end end}

cleanupTests
