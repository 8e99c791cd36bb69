* Included by tsense.cir and op_sweep.cir after run.spice, which sets the
* parameters used here and includes the core's levels in the run's view.

* SUPPLY, REFERENCE AND BIAS
* A source impedance on each, as on the die. ripple is the amplitude of a
* 10 MHz sine on VDD.
VSUP vdd_source 0 dc {vsup} sin({vsup} {ripple} 10meg 0 0 {ripple_phase})
RSUP vdd_source vdd_feed 1
LSUP vdd_feed vdd 1n
VREF vref_source 0 {vref}
RREF vref_source vref 2k
IBIAS 0 ibias_source {ibias}
RBIAS ibias_source 0 10meg
VIBIAS ibias_source ibias 0

* CORE
XCORE vdd 0 vref ibias ldo_en_core ring_en_core clr_core arm_core stop
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ ovf tsense_core

* SETTLED START
* Until en the rail also carries the rings' mean current less the dummy
* load's, measured by benches/rail_load.cir, so that it sits at its running
* value when the rings take it over, as in the product at ready. The source
* reaches the core's rail by its flattened name. preload is 0 for a start
* from power-up.
IPRELOAD xcore.vring 0 pwl(0 {preload} {en_at} {preload} {en_at+0.2n} 0)

* CONTROL INPUTS
* These reach only the control, which is logic, so they enter its bridge with
* 0.2 ns edges and no driver cell. start rises at start_at for start_width,
* every start_period.
VCLK clk_source 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VRST rst_source 0 pwl(0 0 20n 0 20.2n {vdd})
VEN en_source 0 pwl(0 0 {en_at} 0 {en_at+0.2n} {vdd})
VSTART start_source 0 pulse(0 {vdd} {start_at} 0.2n 0.2n {start_width} {start_period})
VPRESET preset_source 0 pwl(0 {settled*vdd} {en_at+2*tclk} {settled*vdd} {en_at+2*tclk+0.2n} 0)
VPOR por_source 0 pwl(0 {vdd} {en_at} {vdd} {en_at+0.2n} 0)
AIN [clk_source rst_source en_source start_source preset_source por_source
+ stop count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 ovf]
+ [clk rst_n en start preset por stop_d count_d11 count_d10 count_d9 count_d8 count_d7 count_d6
+ count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 ovf_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROL OUTPUTS TO THE CORE
* Until the control enables the rail, the preset holds the LDO on with the
* rings stopped, so a settled start needs no power-up. clr is held until en
* rises, so that every flop and latch of the core has a defined state at the
* operating point instead of a metastable one.
AOUT [done finished] [done_a finished_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
AOLDO [ldo_en preset] ldo_en_or drive_or
AOCLR [clr por] clr_or drive_or
.model drive_or d_or rise_delay=50p fall_delay=50p input_load=0

* OUTPUT DRIVERS
* The control's output cells as their logic, 60 ps edges and 2 kOhm, about
* the 1.1 to 1.8 kOhm of the kit's x1 buffer near either rail. As kit cells
* on transistors they took about 8 % of a logic-view run.
ADRIVE [ldo_en_or ring_en clr_or arm] [ldo_en_drive ring_en_drive clr_drive arm_drive] to_drive
.model to_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=60p t_fall=60p
RLDOEN ldo_en_drive ldo_en_core 2k
RRINGEN ring_en_drive ring_en_core 2k
RCLR clr_drive clr_core 2k
RARM arm_drive arm_core 2k

.save v(xcore.vring) i(VSUP) i(VIBIAS) v(stop) v(clr_core) v(done_a) v(start_source) v(finished_a)
.save v(xcore.c) v(xcore.xcounter.open_late_b) v(xcore.xcounter.closed_late_b)

