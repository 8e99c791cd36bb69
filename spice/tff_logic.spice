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
ABRIDGE [CK CLR] [clock clear] tff_to_digital
ATOGGLE toggle tff_high
ASET preset tff_low
AFLOP toggle clock preset clear state state_b tff_flop
AOUT [state state_b] [Q QB] tff_to_analog

* DELAYS
* Clock to output is 305 ps, the slowest of the transistor cell: its rising
* Q at slow_cold and 125 C, with the next tff and an output NOR on QB as in
* the counter. That run's QB took at most 219 ps. Clear to output is 209 ps,
* the rising QB of the same run. Each is 1 ps in the input bridge, half of
* the 120 ps output ramp and the rest in the flop. The ramp is about the
* transistor QB's edge (84 to 142 ps from 10 to 90 %).
.model tff_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tff_high d_pullup load=0
.model tff_low d_pulldown load=0
.model tff_flop d_tff clk_delay=243p reset_delay=147p rise_delay=1p fall_delay=1p ic=0
.model tff_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=120p t_fall=120p
.ends
