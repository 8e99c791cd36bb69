#!/usr/bin/env tclsh

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# LOGS
# A run counts only if it reached its closing line, printed once. An error
# says what is wrong with the log.

proc logic::closing {text name} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $found] == 0} {
        error "no closing line \"$name = N\""
    }
    if {[llength $found] > 2} {
        error "more than one closing line \"$name = N\""
    }
    return [lindex $found 1]
}

proc logic::fail_lines {text} {
    return [regexp -all -inline -line {^FAIL .*$} $text]
}

# The testbench prints one FAIL line for each failed check.
proc logic::bench_failures {text} {
    set failures [closing $text failures]
    if {![regexp -line {^(\d+) checks$} $text -> checks] || $checks == 0} {
        error "no check was made"
    }
    set lines [llength [fail_lines $text]]
    if {$lines != $failures} {
        error "$lines FAIL lines against $failures failed checks"
    }
    return $failures
}

# The reset test prints a FAIL line for each unit with an unknown output.
proc logic::reset_unknowns {text} {
    set unknowns [closing $text reset_unknowns]
    if {![regexp -line {^(\d+) samples of \d+ units$} $text -> samples] || $samples == 0} {
        error "no output was sampled"
    }
    if {($unknowns > 0) != ([llength [fail_lines $text]] > 0)} {
        error "$unknowns unknown output bits against [llength [fail_lines $text]] FAIL lines"
    }
    return $unknowns
}

# BUILD AND RUN

proc logic::fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc logic::slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc logic::compile {dir top sources} {
    set image [file join $dir $top.vvp]
    set log [file join $dir $top.compile.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& $log}]} {
        fail "$top does not compile:\n[string trimright [slurp $log]]"
    }
    set warnings [string trim [slurp $log]]
    if {$warnings ne ""} {
        puts $warnings
    }
    return $image
}

# Runs one image and returns its log, or stops on a failed run.
proc logic::run {dir name image args} {
    set log [file join $dir $name.log]
    set status 0
    if {[catch {exec vvp -n $image {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set text [slurp $log]
    if {$status != 0} {
        set tail [join [lrange [split [string trimright $text] \n] end-5 end] \n]
        fail "$name ended with status $status before its closing line (log $log):\n$tail"
    }
    return $text
}

proc logic::main {} {
    variable root
    global env
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir [file normalize $env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic_bench]
    }
    file mkdir $dir

    set rtl [file join $root rtl tsense_ctrl.sv]
    set model [file join $root model tsense_model.sv]
    set params [file join $root model params tt.txt]
    set bench [file join $root benches logic_tb.sv]
    set reset [file join $root benches logic_reset_tb.sv]
    foreach path [list $rtl $model $params $bench $reset] {
        if {![file isfile $path]} {
            fail "$path is missing"
        }
    }

    set bench_image [compile $dir logic_tb [list $rtl $model $bench]]
    set reset_image [compile $dir logic_reset_tb [list $rtl $reset]]

    # The control at its fastest clock and at its slowest
    set failures 0
    foreach mhz {50 25} {
        set name logic_tb_${mhz}mhz
        set text [run $dir $name $bench_image +model_params=$params +clock_mhz=$mhz]
        if {[catch {bench_failures $text} count]} {
            fail "$name: $count (log [file join $dir $name.log])"
        }
        foreach line [fail_lines $text] {
            puts "$mhz MHz: $line"
        }
        regexp -line {^(\d+) checks$} $text -> checks
        puts "testbench at $mhz MHz: $checks checks, $count failed"
        incr failures $count
    }

    set text [run $dir logic_reset_tb $reset_image]
    if {[catch {reset_unknowns $text} unknowns]} {
        fail "logic_reset_tb: $unknowns (log [file join $dir logic_reset_tb.log])"
    }
    foreach line [fail_lines $text] {
        puts "reset test: $line"
    }

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
