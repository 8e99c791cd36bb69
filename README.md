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

Every figure in this section comes from schematic netlists (no block is drawn
yet) and from the CI run of commit 4a630c9: .ci/run on a clean clone on all
eight cores of the machine, empty HOME, `signoff run signoff/tsense.toml`
inside it. The row tables are signoff's own report of that run
(build/signoff/tsense/spec/table.md and values.csv). The run ended SIGNOFF
OPEN: 31 of 38 rows passed, and the 7 that failed are all on the pending list
(supply_current and six rows of parts not built yet); the planted fault was
caught. The whole-sensor benches ran in the logic view of the counting chain.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_time (us) | at most 2.0 | 1.08 | 1.24 | 0.96 |
| resolution_coarse (C/LSB) | at most 1.2 | 0.833 | 1.000 | 0.684 |
| resolution_fine (C/LSB) | at least 0.5 | 0.735 | 0.877 | 0.610 |
| trim2_error (C) | at most 2.5 | 1 | 1 | 0 |
| trim2_error_stretch (C) | at most 1.5 | 1 | 1 | 0 |
| trim1_error_stretch (C) | at most 3.0 | 1 | 17, missed | 16, missed |
| function_corners (LSB) | at least 1 | 34 | 28.5 | 41 |
| supply_shift (C) | at most 3.0 | 0.758 | 0.904 | 0 |
| ripple_spread (LSB) | at most 2 | 1 | | |
| function_typical (LSB) | at most 1 | 0 | | |
| supply_current (uA) | at most 100 | not measured, pending | | |
| ldo_stability (deg) | at least 45 | 58.5 | 54.8 | 59.1 |
| ldo_startup (us) | at most 10 | 2.00 | 2.21 | 1.97 |
| trim_offset_cover (steps of the offset word, worst of 30 samples) | at least 0 | 1946 | | |
| trim_gain_cover (steps of the gain word, worst of 30 samples) | at least 0 | 739 | | |
| model_agreement, logic and flow rows | | not built, pending | | |

trim1_error_stretch is a stretch row, which gates nothing: the one-point trim
keeps tt's gain word, and the count's slope moves by about 20 % with the MOS
corner (doc/design_notes.md). supply_current waits for the control's share
from its routed netlist; the transistor part is below.

The project's own rows, from the same report:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ring_window (us) | at most 1.6 | 0.863 | 1.025 | 0.734 |
| ring_slope, ring_slope_max (LSB/C) | 0.9 to 1.9 | 1.220 to 1.393 | 0.975 to 1.170 | 1.470 to 1.630 |
| counter_odd_codes / counter_even_codes | at least 1 / 1 | 8 / 8 | 7 / 9 | 9 / 7 |
| counter_count_exact, counter_views_equal | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tff_toggle, tff_clear, tff_hold | 1 each | 1 each | 1 each | 1 each |
| tff_speed (MHz) | at least 950 | 2800 | 2000 | 4000 |
| ldo_settled_by_ready (us) | at most 4 | 2.60 | 2.73 | 2.72 |
| ldo_ripple (mV) | at most 5 | 1.84 | 1.33 | 2.75 |
| ldo_line_shift (mV) | at most 1.2 | 0.121 | 0.404 | 0.080 |
| view_check (LSB) | at most 1 | 0 | 0 | 1 |
| op_sweep (failed operating points of 60) | 0 | 0 | 0 | 0 |
| trim_curve_cover (steps of the curve word, worst of 30 samples) | at least 0 | 310 | | |
| untrimmed_raw_spread (mean -3 / +3 sigma of raw at 25 C, LSB) | 33 to 4095 | 502.2 / 605.4 | | |
| untrimmed_span_spread (mean -3 / +3 sigma of the 25 to 100 C span, LSB) | 62.5 to 150 | 92.9 / 105.2 | | |

The view check at fast_hot sits on its limit: the conversion wholly on
transistors read 878 and the logic view 879. The ring pair now carries the
wire estimates of the whole sensor, so its window and slopes differ from
earlier runs (doc/design_notes.md).

What the whole-sensor benches printed in the same run (their command.log
under build/signoff/tsense/spec), beside the row figures:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| transfer: raw at -20 / 25 / 60 / 100 / 125 C | 501 / 555 / 600 / 654 / 688 | 371 / 416 / 453 / 497.5 / 526 | 656 / 721.75 / 775 / 838 / 879 |
| transfer: trim words gain / offset / curve | 776 / 2088 / -179 | 942 / 1555 / -233 | 661 / 2732 / -126 |
| supply: raw at 1.14 / 1.20 / 1.26 V, 25 C | 556 / 555 / 555 | 416 / 415 / 415 | 721 / 721 / 721 |
| view_check: raw on transistors / logic view | 555 / 555 | 371 / 371 | 878 / 879 |
| op_sweep: worst rail error (mV) | 0.64 | 0.72 | 0.62 |
| counter_parity: counter current at the sweep's C (uA) | 13.8 | 8.1 | 28.4 |

At fast_hot the transfer read 721.75 and 838 at the trim points, where the
CI run of commit e8d7539 read 721.5 and 838.5 with the same devices and
connections (netgen, doc/design_notes.md). The redrawn leaves list their
devices in another order, which we take to be the cause, since the order of
the solution can move a reading by a fraction of an LSB. No run of the old
order at the new commit checked it.

At tt the ripple bench read 556, 555, 555, 556, 556 and 556 at its six
phases, with up to 5.97 mV peak to peak on the rail over a conversion. The
sequence bench raised done 890 ns into each 2 us slot with raw 555 twice, and
its conversion wholly on transistors read 555 with 54.9 uA of VDD plus IBIAS
current (idd_core_ua, without the control).

### Mismatch and noise

trim_cover simulates the LDO, both rings and their shifters with the kit's
mismatch models, 30 fixed-seed samples at tt, each at 25 and 100 C from a
settled rail, and turns each pair of readings into trim words by the
product's two-point procedure. In the run above the worst sample left 1946
steps of the offset word, 739 of the gain word and 310 of the curve word to
the ends of their ranges. The untrimmed spread is wide and almost all from
the counted ring's minimum devices: 3 sigma of raw at 25 C is 51.6 LSB
(mean 553.8), about 39 C at 0.76 C per LSB, and 3 sigma of the 25 to 100 C
span is 6.2 LSB (mean 99.1, 6.2 %). doc/design_notes.md gives the spread of
each period.

Devices are silent in a transient, so the ripple bench also prints an
estimate of the conversion's spread from ring jitter, from .noise of one
stage of each ring at its switching point (benches/noise.tcl). At tt it read
3.16 ps an edge for W and 1.50 ps for C, and noise_estimate_sigma_lsb =
0.10 LSB. It is an estimate, not a simulated spread.

### Crossings

Each block's shortest bench ran once outside CI at five corners that cross
the specification's ranges: ss at 1.14 V and 125 C, ff at 1.26 V and -20 C,
ff at 1.14 V and 125 C, and each outer corner with the opposite passives
(`make crossings`). Every row was met at every crossing. The start-up bench
ended before the rail settled at 125 C with the wcs passives and now runs
to 5.5 us. doc/crossings.md gives the figures and the runs that made them.

## Cost of the whole sensor

The whole-sensor deck holds 183 MOS devices with the counting chain in its
logic view (every tff and the counter's output drivers as XSPICE logic
between bridges) and 675 with it wholly on transistors (ngspice's expanded
listing). `make cost`, 1 us of the deck of commit 0e2e19f at trap, 50 ps cap,
reltol 1e-3 and trtol 20, four runs side by side on the 8-core machine
otherwise idle, one run each:

| corner | view | accepted points | CPU (s) |
|---|---|---|---|
| tt | logic | 21867 | 82.2 |
| tt | transistor | 21071 | 329.2 |
| slow_cold | logic | 21252 | 68.0 |
| slow_cold | transistor | 20854 | 308.0 |

The same deck's runs vary by about 15 % in CPU time from one hour to the next
on this machine. Each run with a settled start is preceded by
benches/rail_load.cir, 5 to 10 s of one core, which measures the load that
the rail carries until en.

The CI run of commit 4a630c9 took 174.9 core-minutes (10419 s user and 76 s
system) and 25.6 minutes of wall time on all eight cores, within the budget
of 200 core-minutes that fits CI's 120 minutes on a 2-core machine. Earlier
runs, before trim_cover, the noise estimate and the longer ldo_start, took 186.6
core-minutes on two cores (commit e8d7539, pinned by taskset) and between
172.4 and 214.8 on eight, since this machine's speed varies by about 15 %
from one run to the next (doc/design_notes.md, CI over its budget). Each
bench's ngspice CPU time and wall time in the run of commit 4a630c9,
sampled every 2 s by .ci/bench_cpu.sh, so that a run of a few seconds reads
up to 2 s short:

| bench | tt core-min / wall-min | slow_cold | fast_hot |
|---|---|---|---|
| transfer (5 processes) | 21.2 / 17.4 | 20.3 / 13.4 | 22.1 / 11.5 |
| supply (4 processes) | 6.7 / 5.0 | 6.9 / 2.2 | 7.4 / 14.3 |
| view_check (2 processes, one on transistors) | 8.2 / 7.4 | 7.2 / 7.0 | 8.4 / 8.1 |
| ripple (6 processes and the noise estimate) | 13.8 / 18.0 | | |
| sequence (2 processes, one on transistors) | 15.4 / 21.3 | | |
| trim_cover (30 samples, one process each) | 3.7 / 0.1 each | | |
| counter_parity (2 processes) | 3.1 / 2.4 | 3.9 / 3.0 | 2.6 / 1.9 |
| ldo_start | 2.0 / 2.0 | 1.2 / 1.1 | 2.8 / 2.7 |
| tff_toggle | 1.6 / 1.6 | 1.5 / 1.5 | 1.6 / 1.6 |
| ring_pair | 1.1 / 1.0 | 1.0 / 1.0 | 1.2 / 1.2 |
| op_sweep | 1.0 / 1.0 | 1.5 / 1.5 | 1.0 / 1.0 |
| ldo_loop | 0.5 / 0.4 | 0.4 / 0.4 | 0.4 / 0.4 |
| ldo_psr | 0.3 / 0.2 | 0.3 / 0.2 | 0.3 / 0.3 |
| fault ldo_miller_to_vss (ldo_loop) | 0.4 / 0.4 | 0.4 / 0.4 | 0.4 / 0.4 |

All ngspice processes together took 171.7 core-minutes; the rest of the run
(Icarus builds, xschem, the project's own tests) took about 3.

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
(778 and -168), which leaves the process's spread of the slope; see the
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
| cells/ | xschem leaf cells (rings, level shifter, tff, OTA, LDO pass stage), the rings typed out by cells/rings.tcl |
| spice/ | SPICE levels above the leaves (ldo, window, counter, wires, tsense_core) and the logic views of the tff and the counter's output drivers |
| rtl/ | conversion control in SystemVerilog |
| benches/ | ngspice decks, the whole-sensor deck and the command benches in Tcl |
| trim/ | trim and correction procedures, nominal words and the curvature fit |
| tests/ | the project's own tests and the planted faults |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, the crossing record and a picture of each leaf schematic |
