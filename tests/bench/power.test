package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches power.tcl]

set scratch [file join $root build tests power]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

set trim "00011111010010 01101001110 1101101000"
set idle_count "0 000000000000 0"

# A clock of 20 ns, high for 10 ns, with ngspice's few ps of jitter
proc trace_text {} {
    set lines {}
    foreach {time clock} {10135 1 20135 0 30134 1 40134 0 50134 1} {
        lappend lines "in $time $clock 1 1 1 $::trim $::idle_count"
    }
    lappend lines "ready 50134"
    foreach {time clock} {60115 0 70147 1} {
        lappend lines "in $time $clock 1 1 1 $::trim $::idle_count"
    }
    lappend lines "accept 70147" "done 70147 531 25"
    lappend lines "in 75000 1 1 1 1 $::trim 1 000000000101 0"
    lappend lines "finished 90131"
    return "[join $lines \n]\n"
}

# TRACE
test trace-known {a trace gives its edges, outputs and clock} -body {
    set trace [power::read_trace [write trace.txt [trace_text]]]
    list [dict get $trace ready_ps] [dict get $trace accept_ps] [dict get $trace finished_ps] \
        [dict get $trace dones] [dict get $trace period_ps] [dict get $trace high_ps] \
        [llength [dict get $trace inputs]]
} -result {50134 70147 90131 {{70147 531 25}} 20007 9991 8}

test trace-missing {a missing trace fails} -body {
    power::read_trace [file join $scratch none.txt]
} -returnCodes error -match glob -result {power: the control's trace * is missing}

test trace-unknown-bit {an input that is not 0 or 1 fails} -body {
    power::read_trace [write trace.txt [string map {"75000 1 1 1 1" "75000 1 1 x 1"} [trace_text]]]
} -returnCodes error -match glob -result {power: line 11 of * gives en as "x", not 1 bits of 0 and 1}

test trace-short-word {a trim word of the wrong width fails} -body {
    power::read_trace [write trace.txt [string map {"01101001110 " "0110100111 "} [trace_text]]]
} -returnCodes error -match glob -result {power: line 1 of * gives trim_gain as "0110100111", not 11 bits of 0 and 1}

test trace-truncated {an input line cut short fails} -body {
    power::read_trace [write trace.txt "[trace_text]in 95000 1 1 1\n"]
} -returnCodes error -match glob -result {power: line 13 of * is not an input line: in 95000 1 1 1}

test trace-backwards {a line earlier than the one before fails} -body {
    power::read_trace [write trace.txt "[trace_text]in 74000 0 1 1 1 $trim $idle_count\n"]
} -returnCodes error -match glob -result {power: line 13 of * goes back in time: *}

test trace-garbled-kind {a line of no known kind fails} -body {
    power::read_trace [write trace.txt "[trace_text]stopped 95000\n"]
} -returnCodes error -match glob -result {power: line 13 of * is garbled: stopped 95000}

test trace-no-time {a line without a time fails} -body {
    power::read_trace [write trace.txt "[trace_text]ready soon\n"]
} -returnCodes error -match glob -result {power: line 13 of * has no time: ready soon}

test trace-no-done {a trace without done fails} -body {
    power::read_trace [write trace.txt [string map {"done 70147 531 25\n" ""} [trace_text]]]
} -returnCodes error -match glob -result {power: the trace * has no done line}

test trace-garbled-done {a done line without raw and temp fails} -body {
    power::read_trace [write trace.txt [string map {"done 70147 531 25" "done 70147 531"} [trace_text]]]
} -returnCodes error -match glob -result {power: line 10 of * is garbled: done 70147 531}

test trace-no-ready {a trace without ready fails} -body {
    power::read_trace [write trace.txt [string map {"ready 50134\n" ""} [trace_text]]]
} -returnCodes error -match glob -result {power: the trace * has no ready line}

test trace-clock-moves {a clock whose period moves fails} -body {
    power::read_trace [write trace.txt [string map {"in 70147 1" "in 72000 1"} [trace_text]]]
} -returnCodes error -match glob -result {power: the trace's clock period moves from * ps to * ps at * ps}

test trace-empty {an empty trace fails} -body {
    power::read_trace [write trace.txt ""]
} -returnCodes error -match glob -result {power: the trace * has no ready line}

# INTERVAL
set log "t_begin             =  7.403150e-07\ni_vdd               =  -4.236849e-05 from=  7.403150e-07 to=  1.860216e-06\nidd_ua = 44.3304\n"

test interval-known {the i_vdd line gives the interval in ps} -body {
    power::interval $log
} -result {740315 1860216}

test interval-missing {a log without the i_vdd line fails} -body {
    power::interval "idd_ua = 44.3304\n"
} -returnCodes error -result {power: the run's log has no i_vdd line with its interval}

test interval-no-span {an i_vdd line without its span fails} -body {
    power::interval "i_vdd               =  -4.236849e-05\n"
} -returnCodes error -result {power: the run's log has no i_vdd line with its interval}

test interval-reversed {an interval that ends before it starts fails} -body {
    power::interval [string map {"to=  1.860216e-06" "to=  7.0e-07"} $log]
} -returnCodes error -result {power: the current's interval ends at 700000 ps, before its start at 740315 ps}

# POWER REPORT
set report {Annotated 1234 pin activities.
vcd            1234
unannotated     310
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
--------------------------------------------------------------------------------
Sequential           1.10000000e-05 1.00000000e-06 1.00000000e-08 1.20100000e-05  60.1%
Combinational        2.00000000e-06 3.00000000e-06 5.00000000e-09 5.00500000e-06  25.0%
Clock                1.00000000e-06 1.96000000e-06 1.50000000e-10 2.96015000e-06  14.8%
Macro                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
Pad                  0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
--------------------------------------------------------------------------------
Total                1.40000000e-05 5.96000000e-06 1.51500000e-08 1.99751500e-05 100.0%
                              70.1%          29.8%           0.1%
}

test power-known {the Total line's last figure} -body {
    power::total_w $report
} -result 1.99751500e-05

test power-annotated {the pins that the VCD annotated} -body {
    power::annotated $report
} -result 1234

test power-no-total {a report without its Total line fails} -body {
    power::total_w [regsub {(?n)^Total.*$} $report ""]
} -returnCodes error -result {power: the power report has no Total line}

test power-no-report {output without a power report fails} -body {
    power::total_w "Annotated 1234 pin activities.\n"
} -returnCodes error -result {power: no power report in OpenSTA's output}

test power-garbled-total {a Total line with a word for a figure fails} -body {
    power::total_w [string map {"1.99751500e-05 100.0%" "n/a 100.0%"} $report]
} -returnCodes error -result {power: the power report has no Total line}

test power-not-adding {a Total line whose parts do not add up fails} -body {
    power::total_w [string map {"1.99751500e-05 100.0%" "2.99751500e-05 100.0%"} $report]
} -returnCodes error -result {power: the power report's Total line does not add up}

test power-zero {a zero total fails} -body {
    power::total_w [string map {"1.40000000e-05 5.96000000e-06 1.51500000e-08 1.99751500e-05" \
        "0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00"} $report]
} -returnCodes error -result {power: the power report's total is 0.00000000e+00 W}

test power-error {an error of OpenSTA fails} -body {
    power::total_w "Error: power.tcl, 7 cannot open 'x.vcd'.\n$report"
} -returnCodes error -result {power: OpenSTA reported an error: Error: power.tcl, 7 cannot open 'x.vcd'.}

test power-not-annotated {a VCD that annotated no pin fails} -body {
    power::annotated [string map {"Annotated 1234" "Annotated 0"} $report]
} -returnCodes error -result {power: the VCD annotated no pin}

test power-no-vcd {output without the VCD's annotation fails} -body {
    power::annotated [regsub {(?n)^Annotated.*$} $report ""]
} -returnCodes error -result {power: OpenSTA did not annotate the VCD}

# REPLAY OUTPUT
set trace [dict create dones {{70147 531 25}} period_ps 20000]
set replay_text "REPLAY shift ps=3800000\nREPLAY done ps=3870157 raw=531 temp=25\nREPLAY dumped from=3840315 to=3900216"

test replay-known {the replay's report} -body {
    set result [power::read_replay $replay_text $trace]
    power::compare $trace $result
    list [dict get $result shift_ps] [dict get $result from_ps] [dict get $result to_ps] [dict get $result dones]
} -result {3800000 3840315 3900216 {{3870157 531 25}}}

test replay-other-raw {a netlist that gives another raw fails} -body {
    power::compare $trace [power::read_replay [string map {raw=531 raw=530} $replay_text] $trace]
} -returnCodes error -result {power: the netlist gave raw 530, temp 25 against the RTL's raw 531, temp 25}

test replay-other-cycle {a done one cycle late fails} -body {
    power::compare $trace [power::read_replay [string map {3870157 3890157} $replay_text] $trace]
} -returnCodes error -result {power: the netlist raised done 20010 ps from the RTL's cycle}

test replay-no-done {a netlist without done fails} -body {
    power::compare $trace [power::read_replay [regsub {(?n)^REPLAY done.*$} $replay_text ""] $trace]
} -returnCodes error -result {power: the netlist raised no done in the replay}

test replay-unfinished {a replay that did not dump fails} -body {
    power::read_replay [regsub {(?n)^REPLAY dumped.*$} $replay_text ""] $trace
} -returnCodes error -match glob -result {power: the replay did not finish: *}

test replay-error {a netlist that raised error fails} -body {
    power::read_replay "$replay_text\nREPLAY error ps=3900000" $trace
} -returnCodes error -result {power: the netlist raised error at 3900000 ps in the replay}

test replay-garbled {an unreadable replay line fails} -body {
    power::read_replay "$replay_text\nREPLAY done soon" $trace
} -returnCodes error -result {power: unreadable replay line: REPLAY done soon}

# VCD
set vcd_text {$timescale 1ps $end
$scope module control $end
$var wire 1 ! clk $end
$upscope $end
$enddefinitions $end
#3840315
$dumpvars
1!
$end
#3850000
0!
#3860000
1!
}

test vcd-rebased {the dump starts at 0 and ends at the interval's end} -body {
    set path [power::rebase_vcd [write dump.vcd $vcd_text] 3840315 3900216]
    set file [open $path]
    set text [read $file]
    close $file
    join [regexp -all -inline {(?n)^#\d+$} $text]
} -result {#0 #9685 #19685 #59901}

test vcd-other-unit {a dump in another unit fails} -body {
    power::rebase_vcd [write dump.vcd [string map {1ps 1ns} $vcd_text]] 3840315 3900216
} -returnCodes error -match glob -result {power: * is not in ps}

test vcd-early {a change before the interval fails} -body {
    power::rebase_vcd [write dump.vcd $vcd_text] 3850001 3900216
} -returnCodes error -match glob -result {power: * has a change before its start}

# CELL MODELS
set cell {module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire int_fwire_IQ, int_fwire_r, xcr_0;
	not (int_fwire_r, delayed_RESET_B);
	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule}

test cell-flop {a flop loses its specify block, its delayed nets are its pins and its output is delayed} -body {
    lassign [power::cell_module [split $cell \n]] lines blocks sequential
    list $blocks $sequential [lsearch -all -inline -regexp $lines {delayed_D =|buf #|specify}]
} -result [list 1 1 [list "\twire delayed_D = D, delayed_RESET_B = RESET_B, delayed_CLK = CLK;" "\tbuf #0.01 (Q, int_fwire_IQ);"]]

test cell-gate {a gate keeps its zero-delay output} -body {
    lassign [power::cell_module [split "module sg13g2_inv_1 (Y, A);\n\toutput Y;\n\tinput A;\n\tnot (Y, A);\nendmodule" \n]] lines blocks sequential
    list $blocks $sequential [lindex $lines 3]
} -result [list 0 0 "\tnot (Y, A);"]

test cell-open-specify {a specify block without its end fails} -body {
    power::cell_module [split [string map {endspecify ""} $cell] \n]
} -returnCodes error -result {power: a specify block of the kit's cells has no end}

test cell-models-missing {a missing kit folder fails} -body {
    power::cell_models [file join $scratch nokit] [file join $scratch cells.v]
} -returnCodes error -match glob -result {power: the kit's cell Verilog * is missing}

# CURRENT
test current-other-supply {a library at another supply than the run's fails} -body {
    set liberty [write cells.lib "library (cells) {\n  nom_voltage : 1.2;\n}\n"]
    power::current [dict create liberty $liberty] {} {} $scratch 1.14
} -returnCodes error -result {power: the library is characterised at 1.2 V, the run's supply is 1.14 V}

test current-no-netlist {a missing routed netlist fails the replay} -body {
    power::replay [file join $scratch none.v] {} {} $scratch
} -returnCodes error -match glob -result {power: the routed netlist * is missing; run make flow}

# ROUTED DESIGN
# power::routed leaves the judgement of an out-of-date design to flow/run.sh.
test routed-stale {a routed design older than the RTL fails} -setup {
    set work [file join $scratch stale_flow]
    set base [file join $work results ihp-sg13g2 tsense_ctrl base]
    file mkdir $base [file join $work logs ihp-sg13g2 tsense_ctrl base]
    foreach path [list [file join $base 6_final.odb] [file join $base 6_final.v] [file join $base 6_final.spef] \
            [file join $work logs ihp-sg13g2 tsense_ctrl base 5_2_route.log]] {
        set file [open $path w]
        close $file
        file mtime $path [expr {[file mtime [file join $power::root rtl tsense_ctrl.sv]] - 100}]
    }
    set env(TSENSE_FLOW_WORK) $work
} -body {
    list [catch {power::routed} message] [string match "power: flow: the routed design is not usable*older than*" $message]
} -cleanup {
    unset env(TSENSE_FLOW_WORK)
} -result {1 1}

cleanupTests
