#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config benches/crossings.toml
set out build/crossings
set benches {ring_pair ldo_loop ldo_start ldo_psr tff_toggle counter_parity window_len}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

if {$argc != 0} {
    fail "takes no arguments, got \"$argv\""
}

# CONFIGURATION
# The [[spec]] rows of a configuration and of every file that it includes,
# and the corners that the configuration itself adds. Only the plain
# key = value lines of these files are read.
proc read_config {path rows_name corners_name {top 1}} {
    upvar $rows_name rows $corners_name corners
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set table ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows [dict create]
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim [regsub {\s+#.*$} $value ""] \"]
        if {$table eq "" && $key eq "include"} {
            read_config $value rows corners 0
        } elseif {$table eq "spec" && $key in {name figure min max unit}} {
            lset rows end [dict replace [lindex $rows end] $key $value]
        } elseif {$top && $table eq "corner" && $key eq "name"} {
            lappend corners $value
        }
    }
}

set rows {}
set corners {}
read_config $config rows corners
if {[llength $corners] == 0} {
    fail "$config adds no corners"
}

proc limit {row} {
    set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$min ne "" && $max ne ""} {
        return [expr {$min == $max ? "exactly $min" : "$min to $max"}]
    }
    return [expr {$min ne "" ? "at least $min" : "at most $max"}]
}

proc met {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# RUNS
# counter_parity starts two ngspice processes a run, so its corners run one
# at a time to keep to two processes.
file delete -force $out
file mkdir $out
set time_script {TIMEFORMAT='cpu_seconds %U %S'; time signoff sim "$@"}
foreach bench $benches {
    set jobs [expr {$bench eq "counter_parity" ? 1 : 2}]
    set log [file join $out $bench.log]
    puts "== signoff sim $config $bench --corner [join $corners ,] -j $jobs --out $out/$bench"
    set status($bench) 0
    if {[catch {exec bash -c $time_script bash $config $bench --corner [join $corners ,] \
            -j $jobs --out $out/$bench |& tee $log >@ stdout} message options]} {
        set status($bench) [lindex [dict get $options -errorcode] end]
    }
}

# FIGURES AGAINST THE ROWS
set failures {}
set misses 0
set cpu_total 0.0
foreach bench $benches {
    set values [dict create]
    set csv [file join $out $bench spec values.csv]
    if {[file isfile $csv]} {
        set file [open $csv]
        foreach line [lrange [split [string trim [read $file]] \n] 1 end] {
            lassign [split $line ,] name corner value
            dict set values $name $corner $value
        }
        close $file
    }
    set file [open [file join $out $bench.log]]
    set log [read $file]
    close $file
    set verdicts [dict create]
    foreach {-> name verdict} [regexp -all -line -inline {^row (\w+), (\w+) on the} $log] {
        dict set verdicts $name $verdict
    }
    if {[regexp -line {^cpu_seconds ([0-9.]+) ([0-9.]+)$} $log -> user system]} {
        set cpu [expr {$user + $system}]
        set cpu_total [expr {$cpu_total + $cpu}]
    } else {
        set cpu ""
        lappend failures "$bench: no CPU time in $out/$bench.log"
    }

    puts "\n== $bench ([format %.1f [expr {$cpu eq "" ? 0 : $cpu / 60.0}]] core-min)"
    puts "| row | limit | [join $corners { | }] |"
    puts "|---|---|[string repeat ---| [llength $corners]]"
    set judged 0
    set bench_misses 0
    foreach row $rows {
        if {![string match $bench.* [dict get $row figure]]} {
            continue
        }
        incr judged
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? " ([dict get $row unit])" : ""}]
        set cells {}
        set row_misses 0
        foreach corner $corners {
            if {![dict exists $values $name $corner]} {
                lappend cells "missing"
                lappend failures "$bench: no $name at $corner (see $out/$bench/spec/$bench/$corner/run.log)"
                continue
            }
            set value [dict get $values $name $corner]
            if {[met $row $value]} {
                lappend cells "[format %.4g $value] pass"
            } else {
                lappend cells "[format %.4g $value] miss"
                incr row_misses
            }
        }
        puts "| $name$unit | [limit $row] | [join $cells { | }] |"
        if {$row_misses > 0 && [dict exists $verdicts $name] && [dict get $verdicts $name] eq "met"} {
            lappend failures "$bench: $name missed here, but signoff says met"
        }
        if {$row_misses == 0 && [dict exists $verdicts $name] && [dict get $verdicts $name] ne "met"} {
            lappend failures "$bench: $name met here, but signoff says [dict get $verdicts $name]"
        }
        incr bench_misses $row_misses
    }
    if {$judged == 0} {
        lappend failures "$bench: no row judges it"
    }
    if {$status($bench) != 0 && $bench_misses == 0} {
        lappend failures "$bench: signoff sim exited $status($bench) with no missed row"
    }
    incr misses $bench_misses
}

# SUMMARY
puts "\ncrossings: [llength $benches] benches at [llength $corners] corners,\
    $misses missed figures, [format %.1f [expr {$cpu_total / 60.0}]] core-min"
if {[llength $failures] > 0} {
    fail "[llength $failures] failures:\n[join $failures \n]"
}
