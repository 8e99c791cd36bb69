tsense: whole sensor, tsense_core with its control in Icarus

* RUN SETTINGS
* run.spice in the run folder holds the corner, the cells in their view, the
* control's model card and the run's .param values. The command benches write
* it, and `make convert` writes one for the typical corner. Run from that
* folder: ngspice -b ../../benches/tsense.cir
.include run.spice
.include tsense_bench.spice

* CONTROL
* The trim pins come from run.spice, the nominal words unless the bench
* gives a part's own. The benches judge raw and correct it with the product's
* Tcl procedures and each part's own words.
ACONTROL [clk rst_n en start
+ trim_offset13 trim_offset12 trim_offset11 trim_offset10 trim_offset9 trim_offset8 trim_offset7 trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ trim_gain10 trim_gain9 trim_gain8 trim_gain7 trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_curve9 trim_curve8 trim_curve7 trim_curve6 trim_curve5 trim_curve4 trim_curve3 trim_curve2 trim_curve1 trim_curve0
+ stop_d count_d11 count_d10 count_d9 count_d8 count_d7 count_d6
+ count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 ovf_d]
+ [ready busy done error t8 t7 t6 t5 t4 t3 t2 t1 t0
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ldo_en ring_en clr arm finished] control

* RUN VALUES TO THE CONTROL SECTION
.csparam vdd_cs={vdd}
.csparam run_temp={run_temp}
.csparam run_stop={run_stop}
.csparam run_step={run_step}

.control
set num_threads=1
option temp=$&run_temp
* The control's XSPICE devices make ngspice drop trtol to 1 for the whole
* circuit, so xtrtol sets it. 20 rather than the default 7 keeps the 1.2 V
* edges of the window and counter from taking about 13 steps each, 16 % of
* the CPU time, and leaves the ring pair's trimmed error within 0.1 C of the
* reference (doc/design_notes.md, integration accuracy).
set xtrtol=20
* Trap at the 50 ps step cap and reltol 1e-3 leaves the trimmed error of the
* ring pair within 0.1 C of a 10 ps, 1e-5 reference at every corner, at half
* the cost of 1e-4 (doc/design_notes.md, integration accuracy).
option method=trap reltol=1e-3
* Newton's first iteration from zero overflows to NaN in these devices, and
* the gmin steps after it then fail by chance. It is skipped, and a 1 pA/V
* shunt stays on every node, far below the leakage of any of them.
option noopiter gshunt=1e-12
stop when v(finished_a) > 0.5
tran $&run_step $&run_stop

* RAIL AND CURRENT
* Rail ripple over the first conversion, from the end of clr to done. Current
* from the first accepted start (clr rises) to the end of the run, the last
* done.
let half = vdd_cs / 2
meas tran t_begin when v(clr_core)=$&half rise=1
meas tran t_clear when v(clr_core)=$&half fall=2
meas tran t_done when v(done_a)=$&half rise=1
meas tran rail_pp pp v(xcore.vring) from=$&t_clear to=$&t_done
meas tran i_vdd avg i(VSUP) from=$&t_begin
meas tran i_bias avg i(VIBIAS) from=$&t_begin
let rail_mv = rail_pp * 1000
let idd = (i_bias - i_vdd) * 1e6
echo "rail_pp_mv = $&rail_mv"
echo "idd_ua = $&idd"

* C AT THE FIRST OPENING
* The counter's opening latch shuts as open_late_b falls, and its gate as
* closed_late_b falls. C's phase there, in half periods since it last rose,
* starts the model's conversion.
let open_at = -1
let close_at = -1
let c_rise = -1
let c_next = -1
let c_after = -1
meas tran open_at when v(xcore.xcounter.open_late_b)=$&half fall=1
meas tran close_at when v(xcore.xcounter.closed_late_b)=$&half fall=1
if (open_at > 0 & close_at > open_at)
  meas tran c_rise when v(xcore.c)=$&half rise=1 td=$&open_at
  meas tran c_next when v(xcore.c)=$&half rise=2 td=$&open_at
  meas tran c_after when v(xcore.c)=$&half rise=1 td=$&close_at
  if (c_rise > open_at & c_next > c_rise & c_after > close_at)
    let c_period = c_next - c_rise
    let open_phase = 2 * (1 - (c_rise - open_at) / c_period)
    let window_ns = (close_at - open_at) * 1e9
    echo "open_phase = $&open_phase"
    echo "window_ns = $&window_ns"

    * Half periods of C in the window, from C's mean period over it: the
    * code's value before it is counted
    let c_periods = floor((c_after - c_rise) / c_period + 0.5)
    let window_halves = 2 * (close_at - open_at) * c_periods / (c_after - c_rise)
    echo "window_halves = $&window_halves"
    meas tran rail_window avg v(xcore.vring) from=$&open_at to=$&close_at
    let rail_window_mv = rail_window * 1000
    echo "rail_window_mv = $&rail_window_mv"
  end
end
rusage everything
.endc
.end
