# cairn-therm

cairn-therm is a trimmed on-die temperature sensor hard macro for a
power-management chip on IHP SG13G2 (sg13_lv devices). It runs from 1.14 to
1.26 V over -20 to 125 C and reports die temperature as a signed code of 1 C
per LSB, for thermal foldback and over-temperature shutdown.

Two ring oscillators share a local 0.89 V rail from a small LDO. The window
ring W is built from two-high stacks of 0.35 um devices and slows down with
temperature. The counted ring C is built from minimum-length plain inverters
and speeds up. The window lasts 128 periods of W, and both edges of C are
counted during it, so the raw code rises with temperature. The control
corrects the code from the offset, gain and curvature trim words.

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

Every figure in this section comes from schematic netlists (no block is drawn
yet) and from the CI run of commit 2bb2a4d: .ci/run on a clean clone, 8
cores, empty HOME, `signoff run signoff/tsense.toml` inside it. The row tables
are signoff's own report of that run (build/signoff/tsense/spec/table.md and
values.csv). The run ended SIGNOFF OPEN: 26 of 35 rows passed, and the 9 that
failed are all on the pending list (supply_current and eight rows of parts not
built yet); the planted fault was caught. The whole-sensor benches ran in the
logic view of the counting chain.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_time (us) | at most 2.0 | 1.40 | 1.64 | 1.24 |
| resolution_coarse (C/LSB) | at most 1.2 | 0.833 | 1.029 | 0.709 |
| resolution_fine (C/LSB) | at least 0.5 | 0.744 | 0.870 | 0.635 |
| trim2_error (C) | at most 2.5 | 1 | 1 | 1 |
| trim2_error_stretch (C) | at most 1.5 | 1 | 1 | 1 |
| trim1_error_stretch (C) | at most 3.0 | 2 | 17, missed | 13, missed |
| function_corners (LSB) | at least 1 | 33.25 | 28.75 | 39 |
| supply_shift (C) | at most 3.0 | 0 | 0 | 1.30 |
| ripple_spread (LSB) | at most 2 | 1 | | |
| function_typical (LSB) | at most 1 | 0 | | |
| supply_current (uA) | at most 100 | not measured, pending | | |
| ldo_stability (deg) | at least 45 | 58.6 | 54.8 | 59.0 |
| ldo_startup (us) | at most 10 | 2.00 | 2.21 | 1.97 |
| trim_offset_cover, trim_gain_cover, model_agreement, logic and flow rows | | not built, pending | | |

trim1_error_stretch is a stretch row, which gates nothing: the one-point trim
keeps tt's gain word, and the count's slope moves by about 20 % with the MOS
corner (doc/design_notes.md). supply_current waits for the control's share
from its routed netlist; the transistor part is below.

The project's own rows, from the same report:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ring_window (us) | at most 1.6 | 1.156 | 1.368 | 0.987 |
| ring_slope, ring_slope_max (LSB/C) | 0.9 to 1.9 | 1.211 to 1.398 | 0.970 to 1.178 | 1.453 to 1.626 |
| counter_odd_codes / counter_even_codes | at least 1 / 1 | 9 / 7 | 6 / 10 | 7 / 9 |
| counter_count_exact, counter_views_equal | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tff_toggle, tff_clear, tff_hold | 1 each | 1 each | 1 each | 1 each |
| tff_speed (MHz) | at least 660 | 2800 | 2000 | 4000 |
| ldo_settled_by_ready (us) | at most 4 | 2.61 | 2.73 | 2.72 |
| ldo_ripple (mV) | at most 5 | 1.85 | 1.33 | 2.76 |
| ldo_line_shift (mV) | at most 1.2 | 0.117 | 0.401 | 0.083 |
| view_check (LSB) | at most 1 | 0 | 0 | 0 |
| op_sweep (failed operating points of 60) | 0 | 0 | 0 | 0 |

What the whole-sensor benches printed in the same run (their command.log
under build/signoff/tsense/spec), beside the row figures:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| transfer: raw at -20 / 25 / 60 / 100 / 125 C | 492 / 546 / 590 / 643.75 / 677 | 366 / 409.75 / 446 / 491.25 / 520 | 642 / 705.5 / 757 / 820 / 859 |
| transfer: trim words gain / offset / curve | 786 / 2054 / -189 | 942 / 1530 / -249 | 671 / 2669 / -139 |
| supply: raw at 1.14 / 1.20 / 1.26 V, 25 C | 546 / 546 / 546 | 410 / 410 / 410 | 703 / 705 / 705 |
| view_check: raw on transistors / logic view | 546 / 546 | 366 / 366 | 859 / 859 |
| op_sweep: worst rail error (mV) | 0.64 | 0.72 | 0.62 |
| counter_parity: counter current at the fastest C (uA) | 12.1 | 11.0 | 16.0 |

At tt the ripple bench read 546, 545, 545, 546, 546 and 546 at its six
phases, with 3.5 to 6.0 mV peak to peak on the rail over a conversion. ldo_psr's
small-signal gain gives 1.85 mV of amplitude (3.7 mV peak to peak), and the
transfer runs at tt, with no ripple, 0.2 to 0.5 mV; the difference has not
been investigated. The sequence bench raised done
1190 ns into each 2 us slot with raw 546 twice, and its conversion wholly on
transistors read 546 with 48.1 uA of VDD plus IBIAS current (idd_core_ua,
without the control).

After that run, benches/ring_pair.sp was changed to skip Newton's first
iteration at its operating points, which had needed ngspice's transient
fallback at slow_cold. Rerun at each corner with `signoff sim`, its row figures
agree with the table above within 0.0002 LSB/C.

## Cost of the whole sensor

The whole-sensor deck holds 224 MOS devices with the counting chain in its
logic view (every tff and the counter's output drivers as XSPICE logic
between bridges) and 716 with it wholly on transistors, the bench's four kit
driver cells included (ngspice's expanded listing of the cost runs). `make cost`, 1 us of the deck of
commit 54bc94d at trap, 50 ps cap and reltol 1e-3, four runs side by side on
an otherwise idle 8-core machine, one run each:

| corner | view | accepted points | CPU (s) |
|---|---|---|---|
| tt | logic | 24665 | 93.0 |
| tt | transistor | 24451 | 363.0 |
| slow_cold | logic | 23128 | 79.5 |
| slow_cold | transistor | 23146 | 325.6 |

Each run with a settled start is preceded by benches/rail_load.cir, about 15 s
of one core, which measures the load that the rail carries until en.

The CI run of commit 2bb2a4d took 277.6 core-minutes (make test: 16510 s user
and 147 s system) and 39.1 minutes of wall time on 8 cores. That is over the
budget of 200 core-minutes, which is what fits CI's 120 minutes on a 2-core
machine; on 2 cores the run would take about 139 minutes. ci_budget is on the
pending list, and doc/design_notes.md (CI over its budget) gives the cuts
taken and the one left. Each bench's ngspice CPU time and wall time in that
run, sampled every 2 s by .ci/bench_cpu.sh (its report split by corner, run on
the run's own samples); all benches start together and share the cores:

| bench | tt core-min / wall-min | slow_cold | fast_hot |
|---|---|---|---|
| transfer (5 processes) | 35.9 / 33.0 | 34.5 / 32.7 | 39.2 / 33.7 |
| supply (4 processes) | 16.9 / 19.1 | 15.9 / 18.6 | 17.9 / 19.8 |
| view_check (2 processes, one on transistors) | 13.1 / 13.3 | 12.6 / 12.9 | 13.9 / 13.6 |
| ripple (6 processes) | 24.6 / 18.6 | | |
| sequence (2 processes, one on transistors) | 23.5 / 34.0 | | |
| counter_parity (2 processes) | 2.8 / 2.2 | 2.7 / 2.1 | 2.6 / 2.0 |
| ldo_start | 2.0 / 2.0 | 1.1 / 1.1 | 2.8 / 2.9 |
| tff_toggle | 1.3 / 1.3 | 1.3 / 1.4 | 1.4 / 1.4 |
| ring_pair | 1.0 / 1.0 | 1.0 / 1.0 | 1.1 / 1.1 |
| op_sweep | 0.7 / 0.7 | 0.6 / 0.6 | 0.7 / 0.6 |
| ldo_loop | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 |
| ldo_psr | 0.3 / 0.3 | 0.3 / 0.3 | 0.4 / 0.3 |
| fault ldo_miller_to_vss (ldo_loop) | 0.5 / 0.5 | 0.5 / 0.5 | 0.6 / 0.6 |

All ngspice processes together took 275.8 core-minutes; the rest of the run
(Icarus builds, xschem, the project's own tests) took about 2.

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

The clock must not be slower than 25 MHz, because a conversion takes up to
seven clock cycles plus one W period and the window, and must finish within
2 us at the slow corner.

## Reading and trim

The reading is t = (4 raw - trim_offset) trim_gain / 4096 and temp =
round(t + c2 (t - 25)(t - 100)), with c2 = trim_curve / 2^18 per C. The
RTL (rtl/tsense_ctrl.sv) and trim/correct.tcl compute it alike in integers.

The two-point trim (trim/trim.tcl, `tsense::trim2`) averages four
conversions at 25 C (r1) and four at 100 C (r2) and writes all three words.
The curvature word is a fixed line in q = r2 / r1, whose constants
trim/fit_nominal.tcl fits over ring-pair runs at tt, ss and ff with both sets
of passives, sf and fs (`make nominal`, trim/nominal.tcl). The one-point trim
(`tsense::trim1`) reads 25 C only and keeps tt's gain and curvature words
(766 and -173), which leaves the process's spread of the slope; see the
stretch row above.

## Setting up and running

The project needs these tools on the machine: ngspice with its XSPICE code
models and the Icarus bridge (ivlng), xschem, Icarus Verilog, Tcl 8.6 with
tcltest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row of the specification. Only a run of `signoff`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list in signoff/pending.

- `make test` is the test command: it builds every netlist and the control,
  runs the project's own tests (`make own-tests`, bash tests/run_tests.sh),
  then `signoff run` on each configuration in signoff/, and prints the open
  items. .ci/run installs the Debian packages that it needs, calls
  `make test`, and prints the CPU time of every bench; it passes with an
  empty HOME.
- `make convert` runs one conversion of the whole sensor at tt and 25 C in
  the logic view, in a few minutes, and prints the raw code and temp.
  `make convert VIEW=transistor` puts the window and counter wholly on
  transistors.
- `make cost` runs 1 us of the whole sensor at tt and slow_cold in each view,
  four runs side by side, and prints points and CPU seconds. Run it on an
  otherwise idle machine.
- `make nominal` refits the curvature line; `make accuracy` reruns the ring
  pair's integration record (about 32 CPU-minutes, kept out of CI).
- benches/tsense.cir is the whole-sensor deck. It runs by hand with ngspice
  from a run folder that holds run.spice (corner, cells in their view,
  parameters), as `make convert` writes in build/convert/tt/convert_logic.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (rings, level shifter, tff, OTA, LDO pass stage) |
| spice/ | SPICE levels above the leaves (ldo, window, counter, wires, tsense_core) and the logic views of the tff and the counter's output drivers |
| rtl/ | conversion control in SystemVerilog |
| benches/ | ngspice decks, the whole-sensor deck and the command benches in Tcl |
| trim/ | trim and correction procedures, nominal words and the curvature fit |
| tests/ | the project's own tests and the planted faults |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
