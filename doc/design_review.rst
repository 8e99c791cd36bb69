Design review
=============

The plan was reviewed before design work against the specification, by working
concrete cases through it. The table keeps each fault that held, with its fix
and the bench, row or test that covers it. Rows R1 to R3 come from a second
reading of the plan, each checked against the built circuit or logic where it
exists. Rows DR12 to DR21 come from a review of the measured first cut and of
the plan for corners, mismatch, layout, model and logic. Rows DR22 to DR27 come
from a review of the design with its corners closed on schematics, and of the
plan for the drawn rings, the model and the control.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the period ratio moving about 0.1 %/C, a count near 520 gives
       about 0.5 LSB/C, so a step is 1.9 C against the 1.2 C limit.
     - high
     - The rings were characterised alone first. At 0.89 V a short-channel
       stack differs from a plain ring by only 0.03 %/C, so the window ring
       uses 0.35 um stacked devices (+0.13 %/C) against a minimum-length plain
       ring (-0.09 %/C). Both edges of C are counted and the counter has
       12 bits.
     - ring_pair (rows ring_slope, ring_slope_max); transfer
       (resolution_coarse, resolution_fine)
   * - DR2
     - A window of 1.1 to 1.2 us at tt grows to almost 2 us at ss and 125 C,
       so the conversion misses 2 us.
     - high
     - The stacked ring times the window because its period moves least
       (0.80 to 1.32 of its tt value over corners and temperatures). The window
       is 128 W periods, 0.99 us at tt and at most 1.33 us.
     - ring_pair (ring_window); transfer (conversion_time)
   * - DR3
     - If the code fell with temperature, the gain word would be negative and
       could not be held.
     - high
     - W rises with temperature and C falls, so the count rises by
       construction. The trim procedure refuses r2 <= r1.
     - transfer (function_corners); tests/trim (r2 < r1, r2 = r1, spans of 62
       and 150 LSB)
   * - DR4
     - The ratio of two periods bows and leaves several C after a linear
       two-point trim.
     - high
     - A fixed curvature term, zero at 25 and 100 C, with its coefficient
       fitted at tt by trim/fit_nominal.tcl.
     - transfer (trim2_error) at every corner
   * - DR5
     - Half an LSB at each trim point is magnified by extrapolation to -20 C.
     - medium
     - Four conversions are averaged at each trim temperature.
     - transfer (trim2_error)
   * - DR6
     - With the rings stopped the pass device carries nA, the output pole
       falls to kHz and the loop has no phase margin.
     - high
     - A dummy load mirrored from IBIAS while the rings are stopped, a 3 uA
       bleed, a series rppd resistor with the Miller capacitor.
     - ldo_loop (ldo_stability), rings stopped and running; fault
       ldo_miller_to_vss
   * - DR7
     - Enabling the rings 10 us after the LDO puts a load step after the
       start-up limit.
     - high
     - ring_en rises with ldo_en, and ready follows 200 cycles later.
     - ldo_start (ldo_startup, ldo_settled_by_ready); sequence
   * - DR8
     - The Miller capacitor couples 50 mV of 10 MHz ripple onto the rail,
       2 to 4 LSB of spread.
     - medium
     - A gate-to-VDD capacitor several times the Miller capacitor.
     - ldo_psr (rail_ripple_mv); ripple (ripple_spread, rail_ripple_mv)
   * - DR9
     - With start held high a stale stop is captured, and a window that never
       closes leaves busy high.
     - high
     - clr clears both synchroniser flops, the control acts on a rising edge
       of stop, and a 100-cycle timeout or en falling ends the conversion with
       error.
     - tests/logic/tsense_ctrl_tb.sv; logic (logic_bench with start held
       high, stop forced high through power-up, rst_n and en dropped and a
       stopped ring around the model; logic_reset with stop high)
   * - DR10
     - At 20 core-minutes a conversion, the planned runs take 2 to 4 hours.
     - high
     - One sensor per process, a settled start, the compact tff in every
       counting stage, and the cost measured before the benches were fixed.
       The measured cost still broke the budget, which the second review
       takes up (DR12, DR19, DR21).
     - README (cost of 1 us of the sensor in each view, core-minutes of every
       bench from a named CI run)
   * - DR11
     - A free-running control of kit flip-flops costs about 77 uA, so the
       macro draws about 140 uA.
     - high
     - A clock-gated control and the compact tff in the counter.
     - sequence (supply_current), pending until the control's share is
       counted from its routed netlist
   * - R1
     - A latch-and-AND gate passes only whole pulses of C, so with both edges
       counted every code is even and the step doubles.
     - high
     - The gate freezes C at its present level, high or low. count[0] is C
       XOR its level at the opening, and the ripple chain counts its falling
       edges.
     - counter_parity (counter_odd_codes, counter_even_codes)
   * - R2
     - ready may rise while the rail is still millivolts from its final
       value, so a first reading could be several C off.
     - high
     - The control accepts start only while ready is high, and the rail must
       be within 1 mV of final 4 us after en at every corner.
     - ldo_start (ldo_settled_by_ready); tests/logic
   * - R3
     - A 10 MHz clock, which the port table allowed, makes a conversion about
       2.3 us.
     - medium
     - clk is specified as 25 to 50 MHz, and the transfer bench converts at
       25 MHz.
     - transfer (conversion_time)
   * - DR12
     - With every device on transistors a whole-sensor conversion costs 20 to
       30 core-minutes, so CI held the whole sensor at tt only and ran for
       84 minutes.
     - high
     - The whole-sensor benches take every tff and the counter's output
       drivers in a logic view (spice/tff_logic.spice,
       spice/counter_out_logic.spice), run at reltol 1e-3, and the block
       benches were shortened where no row needs the length. The budget is
       200 core-minutes for the whole of CI.
     - README (cost of 1 us in each view, core-minutes of every bench from a
       named CI run)
   * - DR13
     - A logic view of the window's flops would put bridges with fixed delays
       between the ring edges and the gate latch, and would take the tff
       loads off the W shifter and the count[0] node.
     - high
     - No bridge sits in the path of a ring edge to the count. The arm flop,
       the closing flop, the gate and the counter's front end stay on
       transistors, and the logic views carry the input capacitance of the
       cells they replace.
     - counter_parity (counter_views_equal, both views at every corner);
       view_check (one conversion wholly on transistors against the logic
       view at every corner)
   * - DR14
     - The integration step moves the ring periods, by 5.6 LSB of N = 543
       with gear at a 50 ps cap.
     - medium
     - Trapezoidal integration at a 50 ps cap, reltol 1e-3 and trtol 20,
       chosen from a convergence record of the trimmed error against a
       10 ps, reltol 1e-5 reference at every corner.
     - doc/design_notes.md (integration accuracy of the ring pair);
       `make accuracy`
   * - DR15
     - A curvature coefficient fixed at tt leaves about 1.8 C at -20 C at
       slow_cold, 3.3 C with reading noise and rounding.
     - high
     - The coefficient is a third trim word, trim_curve, which the two-point
       procedure writes from q = r2 / r1 by a line fitted over ring-pair runs
       at tt, ss, ff, sf, fs and with the passives opposite
       (`make nominal`). The fit leaves at most 61 ppm/C.
     - transfer (trim2_error at every corner); tests/trim; tests/logic
   * - DR16
     - XSPICE parts draw no current, so a logic-view sequence would miss the
       counting chain's current and the control's.
     - high
     - The sequence bench converts once more from a settled rail with the
       window and counter wholly on transistors and takes the macro's
       transistor current from that run. The control's share comes from
       OpenSTA on its routed netlist with the run's own control ports
       replayed in Icarus over the same interval.
     - sequence (idd_core_ua, control_ua, idd_ua); supply_current
   * - DR17
     - Rings characterised on a forced rail miss the LDO's error, and the
       model's C phase would differ from the transistors'.
     - high
     - The model's ring runs sit behind the LDO at VREF and 5 mV either
       side, and each model conversion starts from the C phase of the
       matching transistor run, taken where the counter's opening latch
       shuts, with C's measured duty.
     - model (model_agreement)
   * - DR18
     - The plan did not state which ring times the window.
     - medium
     - The plan states the built pair (W stacked with 0.35 um devices, C plain
       with MIM loads), its periods, counts, slopes and longest window.
     - ring_pair (ring_window, ring_slope, ring_slope_max)
   * - DR19
     - An environment switch failed the whole-sensor benches at slow_cold and
       fast_hot on purpose.
     - medium
     - The switch and `make corners` are gone. Every whole-sensor row runs at
       every corner that it names, in CI.
     - transfer, supply, view_check and op_sweep at every corner
   * - DR20
     - Devices are silent in a transient, so the repeat and ripple figures
       miss ring jitter.
     - medium
     - An estimate from .noise of one stage of each ring, accumulated over the
       window's edges.
     - ripple bench, noise_estimate_sigma_lsb (0.10 LSB at tt, an estimate)
   * - DR21
     - The planned CI needs about 260 core-minutes, 130 minutes on a 2-core
       machine.
     - medium
     - A 200 core-minute budget with a fixed order of cuts that never drops a
       row or a corner. Every cut of the order is taken, five-stage rings
       last, with trtol 20, bench drivers as logic, one slot a core for the
       whole-sensor processes and a 200 ns settle in the supply bench. The
       CI run of commit e8d7539 on two cores took 186.6 core-minutes and
       95.6 minutes; on eight cores it took 214.8 core-minutes, and the
       documents-only commit 6625197 took 179.1. With the mismatch run
       and the noise estimate, commit 4a630c9 took 174.9 on eight cores,
       and with the drawn rings commit 0f12221 took 173.8. Met.
     - README (core-minutes of every bench from a named CI run);
       doc/design_notes.md (CI over its budget)
   * - DR22
     - The control opens its clock gate on busy, so 64 flops run for the
       whole window: about 105 uA at 50 MHz beside 54.9 uA of the core,
       against 100 uA.
     - high
     - During the window only the sequencer, the stop synchroniser and the
       timeout see the clock; raw, linear and temp are clocked in their
       capture cycles alone. Budget 25 uA at 50 MHz. Built with the kit's
       clock gate, a timer in gated two-bit stages and no tree on the
       clocks that run through the window.
     - supply_current (met, under 1 % margin); control_current missed and
       pending, because OpenSTA charges 2.5 to 5 uA a clocked flop rather
       than 1.5 (doc/design_notes.md)
   * - DR23
     - The correction registers temp through two chained multipliers in one
       20 ns cycle, 15 to 20 ns at the slow corner with a 5 % derate.
     - medium
     - No cycle holds more than one product (see DR27).
     - flow_setup; conversion_time
   * - DR24
     - The ring taps' 1 fF and the rail's 30 fF were typed into five decks,
       so dropping the drawn rings' wire from one file would leave the mismatch
       run, the curvature fit and the model on other loads than the whole
       sensor.
     - medium
     - One include of the tap and rail estimates that every deck uses
       (spice/ring_wires.spice). The taps and the rail estimate stay until the
       shifters are drawn. Inside the rings the wire now comes from their
       extraction, and trim/nominal.tcl is refitted on the extracted rings.
     - ring_pair, trim_cover, rail_load, ring_noise and the whole-sensor decks
       include the one file; signoff/rings.toml and signoff/tsense.toml
       simulate the extracted rings
   * - DR25
     - trim_cover read 25 and 100 C only, so whether each mismatch sample's
       curvature follows the q line was never simulated.
     - medium
     - trim_cover reads -20, 25, 60, 100 and 125 C, trims each sample from its
       25 and 100 C readings with trim/trim.tcl and corrects the other three
       with the correction of trim/correct.tcl.
     - trim_cover row trim_mismatch_error (at most 2.5 C over 30 samples on
       the extracted rings)
   * - DR26
     - With the model, the drawn rings and the flow, CI grows from about 175
       to about 225 core-minutes, past DR21's 200.
     - medium
     - The budget is 260 core-minutes and 45 minutes of wall time on 8 cores;
       the order of cuts stands.
     - README (core-minutes of every bench from a named CI run)
   * - DR27
     - The control synthesises to 4655 cells and 50,400 um2, nearly all three
       full-width multipliers.
     - medium
     - One multiplier over three cycles, operands cut to what a 1 C output
       needs; the control within 15,000 um2 of cells.
     - flow_cell_area, missed after three attempts and pending: 14,764 um2
       from Yosys alone, about 17,500 routed; flow_setup; conversion_time;
       logic_bench
   * - DR28
     - The datasheet's supply shift came from one conversion per supply, whose
       quantisation is as large as the effect, and VREF had no stated
       sensitivity.
     - medium
     - Figure named as such with that caveat, and VREF's sensitivity given.
     - datasheet and README
