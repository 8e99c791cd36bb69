# cairn-therm

cairn-therm is a trimmed on-die temperature sensor hard macro for a
power-management chip on IHP SG13G2 (sg13_lv devices). It runs from 1.14 to
1.26 V over -20 to 125 C and reports die temperature as a signed code of 1 C
per LSB, for thermal foldback and over-temperature shutdown.

Two five-stage ring oscillators share a local 0.89 V rail from a small LDO.
The window ring W is built from two-high stacks of 0.35 um devices and slows
down with temperature. The counted ring C is built from minimum-length plain
inverters with MIM loads and speeds up. The window lasts 128 periods of W, and
both edges of C are counted during it, so the raw code rises with temperature.
The control corrects the code from the offset, gain and curvature trim words.

```
            VREF  IBIAS
              |     |
           +--v-----v--+  VRING 0.89 V  +-----------+  W   +--------+  OPEN/CLOSED
 en ------>|    LDO    |------+-------->| ring_sense|--->| lvl_   |--> window ---+--> STOP
           | ota5t +   |      |         +-----------+    | shift  |             |
           | ldo_pass  |      |         +-----------+  C +--------+             v
           +-----------+      +-------->| ring_ref  |--->| lvl_   |--> counter --> COUNT[11:0], OVF
                                        +-----------+    | shift  |
                                                         +--------+
 clk, rst_n, en, start, trim_offset, trim_gain, trim_curve --> tsense_ctrl --> ready, busy, done, error, temp, raw
```

## Results

Every figure in this section comes from the CI run of commit 52c9ca6 unless a
paragraph names another run: .ci/run on a clean clone on all eight cores of
the machine, empty HOME, with `signoff run` on signoff/rings.toml and
signoff/tsense.toml inside it. Both rings are simulated from their drawn
layouts, extracted by Magic with capacitance only; the LDO, the level
shifters and the tff are schematic netlists. signoff's own status column
calls every tsense row "met on the schematic", because the configuration
also holds undrawn leaves. The row tables are signoff's report of that run
(build/signoff/tsense/spec/table.md and values.csv).

### Drawn rings

`signoff run signoff/rings.toml` ended SIGNOFF PASS: zero errors in the
kit's KLayout DRC deck for both cells, LVS matched against the schematics,
ring_resolution met at every corner on the extracted rings, and the planted
layout fault (the MIM via stack stopping at Metal4) failed LVS. ring_ref
takes 185.3 um2 and ring_sense 207.0 um2. doc/rings_layout.png shows both
(`make layout-picture`).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ring_resolution (C/LSB) | at most 1.2 | 0.880 | 1.068 | 0.754 |

layout/rules.py measured, in the same run, LU.b at 1.58 um (ring_ref) and
2.60 um (ring_sense) against 20 um, and a worst wide-metal spacing margin of
0.18 and 0.17 um. The extracted wiring slowed the counted ring, and the MIM
went from 1.83 to 1.54 um to keep the count near its schematic value
(doc/design_notes.md, Drawn rings).

### Whole sensor

`signoff run signoff/tsense.toml` ended SIGNOFF OPEN: 41 of 43 rows passed,
and the 2 that failed are on the pending list (control_current and
flow_cell_area, the control's own budgets, below); the three planted faults
were caught. The whole-sensor benches ran in the logic view of the counting
chain. Every row figure equals that of the CI run of commit e78033f except at
fast_hot, where the control's new timing moved the transfer bench's readings
at 25 and 100 C by a quarter of an LSB (resolution and function_corners
below).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_time (us) | at most 2.0 | 1.20 | 1.40 | 1.04 |
| resolution_coarse (C/LSB) | at most 1.2 | 0.870 | 1.047 | 0.756 |
| resolution_fine (C/LSB) | at least 0.5 | 0.794 | 0.901 | 0.694 |
| trim2_error (C) | at most 2.5 | 1 | 1 | 1 |
| trim2_error_stretch (C) | at most 1.5 | 1 | 1 | 1 |
| trim1_error_stretch (C) | at most 3.0 | 1 | 14, missed | 13, missed |
| function_corners (LSB) | at least 1 | 31.5 | 27.75 | 36.0 |
| supply_shift (C, one conversion at each supply) | at most 3.0 | 0.824 | 0 | 0.714 |
| ripple_spread (LSB) | at most 2 | 1 | | |
| function_typical (LSB) | at most 1 | 0 | | |
| supply_current (uA) | at most 100 | 99.5 | | |
| ldo_stability (deg) | at least 45 | 58.5 | 54.8 | 59.0 |
| ldo_startup (us) | at most 10 | 2.00 | 2.21 | 1.97 |
| trim_offset_cover (steps of the offset word, worst of 30 samples) | at least 0 | 1842 | | |
| trim_gain_cover (steps of the gain word, worst of 30 samples) | at least 0 | 812 | | |
| model_agreement (LSB) | at most 1 | 1 | | |
| logic_bench, logic_reset (failed checks, unknown outputs) | 0, 0 | 0, 0 | | |
| flow_routing (violations) | at most 0 | 0 | | |
| flow_setup (ns, slow library, 5 % derate) | at least 0 | 9.089 | | |
| flow_hold (ns, fast library, 5 % derate) | at least 0 | 0.136 | | |

trim1_error_stretch is a stretch row, which gates nothing: the one-point trim
keeps tt's gain word, and the count's slope moves by about 20 % with the MOS
corner (doc/design_notes.md). supply_current is the transistor conversion's
51.6 uA plus the control's 47.9 uA, under 1 % inside its limit (below).

supply_shift is the largest minus the smallest raw code of one conversion at
each of 1.14, 1.20 and 1.26 V, in C. One conversion's quantisation, up to
about 1.2 LSB, is as large as the supply's effect on the mean count, so these
figures do not bound the shift of the mean reading.

The project's own rows, from the same report:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ring_window (us) | at most 1.6 | 0.965 | 1.167 | 0.808 |
| ring_slope, ring_slope_max (LSB/C) | 0.9 to 1.9 | 1.136 to 1.272 | 0.936 to 1.101 | 1.326 to 1.444 |
| counter_odd_codes / counter_even_codes | at least 1 / 1 | 8 / 8 | 7 / 9 | 9 / 7 |
| counter_count_exact, counter_views_equal | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tff_toggle, tff_clear, tff_hold | 1 each | 1 each | 1 each | 1 each |
| tff_speed (MHz) | at least 950 | 2800 | 2000 | 4000 |
| ldo_settled_by_ready (us) | at most 4 | 2.61 | 2.74 | 2.72 |
| ldo_ripple (mV) | at most 5 | 1.84 | 1.33 | 2.75 |
| ldo_line_shift (mV) | at most 1.2 | 0.120 | 0.403 | 0.081 |
| view_check (LSB) | at most 1 | 0 | 0 | 0 |
| op_sweep (failed operating points of 60) | 0 | 0 | 0 | 0 |
| trim_curve_cover (steps of the curve word, worst of 30 samples) | at least 0 | 322 | | |
| trim_mismatch_error (C, worst of 30 samples at -20, 60 and 125 C) | at most 2.5 | 2 | | |
| untrimmed_raw_spread (mean -3 / +3 sigma of raw at 25 C, LSB) | 33 to 4095 | 475.1 / 588.3 | | |
| untrimmed_span_spread (mean -3 / +3 sigma of the 25 to 100 C span, LSB) | 62.5 to 150 | 86.4 / 96.4 | | |
| model_trim2_error (C, model over -20 to 125 C in 1 C steps) | at most 2.5 | 2 | | |
| model_trim2_error_stretch (C, stretch) | at most 1.5 | 2, missed | | |
| model_resolution (C/LSB, model's mean code in 1 C steps) | at most 1.2 | 0.903 | | |
| flow_cell_area (um2, routed control) | at most 15,000 | 17,476, missed, pending | | |
| control_current (uA, control from start to done at 50 MHz) | at most 25 | 47.9, missed, pending | | |

The counted ring is slower on its extracted netlist, so every count is about
25 LSB lower than on the schematic rings at tt, and the slope is 7 to 9 %
lower. The view check, which had read 878 against 879 at fast_hot on the
schematic rings, read 805 in both views.

What the whole-sensor benches printed in the same run (their command.log
under build/signoff/tsense/spec), beside the row figures:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| transfer: raw at -20 / 25 / 60 / 100 / 125 C | 479 / 530.75 / 572 / 621.5 / 653 | 369 / 412 / 447 / 489.25 / 517 | 605 / 664.5 / 712 / 769 / 805 |
| transfer: trim words gain / offset / curve | 846 / 2002 / -152 | 994 / 1545 / -206 | 735 / 2519 / -106 |
| supply: raw at 1.14 / 1.20 / 1.26 V, 25 C | 530 / 531 / 530 | 411 / 411 / 411 | 664 / 664 / 665 |
| view_check: raw on transistors / logic view | 531 / 531 | 369 / 369 | 805 / 805 |
| op_sweep: worst rail error (mV) | 0.64 | 0.72 | 0.62 |
| counter_parity: counter current at the sweep's C (uA) | 13.8 | 8.1 | 28.4 |

At tt the ripple bench read 531, 530, 530, 530, 531 and 531 at its six
phases, with up to 6.06 mV peak to peak on the rail over a conversion. The
sequence bench raised done 990 ns into each 2 us slot with raw 531 twice, and
its conversion wholly on transistors read 531 with 51.6 uA of VDD plus IBIAS
current (idd_core_ua). Replayed on the routed control, the same conversion's
control ports gave 47.9 uA from OpenSTA over the same start-to-done interval
(control_ua, 48 % of the macro's 99.5 uA), and 1.5 uA while ready and idle.

### Model and control

The model bench builds the real-number model (model/tsense_model.sv) at tt
from its own runs of the rings on the LDO and of the LDO's supply
sensitivity, converts once at each of the five temperatures on the whole
sensor, and converts on the model from each transistor run's own phase of C
at the opening. Its figures in the run above:

| temperature (C) | -20 | 25 | 60 | 100 | 125 |
|---|---|---|---|---|---|
| raw on transistors | 479 | 531 | 572 | 621 | 653 |
| raw on the model | 480 | 530 | 572 | 621 | 653 |
| C half periods in the window, transistors | 479.325 | 530.436 | 572.014 | 621.402 | 653.199 |
| mean code of the model | 479.509 | 530.659 | 572.261 | 621.653 | 653.423 |

The model reads 0.18 to 0.25 LSB high at every temperature, so the codes
differ by one where that crosses a code boundary, at -20 and 25 C here, and
model_agreement reads 1 LSB, at its limit (doc/design_notes.md, Model and
control). Trimmed from four conversions at 25 C and four at 100 C (readings
530.5 and 622.0, words offset 2000, gain 839, curve -156), the model read
within 2 C over -20 to 125 C in 1 C steps with 100 drawn phases at each
(worst at 117 C), within the specification's 2.5 C; the stretch limit of
1.5 C is missed. With the planted fault (the stacks of ring_sense at
minimum length) model_resolution read 5.56 C per LSB and the two-point trim
refused its gain word.

The logic bench runs tsense_ctrl around the model in Icarus at 50 and 25 MHz:
126 conversions a clock at the five temperatures with nominal, corner, end-
of-range and saturating trim words, each temp checked against the
correction computed in the bench's own arithmetic, and the DR9 cases (start
held high, stop forced high through power-up, rst_n and en dropped
mid-window, a stopped ring). It made 1211 checks at each clock with no
failure, and the reset test found no unknown output. The planted logic fault
(the stop synchroniser left uncleared by clr) failed it with 2 failed checks.

The flow bench measured the routed control that `make flow` built: no
violation after detailed routing, a worst setup slack of 9.089 ns with the
slow library and a worst hold slack of 0.136 ns with the fast one, both with
a 5 % derate on the flow's extracted parasitics, and 17,476 um2 in 1,572
cells without the fill cells. That is over the control's budget of
15,000 um2 (flow_cell_area, pending), and its 47.9 uA while converting is
over its budget of 25 uA (control_current, pending), though the macro meets
supply_current (doc/design_notes.md, Control current and Control area).

tests/trim/procedure.test, in the project's own tests of that run, trimmed
the three corners and the 30 trim_cover samples on the model. The words that
the two-point procedure recovered lay within 7.4 steps of the gain word and
3.7 steps of the offset word that an exact linear fit of each instance's own
transfer gives, against bounds of 18 to 33 and 8.8 to 8.9 steps from the
readings' quantisation, and each instance read within 2 C over -20 to 125 C
(2 C in 11 of the 33). No case is on its list of misses.

### Mismatch and noise

trim_cover simulates the LDO, both rings and their shifters with the kit's
mismatch models, 30 fixed-seed samples at tt, each at -20, 25, 60, 100 and
125 C from a settled rail. Each sample's readings at 25 and 100 C become trim
words by the product's two-point procedure, and the product's correction with
those words turns the other three readings into temperatures. C's duty at
the counter is about 0.6, so a single conversion counts within 1.2 LSB of
raw, as the phase of C at the opening falls, and the worst of the codes that
a phase can give is judged. In the run above samples 2 (at -20 C) and 15
(at -20 and 125 C, the sample furthest from the mean) read 2 C and the
others 1 C; with the worse of two codes alone, as before that run, only
sample 15 read 2 C. The worst sample left 1842 steps of the offset word, 812 of the
gain word and 322 of the curve word to the ends of their ranges.

The untrimmed spread is wide and almost all from the counted ring's minimum
devices. On the extracted rings, 3 sigma of raw at 25 C is 56.6 LSB (mean
531.7), about 47 C at 0.83 C per LSB, and 3 sigma of the 25 to 100 C span is
5.0 LSB (mean 91.4, 5.5 %). On the schematic rings (CI run of commit 4a630c9,
25 and 100 C only) they were 51.6 LSB (mean 553.8) and 6.2 LSB (mean 99.1,
6.2 %). doc/design_notes.md gives the spread of each period on the
schematic rings.

Devices are silent in a transient, so the ripple bench also prints an
estimate of the conversion's spread from ring jitter, from .noise of one
stage of each ring at its switching point (benches/noise.tcl). At tt it read
3.33 ps an edge for W and 0.52 ps for C, and noise_estimate_sigma_lsb =
0.075 LSB. It is an estimate, not a simulated spread. On the schematic rings
(commit 4a630c9) it read 3.16 and 1.50 ps; the change of C's figure on the
extracted ring was not investigated.

### Crossings

Each block's shortest bench ran once outside CI at five corners that cross
the specification's ranges: ss at 1.14 V and 125 C, ff at 1.26 V and -20 C,
ff at 1.14 V and 125 C, and each outer corner with the opposite passives
(`make crossings`). Every row was met at every crossing. ring_pair and
ldo_start, the two that load the rings, ran again on the extracted rings and
met every row. doc/crossings.md gives the figures and the runs that made
them.

## Cost of the whole sensor

The whole-sensor deck holds 199 MOS devices with the counting chain in its
logic view (every tff and the counter's output drivers as XSPICE logic
between bridges), 16 of them the rings' layout dummies, which the extraction
keeps with every terminal on one rail. `make cost`, 1 us of the deck of
commit 0f12221 at trap, 50 ps cap, reltol 1e-3 and trtol 20, four runs side
by side on the 8-core machine otherwise idle, one run each, after the CI run
of that commit, against the same target's run of commit 0e2e19f on the
schematic rings:

| corner | view | accepted points | CPU (s) | commit 0e2e19f: points, CPU (s) |
|---|---|---|---|---|
| tt | logic | 21624 | 65.3 | 21867, 82.2 |
| tt | transistor | 20988 | 273.2 | 21071, 329.2 |
| slow_cold | logic | 21113 | 59.4 | 21252, 68.0 |
| slow_cold | transistor | 20820 | 256.6 | 20854, 308.0 |

The drawn rings left the points per microsecond almost as they were. The
CPU time per point moves with the machine from day to day by more than the
drawing moved it: two earlier CI runs of the drawn rings, on a day when
tff_toggle alone (which simulates no ring) took 2.3 core-minutes against 1.2
to 1.3 in the run below, took 286.7 and 310.1 core-minutes with the same row
figures (doc/design_notes.md). Each run with a settled start is preceded by
benches/rail_load.cir, 5 to 10 s of one core, which measures the load that
the rail carries until en.

The CI run of commit 52c9ca6 took 235.4 core-minutes (13959 s user and
162 s system) and 38.4 minutes of wall time on all eight cores, within the
budget of 260 core-minutes and 45 minutes. Each bench's ngspice CPU time and
wall time in that run, sampled every 2 s by .ci/bench_cpu.sh, so that a run
of a few seconds reads up to 2 s short:

| bench | tt core-min / wall-min | slow_cold | fast_hot |
|---|---|---|---|
| transfer (5 processes) | 21.7 / 12.2 | 22.4 / 16.4 | 24.1 / 20.1 |
| supply (4 processes) | 7.3 / 9.5 | 7.3 / 2.5 | 7.0 / 5.0 |
| view_check (2 processes, one on transistors) | 9.4 / 10.7 | 9.4 / 10.8 | 10.0 / 11.8 |
| ripple (6 processes and the noise estimate) | 16.4 / 18.7 | | |
| sequence (2 processes, one on transistors, and the control's replay) | 15.9 / 25.3 | | |
| model (5 conversions, 4 ring and LDO runs) | 15.2 / 5.4 | | |
| fault ring_sense_stack_short (model) | 12.9 / 2.5 | | |
| trim_cover (30 samples at five temperatures, one process each) | 13.1 in all / 0.4 to 0.5 each | | |
| counter_parity (2 processes) | 3.1 / 2.5 | 3.8 / 3.0 | 2.4 / 1.8 |
| ldo_start | 1.6 / 1.6 | 1.0 / 1.0 | 2.1 / 2.1 |
| tff_toggle | 1.5 / 1.5 | 1.3 / 1.3 | 1.4 / 1.4 |
| ring_pair (tsense.toml) | 1.1 / 1.1 | 1.1 / 1.1 | 1.2 / 1.2 |
| ring_pair (rings.toml) | 1.0 / 1.0 | 1.0 / 0.9 | 1.1 / 1.1 |
| op_sweep | 1.0 / 1.0 | 1.0 / 1.0 | 1.2 / 1.2 |
| ldo_loop | 0.5 / 0.5 | 0.5 / 0.4 | 0.5 / 0.5 |
| ldo_psr | 0.3 / 0.3 | 0.3 / 0.3 | 0.3 / 0.3 |
| fault ldo_miller_to_vss (ldo_loop) | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 |

All ngspice processes together took 223.9 core-minutes, against 203.2 in the
CI run of commit e78033f with the same decks but for the trim words and the
control: the same benches read 3 to 19 % slower on this day. The rest of the
run took about 11.5: `make flow` routed the control in 127 s of wall time
(its CPU time was not sampled; routed alone on eight cores, an earlier
version of the RTL took 302 CPU-seconds), and the flow bench, the control's
replay and power report, the Icarus builds, the logic bench, xschem, Magic,
KLayout's DRC and the project's own tests took the rest.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | analog in | LDO reference, 0.89 V |
| IBIAS | analog in | 2 uA sourced into the macro |
| clk | in | control clock, 25 to 50 MHz |
| rst_n | in | asynchronous reset, active low |
| en | in | powers the LDO and starts both rings |
| start | in | requests a conversion, accepted only while ready is high; held high, conversions follow back to back |
| trim_offset[13:0] | in | raw count that reads 0 C, in quarter LSB |
| trim_gain[10:0] | in | unsigned, C per raw LSB times 1024 |
| trim_curve[9:0] | in | signed curvature coefficient c2, per C, times 2^18 |
| ready | out | rail settled and rings running, 200 clk cycles after en |
| busy | out | conversion in progress |
| done | out | one clk cycle, temp and raw valid |
| error | out | last conversion timed out (100 cycles) or was aborted by en falling |
| temp[8:0] | out | signed, 1 C per LSB, rounded and saturated |
| raw[12:0] | out | raw count with the overflow bit on top |

A conversion takes up to seven clock cycles plus one W period and the window:
clr and arm take two, the synchroniser passes stop in up to three, and the
correction takes one cycle for each of its three products, after which done
is raised. The clock must not be slower than 25 MHz, because the conversion
must finish within 2 us at the slow corner.

| cycle from the synchronised stop | action |
|---|---|
| 0 | raw captured, and the linear reading (4 count - trim_offset) trim_gain from the held count |
| 1 | square, (t - 25)(t - 100) |
| 2 | temp, t plus the curvature term, rounded and saturated |
| 3 | done high for one cycle |

## Reading and trim

The reading is t = (4 raw - trim_offset) trim_gain / 4096 and temp =
round(t + c2 (t - 25)(t - 100)), with c2 = trim_curve / 2^18 per C. The
RTL (rtl/tsense_ctrl.sv) and trim/correct.tcl compute it alike in integers.
The three products share one multiplier, one a cycle. The linear product is
exact, and the sum keeps t to 1/128 C, so a zero curve word gives the exact
product rounded half up. The curvature term takes t floored to 1/64 C and
t - 125 rounded to 1/4 C, with the square rounded to 16 C^2, which keeps the
sum before rounding within 0.096 C of the formula over every reading in
range and every curve word (an exhaustive sweep of the linear products at
both ends of the curve word).

The two-point trim (trim/trim.tcl, `tsense::trim2`) averages four
conversions at 25 C (r1) and four at 100 C (r2) and writes all three words.
The curvature word is a fixed line in q = r2 / r1, whose constants
trim/fit_nominal.tcl fits over ring-pair runs at tt, ss and ff with both sets
of passives, sf and fs (`make nominal`, trim/nominal.tcl). The one-point trim
(`tsense::trim1`) reads 25 C only and keeps tt's gain and curvature words
(844 and -145 on the extracted rings), which leaves the process's spread of the slope; see the
stretch row above.

### Production trim

Each part is trimmed once, at test, in this order:

1. Readings. With the die held at 25 C, raise en, wait for ready, hold start
   high and take four conversions; r1 is the mean of their raw codes. Repeat
   at 100 C for r2.
2. Words. `tsense::trim2 r1 r2` (trim/trim.tcl) returns the offset, gain and
   curve words. It refuses readings that are not means of four codes, a 100 C
   reading that is not above the 25 C one, and any word outside its range; such
   a part is rejected.
3. Writing the pins. The words drive trim_offset[13:0], trim_gain[10:0] and
   trim_curve[9:0] from the chip's own trim store, and must be held while the
   macro converts.
4. Check reading. At a third known die temperature, one conversion must read
   temp within 2.5 C of it.

tests/trim/procedure.test shows the procedure on the real-number model: the
three corners and the 30 mismatch samples of trim_cover, each read at 25 and
100 C with four conversions through the product's control, give words within
a few steps of those that an exact linear fit of the instance's own transfer
gives, and every temp over -20 to 125 C within 2 C (the test prints its table).

## Setting up and running

The project needs these tools on the machine: ngspice with its XSPICE code
models and the Icarus bridge (ivlng), xschem, Icarus Verilog, Magic,
OpenROAD-flow-scripts with OpenROAD, OpenSTA and Yosys, KLayout
with its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Tcl 8.6
with tcltest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row of the specification. Only a run of `signoff`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list in signoff/pending.

- `make test` is the test command: it builds every netlist, the control, the
  layout and the routed control (`make flow`), runs the project's own tests (`make own-tests`, bash
  tests/run_tests.sh) and the rule measurement, then `signoff run` on each
  configuration in signoff/ (rings.toml, tsense.toml), and prints the open
  items. .ci/run installs the Debian packages that it needs, calls
  `make test`, and prints the CPU time of every bench; it passes with an
  empty HOME.
- `make layout` draws ring_ref and ring_sense with Magic in batch mode
  (layout/rings.tcl) into build/layout, with the pair cell rings_pair for the
  picture. `signoff run signoff/rings.toml` signs the two cells off: the kit's
  KLayout DRC deck, LVS against the schematics, and the ring pair on the
  extracted netlists. signoff/tsense.toml simulates the same extracted rings.
  `make extracted` writes their netlists to build/extracted for the runs
  outside signoff (`make convert`, `make cost`, `make accuracy`).
- `make rules` measures LU.b and the wide-metal spacing on both drawn rings
  (layout/rules.py); `make test` runs it.
- `make layout-picture` draws doc/rings_layout.png from the pair cell. CI does
  not run it.
- `make convert` runs one conversion of the whole sensor at tt and 25 C in
  the logic view, in a few minutes, and prints the trim words that the
  control applied, the raw code and temp. Without TRIM the words are the
  nominal words of a typical part (trim/nominal.tcl: gain 844, offset 2000,
  curve -145, fitted on the ring pair at tt), not a trimmed part's own, and
  the line says so.
  `make convert TRIM="GAIN OFFSET CURVE"` applies a part's own words, in the
  order that `tsense::trim2` gives them; a word out of its range stops make
  before anything is built. `make convert VIEW=transistor` puts the window
  and counter wholly on transistors.
- `make cost` runs 1 us of the whole sensor at tt and slow_cold in each view,
  four runs side by side, and prints points and CPU seconds. Run it on an
  otherwise idle machine.
- `make model-params` writes model/params/tt.txt, slow_cold.txt and
  fast_hot.txt, the real-number model's parameters at each corner from runs
  of the rings and the LDO (benches/model_params.tcl, about 2 CPU-minutes a
  corner, kept out of CI). The logic bench and the trim procedure's test read
  them; the model bench makes its own at its corner.
- `make trim-instances` reruns trim_cover (30 samples at tt, about 10
  CPU-minutes, kept out of CI) and writes the samples' periods to
  tests/cases/trim_instances.txt, which tests/trim/procedure.test trims on the
  model.
- `tclsh benches/logic.tcl` runs the control's bench around the model and the
  reset test alone, in build/logic_bench, in about a second.
- `make flow` routes the control through the stock OpenROAD flow
  (OpenROAD-flow-scripts in `$FLOW_HOME`, default /opt/orfs/flow, platform
  ihp-sg13g2, 50 MHz) in build/flow with flow/config.mk and
  flow/tsense_ctrl.sdc, and prints route_violations, setup_slack_ns (slow
  library, 5 % derate), hold_slack_ns (fast library, 5 % derate) and the
  cell area (flow/run.sh). It rebuilds only when the RTL or a file of flow/
  is newer than the routed design. `make test` and `make signoff` build it
  first; the flow bench (`bash flow/run.sh --report`) only measures it, and
  fails when it is missing or out of date, which `flow/run.sh --check` alone
  decides for the sequence bench too. The flow's own `make lvs` fails
  as installed, and LVS of the routed control is not a row.
- The sequence bench adds the control's current to the transistor current of
  its conversion: the control in that run writes a trace of its input ports
  (`+trace`), benches/power.tcl replays it on the routed netlist in Icarus
  (benches/power_replay.sv, with a run-time copy of the kit's cell Verilog),
  checks that the netlist gives the same raw, temp and done cycle as the RTL,
  and runs OpenSTA's report_power with the typical library, the flow's
  extracted parasitics and the replay's VCD over the same start-to-done
  interval. It prints idd_core_ua, control_ua, control_idle_ua, idd_ua and
  control_share.
- `make curves FROM=FOLDER` draws the datasheet's curves (doc/raw_code.png,
  trim_error.png, rail_startup.png and ldo_loop.png) with gnuplot from the CI
  run whose build/ lies in FOLDER (doc/curves.tcl). It installs Debian's
  gnuplot-nox when gnuplot is missing. CI does not run it.
- `make nominal` refits the curvature line; `make accuracy` reruns the ring
  pair's integration record (about 32 CPU-minutes, kept out of CI).
- `make pictures` draws each leaf schematic as a PNG in doc/ (doc/ota5t.png
  and so on) from xschem's SVG, through build/pictures. It installs Debian's
  librsvg2-bin and imagemagick when rsvg-convert or convert is missing. CI
  does not run it.
- `make crossings` runs each block's shortest bench at the five crossing
  corners of benches/crossings.toml through `signoff sim` (about 80
  CPU-minutes, kept out of CI) and prints each row's figure at each corner.
  doc/crossings.md records its runs.
- Every whole-sensor ngspice process, from any bench, waits for one of as
  many slots as the process may use cores (benches/slot.sh, lock files in
  build/slots, flock from util-linux), so that benches started together do
  not crowd the cores. `TSENSE_SLOTS=N` sets another count.
- benches/tsense.cir is the whole-sensor deck. It runs by hand with ngspice
  from a run folder that holds run.spice (corner, cells in their view,
  parameters), as `make convert` writes in build/convert/tt/convert_logic.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (rings, level shifter, tff, OTA, LDO pass stage) |
| layout/ | the Magic Tcl script that draws both rings, the rule measurement (LU.b and wide-metal spacing) and the layout picture script |
| spice/ | SPICE levels above the leaves (ldo, window, counter, wires, tsense_core), the ring wire estimates that the ring benches share with wires, and the logic views of the tff and the counter's output drivers |
| rtl/ | conversion control in SystemVerilog |
| flow/ | the stock OpenROAD flow's settings, the control's SDC and the script that routes and measures it |
| model/ | the real-number model of the core in SystemVerilog, and its parameters at each corner (generated by `make model-params`) |
| benches/ | ngspice decks, the whole-sensor deck and the command benches in Tcl |
| trim/ | trim and correction procedures, nominal words and the curvature fit |
| tests/ | the project's own tests and the planted faults |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet and its curves (doc/curves.tcl), design review table, design notes, the crossing record and a picture of each leaf schematic |
