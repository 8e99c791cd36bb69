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
- The transfer bench converts once at each trim temperature. Production trim
  averages four conversions at 25 and 100 C, against the half-LSB quantisation
  at each trim point. The averaging is meant to be shown on the real-number
  model, which is not built yet, so the transfer figures carry the full
  quantisation of a single reading.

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

## Open

### Operating point lost in the supply bench at fast_hot (open)

In the CI run the 1.20 V run of the supply bench at fast_hot (ff, 25 C) stopped
at its initial point with too small a timestep, every node nan, so
supply_shift has no figure at that corner and stays on the pending list. A
2 ns trial of the same deck converged with rshunt 1e12 (the aid the LDO decks
already use) and with reltol 1e-4. Neither has been run on the bench yet.

### CI could not hold the whole sensor at three corners (DR10, open)

After the cuts above, a conversion still costs about 20 core-minutes. The
first CI run with every whole-sensor bench at every corner started 34 ngspice
processes on 8 cores. After 35 minutes the transfer runs had simulated 0.5 to
0.9 us of their 2 us, so the run would have taken well over two hours. CI now
runs the whole sensor at tt only, and `make corners` runs transfer and supply
at slow_cold and fast_hot. Their rows (conversion_time, resolution, trim2_error,
function_corners and supply_shift) stay on the pending list until those runs
complete. With the whole sensor at tt only, the CI run still took 80 minutes,
because the power-up sequence bench (8.6 us) alone runs that long. The next
cut is the device count: the window and the counter hold
600 of the 695 devices, and every device is evaluated at every step.
