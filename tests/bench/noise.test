package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches sensor.tcl]
source [file join $root benches noise.tcl]

# A three-stage ring with its taps after the first stage, one device line
# continued, and a second cell after it
set ring {* a comment
.subckt ring3 EN OUTP OUTN VRING VSS
XP0 OUTP x2 VRING VRING sg13_lv_pmos w=0.3u
+ l=0.13u ng=1 m=1
XN0 OUTP x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 OUTN OUTP VRING VRING sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN1 OUTN OUTP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 x2 OUTN VRING VRING sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN2 x2 OUTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XC2 x2 VSS cap_cmim w=1.83e-6 l=1.83e-6 m=1
XD2 VSS x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt other A B
R1 A B 1k
.ends
}

# OPEN STAGE
test open-ports "the copy takes IN and the stage's output as its last ports" -body {
    lindex [split [noise::open_stage $ring ring3] \n] 0
} -result {.subckt ring3_open EN OUTP OUTN VRING VSS IN x2}

test open-gates "only the gates of the stage after OUTN move to IN" -body {
    lsearch -all -inline -regexp [split [noise::open_stage $ring ring3] \n] {^X\S+ \S+ IN }
} -result {{XP2 x2 IN VRING VRING sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1} {XN2 x2 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1}}

test open-keeps-devices "every device stays, with the continued line joined" -body {
    set lines [split [string trim [noise::open_stage $ring ring3]] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {10 {XP0 OUTP x2 VRING VRING sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1} .ends}

test open-stacked "a stacked stage's output is the net that joins the stacks" -body {
    set stacked {.subckt ring_s EN OUTP OUTN VRING VSS
XPa p3 OUTN VRING VRING sg13_lv_pmos w=0.6u l=0.35u
XPb s4 OUTN p3 VRING sg13_lv_pmos w=0.6u l=0.35u
XNb s4 OUTN n3 VSS sg13_lv_nmos w=0.3u l=0.35u
XNa n3 OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.35u
.ends}
    lindex [split [noise::open_stage $stacked ring_s] \n] 0
} -result {.subckt ring_s_open EN OUTP OUTN VRING VSS IN s4}

test open-missing-cell "a cell that the netlist lacks" -body {
    noise::open_stage $ring ring9
} -returnCodes error -result {noise: the netlist has no .subckt ring9}

test open-no-ends "a cell with no .ends" -body {
    noise::open_stage ".subckt ring3 EN OUTP OUTN VRING VSS\nXP0 a b c d sg13_lv_pmos" ring3
} -returnCodes error -result {noise: .subckt ring3 has no .ends}

test open-no-tap "a cell with no OUTN port" -body {
    noise::open_stage ".subckt other A B\nR1 A B 1k\n.ends" other
} -returnCodes error -result {noise: other must have the port OUTN and no port IN, has A B}

test open-no-stage "no device takes its gate from OUTN" -body {
    noise::open_stage ".subckt r EN OUTP OUTN VRING VSS\nXP0 OUTN OUTP VRING VRING sg13_lv_pmos\n.ends" r
} -returnCodes error -result {noise: no PMOS and NMOS of r take their gate from OUTN}

test open-two-outputs "two nets join the stacks" -body {
    noise::open_stage ".subckt r EN OUTP OUTN VRING VSS
XP0 a OUTN b VRING sg13_lv_pmos
XN0 a OUTN b VSS sg13_lv_nmos
.ends" r
} -returnCodes error -result {noise: the stage after OUTN in r has 2 output nets (a b), one expected}

# EDGE SLEW
test slew-equal "equal edges give their own slew" -body {
    format %.6g [noise::edge_slew 2e9 2e9]
} -result 2e+09

test slew-unequal "the slew of the mean square timing error, in both orders" -body {
    list [format %.5g [noise::edge_slew 1e9 3e9]] [format %.5g [noise::edge_slew 3e9 1e9]]
} -result {1.3416e+09 1.3416e+09}

test slew-garbled "a slew that is not a number" -body {
    noise::edge_slew 1e9 fast
} -returnCodes error -result {noise::edge_slew: fall must be a positive slew, got "fast"}

# CONVERSION SIGMA
# 1 mV over 1 V/ns is 1 ps an edge. The window of 128 x 5 ns holds 1280 W
# edges (35.78 ps) and 2560 C edges (50.60 ps), 61.97 ps together, and an
# LSB is 1.25 ns.
test sigma-known "a known case" -body {
    format %.5f [noise::conversion_sigma 1e-3 1e9 1e-3 1e9 5e-9 2.5e-9]
} -result 0.04957

test sigma-scales "twice the noise gives twice the spread" -body {
    format %.5f [noise::conversion_sigma 2e-3 1e9 2e-3 1e9 5e-9 2.5e-9]
} -result 0.09915

test sigma-rings-differ "W's noise and C's noise are not interchangeable" -body {
    list [format %.5f [noise::conversion_sigma 3e-3 1e9 1e-3 1e9 5e-9 2.5e-9]] \
        [format %.5f [noise::conversion_sigma 1e-3 1e9 3e-3 1e9 5e-9 2.5e-9]]
} -result {0.09493 0.12476}

test sigma-zero-slew "a zero slew is refused" -body {
    noise::conversion_sigma 1e-3 0 1e-3 1e9 5e-9 2.5e-9
} -returnCodes error -result {noise::conversion_sigma: slew_w must be a positive number, got "0"}

# FIGURES OF A RUN
set log "t_w = 5e-09\nt_c = 2.5e-09\nslew_w_rise = 1e9\nslew_w_fall = 1e9\nslew_c_rise = 1e9\nslew_c_fall = 1e9\nnoise_w = 1e-3\nnoise_c = 1e-3\n"

test estimate-known "the known case from a log" -body {
    set figures [noise::estimate $log]
    list [format %.3f [dict get $figures jitter_w_edge_ps]] [format %.5f [dict get $figures noise_estimate_sigma_lsb]]
} -result {1.000 0.04957}

test estimate-missing "a log without C's noise" -body {
    noise::estimate [string map {"noise_c = 1e-3\n" ""} $log]
} -returnCodes error -result {sensor: the run printed no noise_c}

test estimate-empty "a figure printed empty" -body {
    noise::estimate [string map {"noise_w = 1e-3" "noise_w = "} $log]
} -returnCodes error -result {sensor: the run printed no noise_w}

test estimate-negative "a negative slew" -body {
    noise::estimate [string map {"slew_c_fall = 1e9" "slew_c_fall = -1e9"} $log]
} -returnCodes error -result {noise::edge_slew: fall must be a positive slew, got "-1e9"}

cleanupTests
