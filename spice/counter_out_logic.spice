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
ABRIDGE [%vd(A half) %vd(B half)] [in_a in_b] out_to_digital
AGATE [in_a in_b] state out_nor
AOUT [state] [level] out_to_level

* SUPPLY REFERENCE
* The threshold and the output level follow the cell's own VDD and VSS, as in
* the logic view of the tff.
EHALF half VSS VDD VSS 0.5
BY Y VSS V=V(VDD,VSS)*V(level)

.model out_to_digital adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model out_nor d_nor rise_delay=200p fall_delay=200p input_load=0
.model out_to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=200p t_fall=200p
.ends
