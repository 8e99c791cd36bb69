# Design notes

Each design failure met while building the sensor, with its cause and the fix.
Figures are from schematic simulations through `signoff sim` unless a note says
otherwise.

## Rings

### A three-high stacked ring did not start at slow_cold

The first sense ring used three NMOS and three PMOS in series per stage. At
ss, 1.14 V and -20 C on the 0.89 V rail, the stacks left too little overdrive
and the ring settled at its mid-point instead of oscillating. The stack was
cut to two high, which oscillates at every corner and temperature.

### Short-channel stacks gave too little slope

With two-high stacks of 0.13 um devices, the relative temperature coefficient
of the stacked ring differed from the plain ring's by only about 0.03 %/C at
0.89 V, far less than the dual-ring study reports at 1.2 V ("A study on the
characteristics of the time-domain temperature sensor depending on CMOS design
parameters and cascode stages", Fig. 2.2). That gives
under 0.5 LSB/C at any count we can afford in 1.6 us. At 0.89 V the
minimum-length plain ring is threshold-dominated and speeds up with
temperature (about -0.09 %/C), while 0.35 um stacks are mobility-dominated and
slow down (about +0.13 %/C). Using the long stacks as the window ring and the
short plain ring as the counted ring gives the two coefficients opposite signs,
and the slope became 1.2 to 1.4 LSB/C at tt.

### MOS load capacitance cut the counted ring's coefficient

Loading each plain stage with NMOS gate capacitance to set the period added a
capacitance that rises with temperature, which cancelled part of the plain
ring's negative coefficient. MIM capacitors (1.55 um square) per stage set the
period without a temperature-dependent part.

### The ring_pair measure window overran at slow_cold

At slow_cold the window ring's period is about 10 ns, so the measure that
waited for the ninth rising edge ran past the end of a 120 ns transient and
kept its old value. The transient was lengthened to 170 ns, and each measured
vector is preset to -1 and checked, so a missing edge now stops the run
instead of reusing a stale figure.

## Level shifter and counting

### The level shifter lost every edge at slow_cold

The first shifter was a plain cross-coupled pair with 0.5 um inputs and
0.15 um PMOS loads. At ss, 1.14 V and -20 C an input at the 0.89 V rail could
not overcome a load with its full gate drive, and the output stopped switching
above 280 MHz. A PMOS in series with each load, gated by the same input, now
limits the pull-up while that input is high. The input NMOS shrank to 0.35 um,
so that the gate area on each ring tap (NMOS plus series PMOS) still equals
the 0.5 um x 0.13 um dummy on the other stages.

### The code was one high when C was high at the opening

With count[0] taken as the gated level itself, the code is exact only when
the gated level is low at the opening, which would add a spread of 2 LSB over
random opening phases. count[0] is now the gated level XOR its level at the
opening, which a second latch holds.

### Opening and closing apertures about 45 ps early

The first exact counter still counted a C edge 46 ps before OPEN and lost one
42 ps before CLOSED, because both latches need about two inverter delays of
setup and the opening latch sampled an already delayed level. Both latches now
take C directly with their hold delayed by two inverters, and the ripple
stages are released about 200 ps after the opening. counter_parity then gave
no count error at tt, slow_cold and fast_hot.

### Counter current over budget from its output wires

count[0] switched at the C frequency into its 20 fF wire to the control, and
the counter drew 30.6 uA at 440 MHz. The outputs are now NOR gates held low
until CLOSED, and the counter draws about 12 uA at 440 MHz.

## Benches

### Checks that failed on good circuits

- The tff frequency sweep never ran, because `$f_mhz.e6` was read as a
  variable name. The loop now runs over frequencies in hertz.
- Levels preset to -1 and rejected below zero made tff_clear_ok fail on a
  settled low node at -0.1 mV. Levels are now preset to -100 and rejected
  below -10.
- The whole-sensor bench reported done on the clock edge after done, so a run
  ended as done rose had no report of it. The report is now made as done
  rises.

### tff sweep state lost between runs

The tff frequency sweep kept its state in vectors, which live in the plot of
the run that made them. Each `reset` and `run` of the sweep makes a new plot,
so from the second step on the loop read an unknown vector, ngspice warned,
and signoff voided every tff_toggle run in CI. The printed 1000 MHz was only
the first step. The sweep now keeps its state in shell variables.

### Count bus reversed between the core and the control

The whole-sensor deck wired the core's COUNT0 to COUNT11 pins to nets named
from bit 11 down, while the control's input vector took the same names top bit
first, so every raw code reached the control with its 12 count bits reversed.
The CI run on the commit before the fix showed it: raw 1400 at tt and -20 C,
where the ring pair predicts about 493, is 490 with its bits reversed. The
core's pins now get the nets in ascending order. That CI run was not repeated
after the fix.

### Corner parameters cannot be evaluated in .control

`{vref}` and `{vdd}` in a .control block are not evaluated by ngspice, so a
measure level written that way was empty. Levels used by .control lines are
now either measured from the circuit (the ring rail) or passed with .csparam.

### The ring pair's operating point fell back to a transient

In the CI run of commit 2bb2a4d, signoff noted that an operating point of
ring_pair converged only by ngspice's transient fallback: at slow_cold every
gmin and source step failed at one temperature, and at tt two temperatures
needed source stepping. It is the same start from NaN as in the whole-sensor
deck (below, operating point lost in the supply bench), so ring_pair.sp now
skips Newton's first iteration and keeps a 1 pA/V shunt on every node. Rerun
at each corner (signoff sim, one corner at a time), no step failed, and each
row's figure agreed with the CI run's within 0.0002 LSB/C of slope.

## Cost of the whole sensor

### A conversion cost eleven minutes at the configuration's tolerance

The whole core on transistors (about 600 devices, 19 tff cells among them) ran
400 ns in 257 s at tt with reltol 1e-4, so one conversion of about 2 us took
over 20 minutes and the planned benches would not fit in CI. The timestep is
set by the 30 to 50 ps edges of the counted ring and the first counter stages,
and every device is evaluated at each step, so the cost is close to devices
times steps. We took the cuts in the planned order:

- Simulator options. The same 1.3 us run of the core (window armed at 160 ns)
  was made at reltol 1e-4 and 1e-3. The code read 545 and 543, and stop rose at
  1214.9 and 1215.3 ns. The 2 LSB offset is common to all temperatures and is
  removed by the trim, so the whole-sensor decks run at 1e-3, which is about
  1.6 times faster. Block benches keep 1e-4.
- The control's XSPICE devices made ngspice lower trtol from 7 to 1 for the
  whole circuit, which the block benches never see. `set xtrtol=7` puts the
  default back.
- A larger step cap was tried and rejected. With a 100 ps cap in place of
  50 ps, the same run read 533 and stop rose 4 ns later, and with 200 ps the
  run stopped with too small a timestep where the rings start.
- Runs end when done first rises, and each temperature or supply point is its
  own process.

### Logic view of the counting chain

Every tff and the counter's 13 output drivers now take an XSPICE logic view
in the whole-sensor benches (spice/tff_logic.spice,
spice/counter_out_logic.spice), and the bench's control inputs reach the
control's bridge without kit buffers. 1 us of the core at tt, 25 C (trap,
50 ps cap, reltol 1e-3) then took 24683 accepted points and 97 to 117 s of
one core, against 24438 points and 376 s wholly on transistors (cost runs of
benches/tsense.cir in build/convert, one run each, with other runs on the
machine). The logic view saves devices, not steps: a copy whose ripple
stages never toggled took the same 24502 points, so the steps are set by the
ring edges and not by the bridges. At 1e-4 the same microsecond took 48555
points.

### CI over its budget of 200 core-minutes (not met)

The budget is 200 core-minutes, so that CI fits its 120 minutes on a 2-core
machine. The CI run of commit 2bb2a4d (.ci/run on a clean clone, 8 cores,
empty HOME) took 277.6 core-minutes (make test: 16510 s user and 147 s
system) and 39 minutes of wall time. On 2 cores that is about 139 minutes,
over the limit. The ngspice processes, sampled every 2 s by .ci/bench_cpu.sh,
took 275.8 of them:

| bench | tt | slow_cold | fast_hot | all (core-min) |
|---|---|---|---|---|
| transfer | 35.9 | 34.5 | 39.2 | 109.7 |
| supply | 16.9 | 15.9 | 17.9 | 50.7 |
| view_check | 13.1 | 12.6 | 13.9 | 39.6 |
| ripple | 24.6 | | | 24.6 |
| sequence | 23.5 | | | 23.5 |
| block benches, op_sweep and the fault | | | | 27.7 |

The cuts of the plan were taken in its order:

1. Logic views of every tff and of the counter's output drivers in every
   whole-sensor bench. 1 us of the sensor at tt costs 93 s of one core in the
   logic view against 363 s wholly on transistors (`make cost`, four runs side
   by side on an otherwise idle 8-core machine, with the deck of commit
   54bc94d).
2. A shorter settle before each start. The settled start was made settled
   (the preload, above), so the transfer bench went from 2 us back to 640 ns
   after en, and the view check and the current run start 200 ns after en.
   This took about 1.4 us from each of the transfer bench's 15 processes and
   0.44 us from each of the four transistor runs, by the cost per us above
   about 40 core-minutes (an estimate, not a second CI run), less the 40
   preload runs of about 15 s each (10 core-minutes).
3. Shorter block benches. ldo_start runs 4.5 us instead of 6 us and
   tff_toggle holds its clock 30 ns instead of 300 ns, and the block benches
   together took 27.7 core-minutes, which leaves little to cut there.
4. Fewer ring stages: not taken. It is the only cut left that the plan
   allows, and it shortens only the window. With W at five stages and C at
   seven, the window is 5/7 as long and N about 8 % smaller, which saves
   about 17 % of a run that includes its settle, some 40 core-minutes, and
   still leaves about 235. It also redraws both rings, refits every trim
   constant and moves every ring figure just before the rings are drawn.

What costs the time is the sensor itself: a microsecond takes about 24000
accepted points, close to the 20000 that the 50 ps cap allows, and each point
takes 3.4 Newton iterations over 224 PSP devices. In 300 ns of
benches/tsense.cir at tt in the logic view, matrix load was 21.1 s of 23.7 s,
and with the co-simulated control's outputs held by sources the run took
22.1 s, so the control costs about 7 % (one run each). The rows and their corners fix 11 whole-sensor processes a corner
and 8 more at tt, so the budget stays unmet, and ci_budget stays on the
pending list with these figures.

## Whole-sensor benches

### The tff logic view never toggled

ngspice node names are not case sensitive, so the bridge's digital node `ck`
was the analog port CK, and the bridge drove its own input. The digital nodes
are now named clock, clear, state and state_b.

### The logic view was silently not used

ngspice keeps the first of two `.subckt` definitions of one name and only
warns about the rest, so an appended logic view left every tff on
transistors. benches/views.tcl removes the transistor block and includes the
logic view in its place, and fails unless there is exactly one block with the
same ports.

### The overflow flag shared its net with the OVF port

The counter's flag flop drove a net named ovf, which is the port OVF, so its
output and the OVF output driver were one node. On transistors the two only
fought after an overflow, which no bench reaches, so nothing showed it. With
both in logic views, two bridge outputs on one node made the matrix singular
at the operating point. The flag's nets are now overflow and overflow_b.

### The co-simulated control runs one analysis a process

A second analysis in one ngspice process stops Icarus with "This VVP
simulation has already run and can not be reused". The operating-point sweep
needs 60 analyses, so op_sweep.cir holds the control in reset with constant
lows on its outputs, which is what the control drives at the operating point
and for the first 20 ns of every run.

### ngspice's notes landed out of order in the logs

With stdout redirected to a file, echo lines were buffered while the solver's
notes on stderr were not, so a note could appear under the wrong case of the
sweep. Every run now starts ngspice under `stdbuf -oL`.

### The settled start is not settled

A settled start holds the LDO on with the rings stopped and its dummy load on,
and hands the rail to the rings at en. The dummy draws ten times IBIAS, about
20 uA, while the rings draw 15 to 30 uA, so the rail steps at the handover and
settles with the loop's slow tail. Measured on the logic view (1.6 us runs of
benches/tsense.cir with the rail written out): +6 mV at tt and 25 C, +30 mV at
slow_cold and -20 C, -31 mV at fast_hot and 125 C, each peaking about 200 ns
after en. 640 ns after en the rail was still 0.8 mV, 2.5 mV and 6.5 mV from
final, against a sensitivity of 0.65 LSB/mV (ring pair at tt, VREF 0.885 and
0.895 V). The transfer bench, whose readings are absolute, now waits 2 us
before its first conversion. The supply, ripple and view benches and the
transistor current run compare runs made alike, so the common settling error
cancels in them and they keep 640 ns. The product itself is not affected,
because en raises LDO_EN and RING_EN together and ready waits 200 cycles.

The wait cost 1.4 us of whole-sensor transient in each of the transfer
bench's 15 processes, so the start was made settled instead. The cause is the
load step: the dummy is a fixed mirror of IBIAS, about 23 uA, and the rings
draw 14 uA at slow_cold and -20 C and 30 uA at fast_hot and 125 C. Until en,
a bench current source on the rail (IPRELOAD in benches/tsense_bench.spice)
now carries the difference, so the rail sits at its running value when the
rings take it over, as it does in the product at ready. benches/rail_load.cir
measures the difference in each run folder before the run, from the same
run.spice, in about 15 s of one core: two copies of the LDO with the dummy on
and off give the dummy's current from their supply currents, and the rings
with their shifters on an ideal copy of the rail give theirs, averaged from
50 to 450 ns. It read 22.49 and 29.94 uA (7.46 uA) at fast_hot and 125 C, and
23.00 and 14.20 uA (-8.80 uA) at slow_cold and -20 C.

Rail after en, from its value at the end of the run, in the logic view with
the conversion held off (runs of benches/tsense.cir with the rail measured,
working tree after commit d7f96ed):

| case | preload (uA) | 200 ns (mV) | 640 ns (mV) | 1200 ns (mV) |
|---|---|---|---|---|
| fast_hot, 125 C | none | -30.6 | -8.0 | -1.45 |
| fast_hot, 125 C | 8.5, from the rail's DC shift | +1.6 | +0.32 | +0.06 |
| fast_hot, 125 C | 7.46, rail_load.cir | -1.9 | -0.47 | -0.03 |
| slow_cold, -20 C | -8.80, rail_load.cir | -2.0 | +0.25 | 0.0 |

The 8.5 uA row comes from the rail's DC shift between the settled start and
the running rings, 0.66 mV, over the LDO's output resistance, 77 ohm (0.38 mV
for 5 uA more load). rail_load.cir reads about 1 uA under that at fast_hot,
which leaves 0.5 mV (0.3 LSB) at 640 ns, what the 2 us wait left before. The
transfer bench therefore takes the default 640 ns again. At slow_cold the rail
still dips 8 mV for about 50 ns as the rings start, which is over long before
ready. The view check, whose two runs share the rail, starts its conversion
200 ns after en. The operating-point sweep runs every temperature in one
process and keeps the preload at zero, which moves the rail by under 1 mV.

### Operating point lost in the supply bench at fast_hot

The first cut held clr low at the operating point, so every window flop and
latch of the core had more than one solution. clr is now held until en
rises. That alone did not cure it: the operating-point sweep (op_sweep) still
failed at 3 of its 60 points at fast_hot, 10 at slow_cold and 3 at tt. The
cause is in the solver's start, not in the circuit. With `set ngdebug`,
Newton's first iteration from zero overflows to NaN in every view, and does
so already for a chain of eight sg13_lv inverters or a stopped ring on an
ideal rail. Dynamic gmin stepping then reaches the true solution at 1e-12 S,
fails the last step to 0 S by chance (a 1 Gohm resistor anywhere moved the
outcome either way), and every later method fails after it. The solution at
1e-12 S was the true operating point: as a nodeset, plain Newton converged on
it at once. The whole-sensor decks now skip the first iteration and keep a
1e-12 S shunt on every node (`option noopiter gshunt=1e-12`, set after
`reset` in the sweep because reset clears options), and all 180 points of the
sweep converged at the first gmin pass.

### The logic views took their levels from the corner, not from their supply

Their input thresholds and output levels were the corner's vdd parameter, so
at the sweep's 1.14 V points at fast_hot every tff output sat at 1.26 V on a
1.14 V supply, and the levels stayed at full swing while source stepping
ramped the supply down. The views now switch at half their own VDD and drive
their outputs to it (spice/tff_logic.spice, spice/counter_out_logic.spice),
with the same delays.

### One tff delay for every corner broke the window at fast_hot

The tff logic view first used the slowest delay of the transistor cell over
all corners (305 ps, slow_cold), also at fast_hot, where the transistor cell
takes 150 ps. The window divider ripples through eight stages after a falling
W edge and the closing flop samples half a W period later, 3.1 ns at fast_hot
and -20 C. 8 x 305 ps left too little of it, and the transfer bench at
fast_hot read -20 C about 5 LSB high against the other temperatures (646
where the ring pair predicts 641 from the 25 to 125 C readings), which is the
2 T_W / T_C = 5.0 LSB of one more W period. Its trim error was 4 C. The views
now take the slowest delays of the corner that they run at (benches/views.tcl,
measured at -20 and 125 C on the transistor cell). The view check converts
only at the corner's own temperature (125 C at fast_hot, where half a W
period is 3.9 ns), so it could not see this.

## Trim

### A fixed curvature coefficient left 1.8 C at slow_cold

The ratio of the two ring periods bends with the MOS corner, so tt's
coefficient (-703 ppm/C) left +1.8 C at -20 C at slow_cold. The coefficient is
now the third trim word, trim_curve, written by the two-point trim from
q = r2 / r1 by the line c2 = c2_0 + k_2 (q - q_0). `make nominal` fits the
line over ring-pair runs at 25 C (schematic, gear, reltol 1e-4) at tt, ss and
ff with both sets of passives, sf and fs, through trim/corners.toml:

| corner | q | run's c2 (ppm/C) | line's c2 (ppm/C) | residual (ppm/C) | at -20 C (C) |
|---|---|---|---|---|---|
| tt | 1.180218 | -703.51 | -735.55 | +32.04 | 0.173 |
| ss, wcs | 1.200226 | -987.27 | -964.55 | -22.71 | -0.123 |
| ss, bcs | 1.200115 | -976.27 | -963.29 | -12.98 | -0.070 |
| ff, bcs | 1.163584 | -548.50 | -545.15 | -3.35 | -0.018 |
| ff, wcs | 1.163822 | -564.29 | -547.88 | -16.41 | -0.089 |
| sf | 1.178348 | -751.64 | -714.14 | -37.50 | -0.203 |
| fs | 1.185435 | -734.35 | -795.26 | +60.92 | 0.329 |

The line (c2_0 = -7.3555e-4 per C, k_2 = -1.14461e-2 per C, q_0 = 1.180218)
leaves at most 61 ppm/C, 0.33 C at -20 C, at fs. The trim words at these
corners run from -142 to -254, well inside the 10-bit range. One LSB of noise
on r2 moves the word by about 6 (25 ppm/C). The one-point trim keeps the tt
run's own word, -184.

### The one-point trim misses its stretch limit at the outer corners

The one-point trim reads the code at 25 C and keeps tt's gain and curvature
words (trim/nominal.tcl). The transfer bench's runs before CI read 17 C of
error at slow_cold and 13 to 14 C at fast_hot against the stretch limit of 3 C
(signoff sim, working tree of commits d7f96ed and 51c39d6). The count's slope
moves with the MOS corner, 1.08 LSB/C at slow_cold and 1.53 at fast_hot
against 1.30 at tt between 25 and 100 C, so a fixed gain word is 17 to 20 %
off, which over 100 C from the trim point is the error seen. The row is a
stretch row, which gates nothing, and signoff prints it as missed. The code
at 25 C tells the corner (410, 546 and 705 at slow_cold, tt and fast_hot), so
a gain word predicted from it, fitted as the curvature line is, is the way to
meet the row. It is not built and no attempt is recorded yet.

## LDO

### The OTA latched at ss and 125 C

With a narrow 2 um / 2 um PMOS mirror, the operating point at ss and 125 C
settled with the rail at 1.08 V. The mirror node sat level with the tail, so
the input device on the rail side was in triode and could not pull the pass
gate up. A wide mirror in weak inversion lifted the mirror node to 0.67 to
0.97 V across corners. ldo_loop and ldo_psr now stop if the rail is more than
30 mV from VREF.

### Phase margin of 25 to 35 deg at -20 C

The first cut (4 um / 1 um pair, 10 kohm series resistor) crossed over at 1.3
to 1.8 MHz. The gate-to-VDD capacitor sits on the pass gate, which pulls the
pass stage's pole well below that. A long narrow pair (2 um / 16 um) lowered
gm of the OTA, and a 41 kohm rppd in series with Cc put a left-half-plane zero
near the crossover, which gave 54 to 62 deg.

### Ripple over 5 mV and line shift of 5.5 mV

A 20 um pass device left saturation at 1.14 V and 30 uA, and the rail moved
5.5 mV over the supply range. At 40 um the shift is below 0.5 mV, but the
ripple from 50 mV at 10 MHz rose to 5.6 mV because Cc coupled the rail into
the gate. The 41 kohm resistor now dominates the Cc branch at 10 MHz, so the
gate follows VDD through the gate capacitor, and the ripple is 1.3 to 2.9 mV.

### Operating point lost with LDO_EN low

With the bleed switched by LDO_EN, the disabled rail floated and the start-up
deck's operating point failed at slow_cold. The bleed is now always on and
holds the rail at VSS while the pass device is off. Some sizings also lost the
operating point in ldo_loop at -20 C, and the decks now set rshunt to 1 Tohm,
which moved no figure in the fourth digit. The presets of measured vectors
were made in the previous plot and were invisible after the next analysis, so
a failed sweep printed a line shift of 0 mV. The presets now follow each
analysis.

### OTA gain 28.4 dB against the 30 dB budget (not met)

The budget of 30 dB is the plan's, not a row. At 1.14 V and 125 C the pair and
the mirror load share about 0.3 V between the tail and VDD. At ss the pair
sits 70 mV above saturation (28.4 dB), and at ff the higher pass gate leaves
the load near triode (28.8 dB). Three attempts were recorded:

- Source degeneration of the pair with 50 kohm rppd gave 21 to 25 dB.
- Longer pairs or loads alone gave no gain, because a long pair's threshold
  falls and a long load needs more headroom.
- A 64 um pass device with a 40 um / 6 um load reached 30.0 to 30.1 dB, but a
  1.25 x IBIAS tail took start-up to 1 mV to 4.4 us (over the 4 us row) and a
  1.5 x IBIAS tail moved the rail 1.28 mV over the supply range (over its
  1.2 mV budget).

The first-cut sizes are kept. With a DC loop gain of 61 dB at slow_cold the
rail rows are met, so the short OTA gain costs no row.

### Shorted Miller resistor was a weak planted fault

Shorting the series resistor took the margin only to 44.9 deg at slow_cold
and left 47.7 to 49.1 deg elsewhere, too close to the limit to be a dependable
fault. The planted fault is now Cc returned to VSS instead of VRING, which
leaves 1.8 to 5.4 deg at every corner.

## Integration accuracy of the ring pair

The whole-sensor decks integrate the two rings at a fixed step cap, and both
the method and the cap move the ring periods. We reran the ring pair with the
circuit and measures of benches/ring_pair.sp at tt, slow_cold and fast_hot and
with the integration setting swapped, from schematic netlists. The runs were
made by `make accuracy` (tclsh benches/ring_accuracy.tcl) on the working tree
of commit d5a9695, one ngspice a setting and corner, in build/accuracy. The
rows at 70 ps and those at reltol 1e-3 come from a second run of the same
script with those three settings added.

The cap is passed as both tstep and tmax of each tran, and in every run the
largest accepted step at each of the five temperatures equals the cap, so each
cap named below is the one that bound. Points are the accepted points of the
five transients together, as ngspice's rusage counts them. CPU is user plus
system time of the ngspice process, on a shared machine.

### Reference

The reference is trap at a 10 ps cap with reltol 1e-5. Trap at 5 ps read
T_W/T_C 0.007 to 0.011 % higher at tt, within 0.02 %, so the reference has
converged. Gear at 10 ps read the ratio 0.028 to 0.043 % low, outside 0.02 %.
This is gear's own step error, which its 30 and 50 ps runs show growing faster
than trap's, so trap was used. The difference moves the trimmed error by only
0.004 C.

### Trimmed error

Each setting's N = 2 x 128 T_W / T_C is trimmed at 25 and 100 C by the real
two-point line, with no quantisation, and then corrected by
c2 (t - 25)(t - 100). c2 is fitted on the reference of the same corner as the
bench fits it (-710, -989 and -563 ppm/C at tt, slow_cold and fast_hot) and is
the same for every setting at that corner. The trimmed error is the largest
|t - T| over the five temperatures, and the difference is that error less the
reference's own. Ratio errors are against the reference at the same corner,
over the five temperatures. Settings are at reltol 1e-4 unless named.

| corner | setting | T_W at -20 / 125 C (ns) | T_C at -20 / 125 C (ns) | ratio error (%) | trimmed error (C) | difference (C) | points | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | trap 10 ps, 1e-5 (reference) | 7.484 / 9.026 | 3.878 / 3.383 | | 0.353 | | 85149 | 157 |
| tt | trap 5 ps, 1e-5 | 7.484 / 9.026 | 3.877 / 3.383 | +0.007 to +0.011 | 0.352 | -0.001 | 170091 | 290 |
| tt | gear 10 ps, 1e-5 | 7.485 / 9.026 | 3.879 / 3.385 | -0.043 to -0.028 | 0.357 | +0.004 | 86834 | 167 |
| tt | gear 30 ps | 7.489 / 9.030 | 3.893 / 3.401 | -0.484 to -0.338 | 0.402 | +0.049 | 28760 | 60 |
| tt | gear 50 ps | 7.498 / 9.037 | 3.915 / 3.426 | -1.133 to -0.777 | 0.460 | +0.106 | 18877 | 49 |
| tt | gear 100 ps | 7.499 / 9.038 | 3.920 / 3.431 | -1.261 to -0.894 | 0.525 | +0.171 | 18328 | 64 |
| tt | trap 30 ps | 7.485 / 9.027 | 3.881 / 3.388 | -0.119 to -0.079 | 0.369 | +0.016 | 28426 | 65 |
| tt | trap 50 ps | 7.487 / 9.029 | 3.889 / 3.396 | -0.349 to -0.237 | 0.405 | +0.052 | 17154 | 44 |
| tt | trap 100 ps | 7.493 / 9.033 | 3.900 / 3.407 | -0.629 to -0.471 | 0.538 | +0.184 | 11735 | 44 |
| tt | trap 70 ps | 7.491 / 9.032 | 3.898 / 3.409 | -0.681 to -0.433 | 0.444 | +0.090 | 12613 | 36 |
| tt | trap 50 ps, 1e-3 | 7.487 / 9.029 | 3.888 / 3.396 | -0.353 to -0.237 | 0.396 | +0.042 | 17075 | 38 |
| tt | trap 70 ps, 1e-3 | 7.490 / 9.032 | 3.899 / 3.409 | -0.702 to -0.475 | 0.399 | +0.045 | 12225 | 34 |
| slow_cold | trap 10 ps, 1e-5 (reference) | 9.005 / 10.685 | 6.310 / 5.254 | | 0.724 | | 85115 | 149 |
| slow_cold | gear 30 ps | 9.010 / 10.688 | 6.320 / 5.266 | -0.193 to -0.104 | 0.739 | +0.016 | 28458 | 52 |
| slow_cold | gear 50 ps | 9.020 / 10.694 | 6.337 / 5.287 | -0.525 to -0.265 | 0.746 | +0.022 | 17566 | 41 |
| slow_cold | gear 100 ps | 9.041 / 10.704 | 6.375 / 5.318 | -1.011 to -0.627 | 0.853 | +0.129 | 12340 | 44 |
| slow_cold | trap 30 ps | 9.006 / 10.685 | 6.312 / 5.257 | -0.043 to -0.024 | 0.727 | +0.003 | 28425 | 55 |
| slow_cold | trap 50 ps | 9.009 / 10.687 | 6.317 / 5.262 | -0.129 to -0.070 | 0.731 | +0.008 | 17098 | 40 |
| slow_cold | trap 100 ps | 9.019 / 10.695 | 6.335 / 5.285 | -0.490 to -0.246 | 0.751 | +0.027 | 8818 | 26 |
| slow_cold | trap 70 ps | 9.012 / 10.690 | 6.323 / 5.270 | -0.255 to -0.138 | 0.760 | +0.036 | 12286 | 30 |
| slow_cold | trap 50 ps, 1e-3 | 9.008 / 10.687 | 6.317 / 5.262 | -0.130 to -0.073 | 0.738 | +0.014 | 17070 | 34 |
| slow_cold | trap 70 ps, 1e-3 | 9.012 / 10.689 | 6.323 / 5.270 | -0.259 to -0.139 | 0.775 | +0.051 | 12224 | 31 |
| fast_hot | trap 10 ps, 1e-5 (reference) | 6.267 / 7.705 | 2.475 / 2.260 | | 0.256 | | 86153 | 156 |
| fast_hot | gear 30 ps | 6.273 / 7.710 | 2.497 / 2.285 | -1.011 to -0.791 | 0.280 | +0.024 | 30008 | 69 |
| fast_hot | gear 50 ps | 6.276 / 7.714 | 2.508 / 2.300 | -1.578 to -1.185 | 0.498 | +0.242 | 24575 | 78 |
| fast_hot | gear 100 ps | 6.276 / 7.714 | 2.507 / 2.298 | -1.543 to -1.167 | 0.718 | +0.462 | 25094 | 96 |
| fast_hot | trap 30 ps | 6.269 / 7.706 | 2.480 / 2.268 | -0.297 to -0.207 | 0.294 | +0.038 | 28443 | 65 |
| fast_hot | trap 50 ps | 6.271 / 7.709 | 2.490 / 2.281 | -0.847 to -0.569 | 0.270 | +0.014 | 17603 | 48 |
| fast_hot | trap 100 ps | 6.272 / 7.709 | 2.491 / 2.283 | -0.946 to -0.601 | 0.522 | +0.266 | 16470 | 59 |
| fast_hot | trap 70 ps | 6.272 / 7.709 | 2.490 / 2.283 | -0.928 to -0.538 | 0.271 | +0.015 | 16290 | 57 |
| fast_hot | trap 50 ps, 1e-3 | 6.271 / 7.709 | 2.492 / 2.282 | -0.880 to -0.618 | 0.347 | +0.091 | 17075 | 43 |
| fast_hot | trap 70 ps, 1e-3 | 6.275 / 7.713 | 2.511 / 2.303 | -1.749 to -1.330 | 0.640 | +0.384 | 12225 | 33 |

### Setting for the whole-sensor decks

The whole-sensor decks integrate with trap at a 50 ps cap and reltol 1e-3.
Its trimmed error stays within 0.1 C of the reference's at every corner
(+0.042, +0.014 and +0.091 C at tt, slow_cold and fast_hot). On the ring pair
alone the script names trap at 70 ps and 1e-4 the cheapest (41189 points over
the three corners against 51220 for trap at 50 ps and 1e-3), because the ring
pair's points are set by the cap at either tolerance. The whole sensor is not:
1 us of it at tt took 48555 accepted points at 50 ps and 1e-4 against 25339 at
50 ps and 1e-3, and 20572 at 70 ps and 1e-3 (cost runs of benches/tsense.cir
in build/convert, logic view, one run each). At 1e-4 the sensor costs about
twice as much at either cap, and trap at 70 ps and 1e-3 leaves +0.384 C at
fast_hot, so 50 ps at 1e-3 is the cheapest setting that holds. Trap at 30 ps
and gear at 30 ps also stay within 0.1 C, but take 85294 and 87226 points on
the ring pair. Gear at 50 ps leaves +0.106 C at tt and +0.242 C at fast_hot,
and trap at 100 ps leaves +0.184 C at tt and +0.266 C at fast_hot.

Trap at 50 ps still reads the ratio 0.24 to 0.35 % low at tt and 0.57 to
0.85 % low at fast_hot, so N reads 0.3 to 7.4 LSB under the reference. Most
of that is a common factor, and the two-point trim also takes out the part
that changes linearly with temperature. What it leaves is the bend of the
error over temperature, which moves the trimmed error by at most 0.052 C. The
ratio error spreads more over temperature with gear than with trap at every
cap and corner.

Gear takes more points than trap at 50 and 100 ps at every corner. At those
caps its truncation-error control, rather than the cap, sets most of its
steps. At tt gear took about as many points at 100 ps as at 50 ps, and at
fast_hot it took more.

These figures replace, as the record, the earlier single measurement at tt on
a stiff 0.89 V rail, which read the ratio 0.23 % low with trap at 50 ps and
1.0 % low with gear at 50 ps. The new runs read 0.24 to 0.35 % and 0.78 to
1.13 % low at tt, and the two outer corners are added.

The record covers the ring pair alone at reltol 1e-4 and 1e-3. The counter,
whose first stages have faster edges than the level shifters that load the
rings here, is not part of it. The view check (view_check) compares the whole
sensor in both views at this setting.
