package require tcltest
namespace import ::tcltest::*

# Run folders of benches/sensor.tcl and the settled start's preload. The
# folders are written for tt under build/convert, as `make convert` writes
# them; the rail load runs here are small stand-in decks, not the real one.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches sensor.tcl]
set sensor::corner tt

set work [file join $root build tests sensor]
file delete -force $work
file mkdir [file join $work benches]
file copy [file join $root benches slot.sh] [file join $work benches slot.sh]

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A stand-in for benches/rail_load.cir under another root, printing $line
proc standin {line} {
    set file [open [file join $::work benches rail_load.cir] w]
    puts $file "stand-in rail load\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n$line\n.endc\n.end"
    close $file
}

proc with_root {script} {
    set saved $sensor::root
    set sensor::root $::work
    try {
        uplevel 1 $script
    } finally {
        set sensor::root $saved
    }
}

test preload-bad-value {a -preload that is neither auto nor a number is refused before any folder is written} -body {
    set folder [file join [dict get [sensor::setting] dir] test_preload_bad]
    file delete -force $folder
    set caught [catch {sensor::prepare test_preload_bad -preload lots} message]
    list $caught $message [file exists $folder]
} -result {1 {sensor::prepare: -preload takes auto or uA, got "lots"} 0}

test preload-power-up-given {a preload with a start from power-up is refused before any folder is written} -body {
    set folder [file join [dict get [sensor::setting] dir] test_preload_power_given]
    file delete -force $folder
    set caught [catch {sensor::prepare test_preload_power_given -settled 0 -preload 3} message]
    list $caught $message [file exists $folder]
} -result {1 {sensor::prepare: -preload applies only to a settled start} 0}

test preload-power-up {a start from power-up carries no preload} -body {
    set folder [sensor::prepare test_preload_power -settled 0]
    regexp -all -line {^\.param preload=0$} [slurp [file join $folder run.spice]]
} -result 1

test preload-given {a number is written as the preload in uA} -body {
    set folder [sensor::prepare test_preload_given -preload -2.5]
    regexp -all -line {^\.param preload=-2\.5u$} [slurp [file join $folder run.spice]]
} -result 1

test preload-auto-left-open {a settled start leaves the preload to sensor::preload} -body {
    set folder [sensor::prepare test_preload_auto]
    regexp -line {^\.param preload=} [slurp [file join $folder run.spice]]
} -result 0

test preload-measured {sensor::preload runs the rail load deck and appends its figure} -body {
    set folder [sensor::prepare test_preload_measured]
    standin {echo "preload_ua = 3.25"}
    with_root {sensor::preload [list $folder]}
    regexp -all -line {^\.param preload=3\.2500u$} [slurp [file join $folder run.spice]]
} -result 1

test preload-kept {a folder that has its preload is not run again} -body {
    set folder [sensor::prepare test_preload_kept -preload 1]
    file delete -force [file join $folder rail_load.log]
    standin {echo "preload_ua = 9"}
    with_root {sensor::preload [list $folder]}
    list [file exists [file join $folder rail_load.log]] \
        [regexp -all -line {^\.param preload=} [slurp [file join $folder run.spice]]]
} -result {0 1}

test preload-missing-figure {a rail load run that prints no figure fails and leaves run.spice as it was} -body {
    set folder [sensor::prepare test_preload_missing]
    set before [slurp [file join $folder run.spice]]
    standin {echo "nothing here"}
    set caught [catch {with_root {sensor::preload [list $folder]}} message]
    list $caught $message [expr {[slurp [file join $folder run.spice]] eq $before}]
} -result {1 {sensor: the run printed no preload_ua} 1}

test preload-failed-run {a rail load run that ngspice cannot read fails} -body {
    set folder [sensor::prepare test_preload_failed]
    set file [open [file join $::work benches rail_load.cir] w]
    puts $file "broken\nX1 a b nosuchcell\n.end"
    close $file
    set caught [catch {with_root {sensor::preload [list $folder]}} message]
    list $caught [string match {sensor: ngspice*rail_load.log*} $message]
} -result {1 1}

# BLOCK RUN FOLDERS
test block-folder-includes "a block folder's run.spice holds the header, the cells, the kit's standard cells, the levels and the lines, in order" -body {
    set folder [sensor::block_folder [sensor::setting] test_block {ldo ring_wires} {".param vref_run={vref+0.005}"}]
    set lines [split [string trim [slurp [file join $folder run.spice]]] \n]
    list [llength $lines] [regexp {header\.spice$} [lindex $lines 1]] [regexp {cells\.spice$} [lindex $lines 2]] \
        [regexp {sg13g2_stdcell\.spice$} [lindex $lines 3]] [regexp {spice/ldo\.spice$} [lindex $lines 4]] \
        [regexp {spice/ring_wires\.spice$} [lindex $lines 5]] [lindex $lines 6] \
        [file exists [file join $folder .spiceinit]]
} -result {7 1 1 1 1 1 {.param vref_run={vref+0.005}} 1}

test block-folder-no-kit "a kit without its standard cells fails and writes no folder" -body {
    set saved $env(PDK_ROOT)
    set setting [sensor::setting]
    set env(PDK_ROOT) [file join $work nokit]
    try {
        set caught [catch {sensor::block_folder $setting test_block_nokit {ldo}} message]
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $caught [string match "*standard cells are missing*" $message] \
        [file exists [file join [dict get $setting dir] test_block_nokit]]
} -result {1 1 0}

# HEADER OF A RUN OUTSIDE SIGNOFF
test setting-unchanged "a second setting leaves the header and the cells that runs may be reading untouched" -body {
    set setting [sensor::setting]
    foreach key {header netlist} {
        file mtime [dict get $setting $key] 1000
    }
    set again [sensor::setting]
    list [file mtime [dict get $again header]] [file mtime [dict get $again netlist]]
} -result {1000 1000}

# TRIM PINS
# gain 776 = 01100001000, offset 2088 = 00100000101000, curve -179 = 1101001101
proc pin_bits {text pin width} {
    set bits ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        if {![regexp -line "^A_$pin$bit $pin$bit (pullup|pulldown)\$" $text -> level]} {
            return "no $pin$bit"
        }
        append bits [expr {$level eq "pullup" ? 1 : 0}]
    }
    return $bits
}

test trim-pins-given "a part's words drive the pins, most significant bit first, the curve in two's complement" -body {
    set text [slurp [file join [sensor::prepare test_trim_given -trim {776 2088 -179}] run.spice]]
    list [pin_bits $text trim_gain 11] [pin_bits $text trim_offset 14] [pin_bits $text trim_curve 10]
} -result {01100001000 00100000101000 1101001101}

test trim-pins-nominal "no words give the nominal words of trim/nominal.tcl" -body {
    set text [slurp [file join [sensor::prepare test_trim_nominal] run.spice]]
    set curve [pin_bits $text trim_curve 10]
    list [expr "0b[pin_bits $text trim_gain 11]"] [expr "0b[pin_bits $text trim_offset 14]"] \
        [expr {"0b$curve" - ([string index $curve 0] ? 1024 : 0)}]
} -result [sensor::nominal_words]

foreach {name words message} {
    gain-high {2048 2000 -145} {the gain word must be an integer from 1 to 2047, got "2048"}
    gain-zero {0 2000 -145} {the gain word must be an integer from 1 to 2047, got "0"}
    offset-negative {844 -1 -145} {the offset word must be an integer from 0 to 16383, got "-1"}
    curve-low {844 2000 -513} {the curve word must be an integer from -512 to 511, got "-513"}
    curve-text {844 2000 low} {the curve word must be an integer from -512 to 511, got "low"}
    two-words {844 2000} {the trim words are three integers, gain offset curve, got "844 2000"}
    fraction {844.5 2000 -145} {the gain word must be an integer from 1 to 2047, got "844.5"}
} {
    test trim-refused-$name "words out of range are refused before any folder is written" -body {
        set folder [file join [dict get [sensor::setting] dir] test_trim_bad]
        file delete -force $folder
        set caught [catch {sensor::prepare test_trim_bad -trim $words} text]
        list $caught $text [file exists $folder]
    } -result [list 1 "sensor: $message" 0]
}

# PLUSARGS
test plusargs-passed "plusargs follow the run length in the control's sim_args" -body {
    set text [slurp [file join [sensor::prepare test_plusargs -plusargs {+trace=build/tests/sensor/trace.txt +quiet}] run.spice]]
    regexp -line {sim_args=\[\S+ "\+conversions=1" "\+trace=build/tests/sensor/trace.txt" "\+quiet"\]} $text
} -result 1

test plusargs-refused "a word that is not a plusarg is refused before any folder is written" -body {
    set folder [file join [dict get [sensor::setting] dir] test_plusargs_bad]
    file delete -force $folder
    set caught [catch {sensor::prepare test_plusargs_bad -plusargs {trace=a}} text]
    list $caught $text [file exists $folder]
} -result {1 {sensor::prepare: -plusargs takes +name or +name=value words, got "trace=a"} 0}

# FAILED RUNS
# A line that ngspice starts with Error voids the run, wherever it stands.
test failure-error-line "an Error line in the log is a failed run" -body {
    set folder [file join $work failed_log]
    file mkdir $folder
    set file [open [file join $folder run.log] w]
    puts $file "Circuit: x\nError: unknown subckt: xcore\nTSENSE done t_ns=1 raw=1 temp=1"
    close $file
    set channel [open "|echo {exit 0}"]
    list [catch {sensor::finish $channel $folder} message] $message
} -result [list 1 "sensor: ngspice failed on [file join $work failed_log run.log]: Error: unknown subckt: xcore"]

test failure-errors-word "a line that only starts with the letters of Error is not one" -body {
    set folder [file join $work errors_log]
    file mkdir $folder
    set file [open [file join $folder run.log] w]
    puts $file "Circuit: x\nErrors counted: none"
    close $file
    set channel [open "|echo {exit 0}"]
    catch {sensor::finish $channel $folder}
} -result 0

cleanupTests
