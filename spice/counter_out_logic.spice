* COUNTER OUTPUT DRIVER, LOGIC VIEW
.subckt counter_out A B Y VDD VSS

* INPUT LOAD
* Plain capacitors stand in for the gates of the transistor NOR2 (0.3 um
* PMOS and 0.15 um NMOS at minimum length), scaled from the 2.3 fF measured
* on the tff's clock input.
CA A VSS 0.8f
CB B VSS 0.8f

* GATE
* 300 ps with 200 ps edges into the 20 fF wire to the control. The control
* reads the count at least three clock cycles after the window closes, so
* the figure only has to be of the right order.
ABRIDGE [A B] [in_a in_b] out_to_digital
AGATE [in_a in_b] state out_nor
AOUT [state] [Y] out_to_analog

.model out_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model out_nor d_nor rise_delay=200p fall_delay=200p input_load=0
.model out_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=200p t_fall=200p
.ends
