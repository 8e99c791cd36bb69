* TFF, LOGIC VIEW
.subckt tff CK CLR Q QB VDD VSS

* INPUT LOAD
* The bridges draw no current, so plain capacitors stand in for the gates of
* the transistor cell. The charge of a full swing over VDD read 2.2 to 2.4 fF
* on CK and 1.2 to 1.4 fF on CLR at tt, slow_cold and fast_hot.
CCK CK VSS 2.3f
CCLR CLR VSS 1.3f

* FLOP
* Node names are not case sensitive, so the digital nodes need names of
* their own (ck would be CK).
ABRIDGE [%vd(CK half) %vd(CLR half)] [clock clear] tff_to_digital
ATOGGLE toggle tff_high
ASET preset tff_low
AFLOP toggle clock preset clear state state_b tff_flop
AOUT [state state_b] [level level_b] tff_to_level

* SUPPLY REFERENCE
* The threshold and the output levels follow the cell's own VDD and VSS, as
* those of the transistor cell do. Levels fixed at the corner's vdd were wrong
* at any other supply, and stayed at full swing while source stepping ramped
* the supply down.
EHALF half VSS VDD VSS 0.5
BQ Q VSS V=V(VDD,VSS)*V(level)
BQB QB VSS V=V(VDD,VSS)*V(level_b)

* DELAYS
* tff_clock_delay and tff_clear_delay are the transistor cell's slowest
* clock-to-output and clear-to-output delays at the run's corner, over -20 and
* 125 C, with the next tff and an output NOR on QB as in the counter. The
* bench sets them from the table in benches/views.tcl (305 and 209 ps at
* slow_cold, 150 and 111 ps at fast_hot). One figure for every corner would
* not do: with slow_cold's 305 ps at fast_hot, the window divider's eight
* stages took 2.4 ns, and at -20 C the closing flop, which then sampled half
* a W period (3.1 ns) later, missed the last count and the window grew by one
* period. Each delay
* is 1 ps in the input bridge, half of the 120 ps output ramp and the rest in
* the flop. The ramp is about the transistor QB's edge (84 to 142 ps from 10
* to 90 %).
.model tff_to_digital adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model tff_high d_pullup load=0
.model tff_low d_pulldown load=0
.model tff_flop d_tff clk_delay={tff_clock_delay-61p} reset_delay={tff_clear_delay-61p} rise_delay=1p fall_delay=1p ic=0
.model tff_to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=120p t_fall=120p
.ends
