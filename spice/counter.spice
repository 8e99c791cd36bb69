.subckt counter C OPEN CLOSED COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6
+ COUNT7 COUNT8 COUNT9 COUNT10 COUNT11 OVF VDD VSS

* CONTROL INVERTERS
XICLOSED CLOSED closed_b VDD VSS counter_inv_wide
XIOPEN OPEN clear VDD VSS counter_inv_wide

* GATE ON C
* Transparent until CLOSED, so the gated level tracks C up to the opening and
* freezes at whatever level C has at the closing. Its hold is delayed by about
* the latch's own loop delay, so that a C edge just ahead of CLOSED is kept
* and the closing falls close to the CLOSED edge itself.
XCLOSELATE1 closed_b closed_late VDD VSS counter_inv
XCLOSELATE2 closed_late closed_late_b VDD VSS counter_inv
XGATE C closed_late_b closed_late gated gated_b VDD VSS counter_latch

* LEVEL AT THE OPENING
* Sampled from C by a latch timed like the gate, so the opening and the
* closing have the same aperture. Every edge of the gated level after it
* toggles first, so the code counts C edges exactly whichever level C has at
* the opening.
XOPENLATE1 clear open_late VDD VSS counter_inv
XOPENLATE2 open_late open_late_b VDD VSS counter_inv
XSTART C open_late_b open_late start start_b VDD VSS counter_latch
XPASS1 first gated start_b start VDD VSS counter_pass
XPASS2 first gated_b start start_b VDD VSS counter_pass
XFIRST first first_ck VDD VSS counter_inv

* LATE CLEAR
* The stages are released about 200 ps after the opening, once the first bit
* has settled, so that a C edge just ahead of the opening cannot clock them.
XHOLD1 open_late hold1 VDD VSS counter_inv_slow
XHOLD2 hold1 hold2 VDD VSS counter_inv_slow
XHOLD3 hold2 hold3 VDD VSS counter_inv_slow
XHOLD4 hold3 open_count VDD VSS counter_inv_slow
XCLEAR open_count clear_count VDD VSS counter_inv_wide

* RIPPLE STAGES
* Each stage toggles when the one below falls, on the rising edge of its QB.
XBIT1 first_ck clear_count q1 q1_b VDD VSS tff
XBIT2 q1_b clear_count q2 q2_b VDD VSS tff
XBIT3 q2_b clear_count q3 q3_b VDD VSS tff
XBIT4 q3_b clear_count q4 q4_b VDD VSS tff
XBIT5 q4_b clear_count q5 q5_b VDD VSS tff
XBIT6 q5_b clear_count q6 q6_b VDD VSS tff
XBIT7 q6_b clear_count q7 q7_b VDD VSS tff
XBIT8 q7_b clear_count q8 q8_b VDD VSS tff
XBIT9 q8_b clear_count q9 q9_b VDD VSS tff
XBIT10 q9_b clear_count q10 q10_b VDD VSS tff
XBIT11 q10_b clear_count q11 q11_b VDD VSS tff

* OVERFLOW FLAG
* Its clock is gated off by its own output, so a second wrap cannot clear it.
* Node names are not case sensitive, so the flag's own net must not be
* called ovf, which is the port OVF.
XOVFCK q11 overflow overflow_ck VDD VSS counter_nor2
XOVF overflow_ck clear_count overflow overflow_b VDD VSS tff

* OUTPUTS
* Held low until CLOSED, so the long output wires do not switch while counting.
XOUT0 first_ck closed_b COUNT0 VDD VSS counter_out
XOUT1 q1_b closed_b COUNT1 VDD VSS counter_out
XOUT2 q2_b closed_b COUNT2 VDD VSS counter_out
XOUT3 q3_b closed_b COUNT3 VDD VSS counter_out
XOUT4 q4_b closed_b COUNT4 VDD VSS counter_out
XOUT5 q5_b closed_b COUNT5 VDD VSS counter_out
XOUT6 q6_b closed_b COUNT6 VDD VSS counter_out
XOUT7 q7_b closed_b COUNT7 VDD VSS counter_out
XOUT8 q8_b closed_b COUNT8 VDD VSS counter_out
XOUT9 q9_b closed_b COUNT9 VDD VSS counter_out
XOUT10 q10_b closed_b COUNT10 VDD VSS counter_out
XOUT11 q11_b closed_b COUNT11 VDD VSS counter_out
XOUTOVF overflow_b closed_b OVF VDD VSS counter_out
.ends

* STATIC LATCH
* Q follows D while EN is high (ENB low) and holds otherwise.
.subckt counter_latch D EN ENB Q QB VDD VSS
XNIN store EN D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPIN store ENB D VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPQB QB store VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNQB QB store VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPQ Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNQ Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNFB store ENB Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPFB store EN Q VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

* TRANSMISSION GATE
.subckt counter_pass Y A ON ONB VDD VSS
XN Y ON A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP Y ONB A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

* GATES
.subckt counter_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt counter_inv_wide A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

.subckt counter_inv_slow A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends

* OUTPUT DRIVER
* A NOR2 of its own name, so that the whole-sensor benches can take it in a
* logic view.
.subckt counter_out A B Y VDD VSS
XPA mid A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPB Y B mid VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt counter_nor2 A B Y VDD VSS
XPA mid A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPB Y B mid VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
