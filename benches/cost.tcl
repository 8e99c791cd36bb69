# Cost of 1 us of whole-sensor transient at tt and slow_cold, with the counting chain in each view.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]

set length_ns 1000
set runs {}
foreach corner {tt slow_cold} {
    set sensor::corner $corner
    foreach view {logic transistor} {
        # The settled start's bench load only moves the rail, not the cost,
        # so these runs leave it at zero and skip its own short run.
        set folder [sensor::prepare cost_$view -stop_ns $length_ns -view $view -preload 0]
        set script {cd "$1" && /usr/bin/time -f "cpu %U %S" -o cpu.txt stdbuf -oL ngspice -b "$2" > run.log 2>&1; echo "exit $?"}
        lappend runs $corner $view $folder [open |[list sh -c $script sh $folder $sensor::deck] r]
    }
}

# The run stops before the first conversion is done, so the deck's own
# measures of it fail. Only a failed transient voids a cost run.
puts "corner     view        points   cpu_s  cpu_s_per_us"
foreach {corner view folder channel} $runs {
    set text [sensor::finish $channel $folder -own]
    foreach pattern [lrange $sensor::failures 1 end] {
        if {[regexp $pattern $text line]} {
            error "cost: the $view run at $corner failed: [string trim $line]"
        }
    }
    if {![regexp {(?n)^\s*Accepted timepoints\s*=\s*(\d+)} $text -> points]} {
        error "cost: the $view run at $corner printed no count of accepted points"
    }
    set file [open [file join $folder cpu.txt]]
    set times [read $file]
    close $file
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $times -> user system]} {
        error "cost: no CPU time for the $view run at $corner"
    }
    set seconds [expr {$user + $system}]
    puts [format "%-10s %-10s %7d %7.1f %13.1f" $corner $view $points $seconds [expr {$seconds * 1000.0 / $length_ns}]]
}
