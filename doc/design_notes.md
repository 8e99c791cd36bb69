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

### Five stages in each ring

The rings were first seven stages of W and nine of C (MIM side 1.55 um). A
whole-sensor run costs in proportion to its simulated time, and most of that
time is the window of 128 W periods, so both rings were cut to five stages to
bring CI within its budget (CI budget, below). Five stages of W give
5/7 of the period with the same stages and the same coefficient. C must
shorten by the same factor to keep N and the slope, so its five stages carry
more MIM (1.83 um square), which also keeps its coefficient, since the added
load has no temperature-dependent part. Ring pair at 25 C and over -20 to
125 C (schematic, signoff sim, working tree after commit 3672e4b):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| T_W at -20 / 125 C (ns) | 5.368 / 6.464 | 6.464 / 7.657 | 4.492 / 5.515 |
| T_C at -20 / 125 C (ns) | 2.734 / 2.385 | 4.465 / 3.720 | 1.735 / 1.584 |
| N at -20 / 125 C | 502.7 / 693.9 | 370.6 / 526.9 | 662.8 / 891.1 |
| a_W, a_C (%/C) | +0.132, -0.092 | +0.119, -0.121 | +0.146, -0.061 |
| slope (LSB/C) | 1.236 to 1.416 | 0.983 to 1.184 | 1.497 to 1.666 |
| longest window (us) | 0.827 | 0.980 | 0.706 |
| ring current (uA) | 21.4 | 15.2 | 29.6 |

Against the seven- and nine-stage pair the window is 28 % shorter, the
slope's range moved from 0.970 to 1.626 LSB/C to 0.983 to 1.666, and the
ring current is the same within 1 %. The fastest C is now 631 MHz (fast_hot,
125 C) against 440 MHz, so tff_toggle runs at 950 MHz and tff_speed asks for
950 MHz.

The faster rings broke three things in the first CI run with them (commit
cfebe49), each mended below: the window's close at slow_cold, the counter's
front end at 631 MHz at slow_cold, and the ripple bench's early start.

### The window closed one W period late at slow_cold

The divider counted falling W edges and the closing flop sampled on the next
rising edge, so the eight ripple stages had half a W period. With the
five-stage W that is about 3.2 ns at slow_cold and -20 C, against 8 x 305 ps
in the tff's logic view plus the gate and the flop's setup. In the CI run of
commit cfebe49 the view check at slow_cold read 374 in the logic view and 371
on transistors (the ring pair gives 370.6), 3 LSB apart, which is the
2 T_W / T_C of one more W period, and the transfer bench's logic-view codes
at -20 and 25 C carried the same extra period. The transistors still made it.

The arm and closing flops now take the inverse of W (one more inverter), so
the window opens and closes on falling edges. The gate opens while W is low,
just after the opening edge, so that edge is the divider's first count and
the 128th comes on the 127th falling edge after it. The closing flop samples
on the next falling edge, so the ripple has a whole W period (6.5 ns at
slow_cold and -20 C) and the window is still exactly 128 periods. Closing
while W is low leaves a pulse of about one flop delay on the divider's clock,
which can only flip its first stage, after the window has closed. The view
check at slow_cold then read 371 in both views (signoff sim, one run).

### The counter's front end at 631 MHz at slow_cold

counter_parity swept its closing edge at the fastest C of any corner at every
corner, and at 631 MHz the front end at slow_cold miscounted in 7 of 16 slots
(same CI run). An ss part never runs C that fast: its fastest C is 269 MHz
with the wcs passives and 307 MHz with the bcs ones (ring pair at 125 C). The
sweep now runs at 1.2 times each corner's own fastest C: 504, 323 and
758 MHz at tt, slow_cold and fast_hot (benches/counter_parity.tcl). Runs of
the bench at other rates (signoff sim, one each) place the front end's limit:

| corner | counts exactly at (MHz) | miscounts at (MHz) |
|---|---|---|
| tt | 631 | |
| slow_cold | 307, 370 | 440, 631 |
| fast_hot | 631, 758, and 631 at 1.14 V | 946 |

The bench's ring stand-in now carries the five-stage ring's 1.83 um MIM.
With the 1.55 um stand-in the front end had counted exactly at 440 MHz at
slow_cold (CI run of commit 2bb2a4d). The MIM is the only change to the
bench's circuit, so its slower edges are the likely cause, which no run has
shown.

### Ring jitter, an estimate from .noise

Devices are silent in a transient, so no conversion run holds ring jitter.
The ripple bench estimates it (benches/noise.tcl, benches/ring_noise.cir).
A copy of each ring cell has the gates of the stage after the OUTN tap moved
to a new port, which opens the loop there while the stage keeps its own load.
A DC sweep finds the stage's switching point, where .noise integrates the
stage's output noise from 1 MHz, about one over the window, to 1 THz. A
transient of the closed rings, with their shifters and wire estimates on a
stiff rail at VREF, gives the periods and the slew over 40 mV about the
switching point at the tap, which carries the same load as the open stage.
Each edge's timing error is the noise over the slew, and the ten edges of a
five-stage ring's period are taken as independent, so the window (1280 W
edges) and C's phase over the window add in quadrature. Both edges of C count,
so an LSB is half T_C.

In the ripple bench at tt (`signoff sim signoff/tsense.toml ripple --corner
tt`, schematic, commit 7585f93), the open stages read 3.9 mV
(W) and 3.8 mV (C) of output noise, 3.16 ps and 1.50 ps an edge, and the
estimate is 0.10 LSB (sigma) for a conversion, against the ripple row's limit
of 2 LSB. It is pessimistic: the open stage sits at its full gain at the
switching point, where a ring's node passes quickly. It leaves out the rail's
own noise and noise below 1 MHz, which moves consecutive conversions alike.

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

### The ring pair ran without its wire estimates

ring_pair.sp loaded the taps with the shifters and the shifters with a tff,
but left out the estimated wire loads of spice/wires.spice (1 fF on each tap,
10 fF on each shifted net) that the whole-sensor deck carries. A tap's 1 fF is
about an eighth of a C stage's load, so both periods read about 4 % short: the
ring noise deck, built the same way, gave T_W 5.74 ns and T_C 2.63 ns at tt
and 25 C against 5.99 and 2.76 ns with the wires, and the ring pair counted
558.3 where the whole sensor reads 555. The bench now carries the same wire
estimates. At tt (signoff sim, one run) it counts 500.25, 555.16, 600.16,
653.93 and 688.75 at -20, 25, 60, 100 and 125 C, against the transfer's 501,
555, 600, 654 and 688 in the CI run of commit e8d7539, and the window grows
from 0.827 to 0.863 us. The curvature line was refitted on the corrected
bench (Trim, below).

### The ring wire estimates were typed into five decks

The taps' 1 fF, the rail's 30 fF and the shifted nets' 10 fF were typed into
spice/wires.spice and again into ring_pair.sp, trim_cover.sp, rail_load.cir
and ring_noise.cir, so a new estimate in one place would have left the others
behind. They are now the subcircuit ring_wires in spice/ring_wires.spice,
which the wires of the core and each of the four decks instantiate. The decks
find the file in different ways:

| deck | how it finds spice/ring_wires.spice |
|---|---|
| whole sensor | spice/wires.spice includes it from its own folder, which ngspice and signoff both search first |
| ring_pair.sp, trim_cover.sp | included by its path in the project, as signoff finds spice/ldo.spice |
| rail_load.cir | through spice/wires.spice in the run.spice of benches/sensor.tcl |
| ring_noise.cir | benches/noise.tcl writes the include into the run's run.spice |
| ring_pair.sp under `make accuracy` | benches/ring_accuracy.tcl makes the bench's relative includes absolute |

ring_pair and rail_load now carry the rail's 30 fF as well, on a rail held by
a source. Nothing moved: ring_pair, counter_parity and trim_cover with three
samples at tt (signoff sim), `make convert` and the noise deck of the ripple
bench printed the same digits before and after, one run each. window_len,
which reaches the file through spice/wires.spice, ran once afterwards at
slow_hot and met both of its rows.

### The mismatch bench measured C past W's span

The first 30-sample run of trim_cover counted 16 periods of C from the first
C rise after W's third rise, and checked that they end inside W's eight
periods. Two samples whose C ring ran slow by 4 to 6 % ended 7 ps past it, so
the check voided their runs. The count became 14 periods, which leaves about
11 % of margin at 25 and 100 C.

At -20 C the typical raw is 501, and 14 periods of C end inside W's eight
only while raw is above 480, since the first C rise may come up to one C
period after W's third. That margin of 4 % is little more than one sigma of
the mismatch spread. With 12 periods the count holds for any raw above 416,
so trim_cover now times C over 12 periods at every temperature. Raw at 25
and 100 C then reads 0.02 to 0.05 LSB lower than with 14 periods (the 30
samples below against those of commit def6622). The rail drifts up by 0.10
to 0.27 mV over W's span and the shorter span of C lies earlier in it, but
whether that accounts for the shift was not worked out.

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

### CI over its budget of 200 core-minutes

The budget is 200 core-minutes, so that CI fits its 120 minutes on a 2-core
machine. The CI run of commit 2bb2a4d (.ci/run on a clean clone, 8 cores,
empty HOME) took 277.6 core-minutes (make test: 16510 s user and 147 s
system) and 39 minutes of wall time, about 139 minutes on 2 cores. The
ngspice processes, sampled every 2 s by .ci/bench_cpu.sh, took 275.8 of them:

| bench | tt | slow_cold | fast_hot | all (core-min) |
|---|---|---|---|---|
| transfer | 35.9 | 34.5 | 39.2 | 109.7 |
| supply | 16.9 | 15.9 | 17.9 | 50.7 |
| view_check | 13.1 | 12.6 | 13.9 | 39.6 |
| ripple | 24.6 | | | 24.6 |
| sequence | 23.5 | | | 23.5 |
| block benches, op_sweep and the fault | | | | 27.7 |

By then the first three cuts of the plan were taken:

1. Logic views of every tff and of the counter's output drivers in every
   whole-sensor bench. 1 us of the sensor at tt cost 93 s of one core in the
   logic view against 363 s wholly on transistors (`make cost`, deck of
   commit 54bc94d).
2. A shorter settle before each start. The settled start was made settled
   (the preload, above), so the transfer bench went from 2 us back to 640 ns
   after en, and the view check and the current run start 200 ns after en.
3. Shorter block benches. ldo_start runs 4.5 us instead of 6 us and
   tff_toggle holds its clock 30 ns instead of 300 ns.

The time points of a logic-view conversion at tt (benches/tsense.cir with the
time vector written out) showed where the steps go. With the rings running and
the counting chain idle, 100 ns held about 2500 points, not the 2000 of the
50 ps cap, and about 970 of them were shorter than 45 ps. They come in bursts
of about 13 steps of 11 to 30 ps at each C edge, set by the truncation error
of the 1.2 V edges in the level shifters, the window and the counter's front
end, and about one step in eight was rejected. The ring nodes themselves
stay at the cap, as the ring pair alone shows. Newton's tolerances played no
part: abstol 1e-10 or 1e-9 and vntol 1e-5 left the iterations within 2 %.

1 us of benches/tsense.cir at tt and 25 C from time zero, preload 0, seven-
and nine-stage rings (working tree of commit 3672e4b, build/convert), four
runs side by side on the 8-core machine, one run each:

| deck | accepted points | rejected points | CPU (s) |
|---|---|---|---|
| logic view, xtrtol 7 | 24665 | 3591 | 83.3 |
| logic view, xtrtol 12 | 22908 | 2402 | 78.4 |
| logic view, xtrtol 20 | 21140 | 577 | 69.7 |
| logic view, xtrtol 40 | 20786 | 18 | 68.0 |
| logic view, xtrtol 20, bench drivers as logic | 21246 | 724 | 64.3 |
| transistors, xtrtol 7 | 24451 | 4238 | 307.6 |
| transistors, xtrtol 20 | 20696 | 789 | 241.8 |

Three more cuts followed, the last of the plan's order first:

4. Fewer ring stages. Both rings have five stages (Five stages in each ring,
   above), so the window is 28 % shorter at every corner and a conversion at
   tt and 25 C takes 1.04 us of a back-to-back run at the 40 ns clock
   against 1.32 us. The deck has 22 fewer MOS devices.
5. trtol 20 in the whole-sensor decks (benches/tsense.cir,
   benches/op_sweep.cir), 16 % less CPU in the logic view and 21 % on
   transistors. It is an integration setting under the same rule as the
   method and the cap: the ring pair's trimmed error stays within 0.1 C of
   the reference's (integration accuracy, below), and one conversion at tt
   with the five-stage rings read 500, 556 and 654 at -20, 25 and 100 C at
   both xtrtol 7 and 20, with done within 0.03 ns (runs of the transfer
   bench's settings through benches/sensor.tcl, one each).
6. Bench-level savings. The bench's four kit driver cells (two OR gates and
   two buffers between the control and the core) became their logic with
   60 ps edges and 2 kOhm, about the kit's x1 buffer near either rail, 8 %
   less CPU. The preload run (benches/rail_load.cir) averages the rings'
   current over 50 to 250 ns instead of 450 ns, about 5 s of one core in
   place of 15.

The ripple bench was also started 200 ns after en, on the reasoning that its
six runs differ only in the ripple's phase. In the CI run of commit cfebe49
that gave a spread of 8 LSB, with 17 to 22 mV of rail ripple over the
conversion, against 1 LSB and 6 mV after the 640 ns wait. The ripple's phase
at time zero starts a different transient of the rail in each run, so
nothing cancels. The bench waits 640 ns again (signoff sim at tt, spread
1 LSB and 5.97 mV).

With cuts 4 to 6 the CI run of commit cfebe49 took 175.9 core-minutes on the
machine used until then. The machine that followed is slower. `make cost` on
the deck of commit 0e2e19f took 82.2 s for 1 us of the logic view at tt and
329.2 s wholly on transistors, against 60.7 and 279.3 s for the deck of
commit cfebe49 before, with the accepted points within 1.2 %. The CI run of
commit 0e2e19f took 242.1 core-minutes there. Its benches all started
together, about 35 ngspice processes on 8 cores, and the four supply runs at
tt took 183 s each in CI against 136 s when rerun from the same folders, four
side by side. Two more cuts followed:

7. Slots. Every whole-sensor process, the preload runs included, waits for
   one of as many slots as the process may use cores (benches/slot.sh, a
   lock file a slot), so that the benches together never run more of them
   than there are cores. The CI run of commit 1f5fbc0 took 210.9
   core-minutes. About 5 of them went to waiting processes, each of which
   polled every slot once a second. They now queue on one lock, and only the
   first polls.
8. The supply bench starts 200 ns after en, as the view check does, because
   its runs start alike and the shift compares them. Rerun at each corner
   with `signoff sim`, the codes at 1.14, 1.20 and 1.26 V were 556, 555 and
   555 at tt (555, 556 and 555 after 640 ns), 416, 415 and 415 at slow_cold
   (the same) and 721 at every supply at fast_hot (722), and the shift read
   0.758, 0.904 and 0 C against 0.765, 0.915 and 0 C. Each run takes 25 %
   fewer points.

The CI run of commit e8d7539 on 8 cores took 214.8 core-minutes (12793 s
user and 97 s system) and 32.6 minutes of wall time, 211.7 of them in
ngspice. The same work ran slower in it than in the run of commit 1f5fbc0,
bench for bench, with nothing changed in those benches: transfer 80.4 against
73.7 core-minutes, ripple 18.7 against 15.8. Eight copies of one deck side by
side took 5 % longer each than four (143 against 136 s), so the spread is the
machine's own from one hour to the next, not the number of processes.

On the machine's two cores, the same commit took 186.6 core-minutes (11110 s
user and 88 s system) and 95.6 minutes of wall time: .ci/run on a clean
clone under taskset, so that signoff ran two benches at a time and
benches/slot.sh gave two slots, as on a 2-core machine. Its report equals the
8-core run's figure for figure. Each bench took less CPU time than on
eight cores: transfer 72.2 core-minutes against 80.4, supply 23.1 against
25.5, view_check 24.7 against 32.3, ripple 14.6 against 18.7, sequence 17.9
against 18.8, and the block benches, op_sweep and the fault 30.9. The budget is met on two cores, the case that it stands for, with
13.4 core-minutes and 24 minutes of wall time to spare, and missed by
14.8 core-minutes on eight. The CI run of commit 6625197 after it, which
changed only documents and signoff/pending, took 179.1 core-minutes and
26.2 minutes on eight cores with the same report, so ci_budget left the
pending list; the spread between the two 8-core runs is the machine's. The cuts left are small: the ripple bench's six conversions
as three runs of two, and the block benches' steps.

trim_cover (30 samples, about 9 s of one core each), the ripple bench's
noise run (about 11 s) and ldo_start's longer run (about 1 core-minute in
all) came after it. The CI run of commit 4a630c9 took 174.9 core-minutes and
25.6 minutes on eight cores, within the budget, with no cut taken for them.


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
50 to 450 ns (50 to 250 ns since, CI budget below). With the seven- and
nine-stage rings it read 22.49 and 29.94 uA (7.46 uA) at fast_hot and 125 C, and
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
ready. The view check, whose two runs share the rail, and the supply bench, whose
runs start alike (CI over its budget, above), start their conversions 200 ns after
en. The operating-point sweep runs every temperature in one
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
ff with both sets of passives, sf and fs, through trim/corners.toml. For the
five-stage rings (MIM side 1.83 um) and the ring pair with its wire estimates
(`make nominal` on commit af154ea):

| corner | q | run's c2 (ppm/C) | line's c2 (ppm/C) | residual (ppm/C) | at -20 C (C) |
|---|---|---|---|---|---|
| tt | 1.177914 | -642.64 | -677.49 | +34.85 | 0.188 |
| ss, wcs | 1.196854 | -920.02 | -899.23 | -20.79 | -0.112 |
| ss, bcs | 1.196790 | -912.06 | -898.48 | -13.58 | -0.073 |
| ff, bcs | 1.161992 | -496.61 | -491.10 | -5.51 | -0.030 |
| ff, wcs | 1.162106 | -506.69 | -492.43 | -14.25 | -0.077 |
| sf | 1.176155 | -691.58 | -656.90 | -34.67 | -0.187 |
| fs | 1.183028 | -683.41 | -737.37 | +53.96 | 0.291 |

The line (c2_0 = -6.77494e-4 per C, k_2 = -1.17071e-2 per C,
q_0 = 1.177914) leaves at most 54 ppm/C, 0.29 C at -20 C, at fs. Without the
wire estimates (commit 3672e4b) it left at most 55 ppm/C, and with the
seven- and nine-stage rings before them at most 61 ppm/C, also at fs.
On the schematic rings the nominal words were 778 (gain) and -168 (curve),
where the ring pair without its wire estimates gave 766 and -173. One
LSB of noise on r2 moves the curve word by about 6 (25 ppm/C). The line now
in trim/nominal.tcl is fitted on the extracted rings (Drawn rings, below).

### The one-point trim misses its stretch limit at the outer corners

The one-point trim reads the code at 25 C and keeps tt's gain and curvature
words (trim/nominal.tcl). In the CI run of commit e8d7539 it left 2 C at tt,
18 C at slow_cold and 15 C at fast_hot against the stretch limit of 3 C. The
count's slope between 25 and 100 C moves with the MOS corner, 1.09 LSB/C at
slow_cold and 1.56 at fast_hot against 1.32 at tt, so a fixed gain word is
17 to 18 % off, which over 100 C from the trim point is the error seen. The
seven- and nine-stage rings left 17 and 13 to 14 C in the same way (commits
d7f96ed and 51c39d6). The row is a stretch row, which gates nothing, and
signoff prints it as missed. The code at 25 C tells the corner (416, 555 and
721.5 at slow_cold, tt and fast_hot), so a gain word predicted from it,
fitted as the curvature line is, is the way to meet the row. It is not built
and no attempt is recorded yet.

### Mismatch and trim cover

The trim words must cover the spread that local mismatch gives the untrimmed
code. benches/trim_cover.sp simulates the LDO, both rings and their shifters
with the kit's mismatch models, one sample a run, at 25 and 100 C (and at
-20, 60 and 125 C since commit 0d5ff03, below). The LDO's dummy load is off
from the start. A first transient holds the rail at the LDO's own value and
measures the rings' mean current over whole periods of each ring; the second
carries that current as a bench load until the rings start at 1 ns, so the
rail starts settled (it then drifts by 0.13 to 0.22 mV over the
measurement). Raw is 256 T_W / T_C from 8 periods of W and 14 of C (12 since
commit 0d5ff03), at the whole-sensor setting (trap, 50 ps cap). With the
nominal models and 14 periods of C the bench reads 555.46 and 654.17,
against 555 and 654 from the whole sensor at tt. benches/trim_cover.tcl
rounds each reading to a quarter LSB, as the mean of four conversions is,
runs the two-point procedure and prints the margin of each word, in steps of
that word, to the nearer end of its range.

30 samples at tt (`signoff sim signoff/tsense.toml trim_cover --corner tt`,
schematic, commit 7585f93):

| figure | mean | sigma | range |
|---|---|---|---|
| raw at 25 C | 553.75 | 17.2 (3.1 %) | 518.3 to 599.7 |
| span, 25 to 100 C (LSB) | 99.05 | 2.08 (2.1 %) | 96.1 to 104.1 |
| T_W at 25 C (ns) | 5.991 | 0.043 (0.7 %) | |
| T_C at 25 C (ns) | 2.772 | 0.086 (3.1 %) | |
| rail at 25 C (mV) | 890.9 | 1.6 | |
| gain word | 775.9 | 16.2 | 737 to 798 |
| offset word | 2082.9 | 66.7 | 1944 to 2262 |
| curve word | -180.3 | 10.0 | -202 to -156 |

The worst margins are 736 steps of the gain word, 1944 of the offset word and
310 of the curve word, so trim_offset_cover, trim_gain_cover and the own row
trim_curve_cover pass with room to spare. The untrimmed spread is wide: 3
sigma of raw at 25 C is 52 LSB, about 39 C at tt's 0.76 C per LSB, and 3
sigma of the span is 6.2 LSB (6.3 %), which is what a one-point trim would
leave as gain error. Nearly all of it is the counted ring. C is built of
minimum 0.13 um devices, whose threshold mismatch moves T_C by 3.1 % (sigma)
against 0.7 % for the stacked 0.35 um devices of W, and the LDO's offset
(1.6 mV sigma on the rail) adds under 1 LSB. Larger C devices with a smaller
MIM load would narrow it at the cost of ring current. No row asks for it, and
the two-point trim removes offset and gain, so the rings stay as they are.
The curve word moves by 10 (sigma), 38 ppm/C or 0.2 C at -20 C. Whether each
sample's curvature follows it is answered below.

### Trimmed error under mismatch

Since commit 0d5ff03 trim_cover runs each sample at -20, 25, 60, 100 and
125 C, trims it from its 25 and 100 C readings as above, and corrects the
other three readings with tsense::correct, the integer arithmetic of the
control. The post script took the worse of floor(raw) and floor(raw) + 1 at
each temperature, which holds for a duty of 0.5; since C's duty was measured
it takes every code that a phase can give (Model and control, below). Its
worst over the three temperatures is trim_error_c, held to 2.5 C by the own
row trim_mismatch_error.

30 samples at tt (`signoff sim signoff/tsense.toml trim_cover --corner tt
--samples 30 -j 3`, schematic, commit 0d5ff03, one run):

| figure | -20 C | 25 C | 60 C | 100 C | 125 C |
|---|---|---|---|---|---|
| raw, mean | 498.64 | 553.74 | 598.87 | 652.79 | 687.64 |
| raw, sigma | 16.2 | 17.2 | 18.0 | 18.9 | 19.5 |
| raw, range | 465.1 to 542.3 | 518.6 to 599.7 | 562.6 to 646.6 | 615.2 to 702.3 | 649.3 to 738.2 |
| worst trimmed error (C) | 1 | | 1 | | 1 |
| samples with 1 C, the others 0 C | 25 | | 22 | | 26 |

Every sample's trim_error_c is 1 C. The figure is set by the counting and
the output rounding, not by the trim. With each sample's raw and words from
the same run put into the correction's formula in real numbers (worked out
outside the bench), the trimmed reading was off by -0.67 to +0.26 C at
-20 C, +0.02 to +0.29 C at 60 C and -0.74 to -0.20 C at 125 C. One count is
0.76 C at 25 C and the output rounds to whole degrees, so one of the two
codes reads 1 C off unless the reading sits near a whole degree. With the
curve word that the line in q gives it, each sample's reading stays within
0.74 C before counting and rounding.

The worst word margins of this run are 1946 steps of the offset word, 737
of the gain word and 310 of the curve word. The mean less and plus 3 sigma
is 502.1 / 605.4 LSB for raw at 25 C and 92.9 / 105.2 LSB for the span.
Against the CI run of commit 4a630c9, the 12 periods of C moved the gain
margin from 739 and the 3 sigma bounds by under 0.05 LSB.

The bench took 11.5 core-minutes under signoff sim on three cores (user and
system time of the command) against 4.8 for the two-temperature bench of
commit def6622 run the same way just before. ngspice alone took 23 s of one
core a sample against 9.4 to 11.9 s (three samples of each, rerun by hand
from their run folders).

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

### The start-up bench ended before the rail settled at 125 C with wcs passives

At the crossings slow_hot and fast_hot_wcs (doc/crossings.md), ldo_start
stopped on its own check that the rail ends settled: over its last microsecond
the rail still rose 0.36 and 0.55 mV, against 0.2 mV allowed. The loop's
crossover is lowest at 125 C with the wcs passives (0.48 and 0.54 MHz), so
the last approach has a time constant of about 0.4 us, and the run had been
cut to 4.5 us for CI. The bench now runs to 5.5 us. Both rows are met there,
ldo_settled_by_ready at 3.33 and 3.52 us against 4.

### Shorted Miller resistor was a weak planted fault

Shorting the series resistor took the margin only to 44.9 deg at slow_cold
and left 47.7 to 49.1 deg elsewhere, too close to the limit to be a dependable
fault. The planted fault is now Cc returned to VSS instead of VRING, which
leaves 1.8 to 5.4 deg at every corner.

## Integration accuracy of the ring pair

The whole-sensor decks integrate the two rings at a fixed step cap, and the
method, the cap and the truncation-error tolerance can move the ring periods.
We reran the ring pair with the circuit and measures of benches/ring_pair.sp
at tt, slow_cold and fast_hot and with the integration setting swapped, from
schematic netlists of the five-stage rings. The runs were made by
`make accuracy` (tclsh benches/ring_accuracy.tcl) on the working tree after
commit 3672e4b, one ngspice a setting and corner, three at a time, in
build/accuracy. The same study on the seven- and nine-stage rings (commit
d5a9695) chose trap at 50 ps and reltol 1e-3 as well, with trimmed errors
within 0.091 C of its reference.

The cap is passed as both tstep and tmax of each tran, and in every run the
largest accepted step at each of the five temperatures equals the cap, so each
cap named below is the one that bound. Points are the accepted points of the
five transients together, as ngspice's rusage counts them. CPU is user plus
system time of the ngspice process, on a shared machine.

### Reference

The reference is trap at a 10 ps cap with reltol 1e-5. Trap at 5 ps read
T_W/T_C 0.004 to 0.007 % higher at tt, within 0.02 %, so the reference has
converged. Gear at 10 ps read the ratio 0.015 to 0.025 % low, just outside
0.02 %. This is gear's own step error, which its 30 and 50 ps runs show
growing faster than trap's, so trap was used. The difference moves the
trimmed error by only 0.004 C.

### Trimmed error

Each setting's N = 2 x 128 T_W / T_C is trimmed at 25 and 100 C by the real
two-point line, with no quantisation, and then corrected by
c2 (t - 25)(t - 100). c2 is fitted on the reference of the same corner as the
bench fits it (-663, -940 and -523 ppm/C at tt, slow_cold and fast_hot) and is
the same for every setting at that corner. The trimmed error is the largest
|t - T| over the five temperatures, and the difference is that error less the
reference's own. Ratio errors are against the reference at the same corner,
over the five temperatures. Settings are at reltol 1e-4 and trtol 7 unless
named.

| corner | setting | T_W at -20 / 125 C (ns) | T_C at -20 / 125 C (ns) | ratio error (%) | trimmed error (C) | difference (C) | points | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | trap 10 ps, 1e-5 (reference) | 5.367 / 6.462 | 2.731 / 2.381 |  | 0.278 |  | 85157 | 97 |
| tt | trap 5 ps, 1e-5 | 5.367 / 6.462 | 2.731 / 2.381 | +0.004 to +0.007 | 0.277 | -0.001 | 170091 | 183 |
| tt | gear 10 ps, 1e-5 | 5.367 / 6.463 | 2.732 / 2.382 | -0.025 to -0.015 | 0.282 | +0.004 | 87481 | 105 |
| tt | gear 30 ps | 5.371 / 6.466 | 2.738 / 2.389 | -0.289 to -0.185 | 0.300 | +0.022 | 28885 | 37 |
| tt | gear 50 ps | 5.377 / 6.470 | 2.746 / 2.399 | -0.633 to -0.375 | 0.324 | +0.046 | 19472 | 35 |
| tt | gear 100 ps | 5.381 / 6.473 | 2.753 / 2.405 | -0.840 to -0.519 | 0.536 | +0.258 | 17578 | 42 |
| tt | trap 30 ps | 5.368 / 6.463 | 2.733 / 2.383 | -0.070 to -0.043 | 0.285 | +0.008 | 28426 | 39 |
| tt | trap 50 ps | 5.369 / 6.465 | 2.735 / 2.387 | -0.208 to -0.118 | 0.313 | +0.035 | 17184 | 29 |
| tt | trap 100 ps | 5.375 / 6.469 | 2.743 / 2.397 | -0.564 to -0.304 | 0.328 | +0.050 | 10496 | 25 |
| tt | trap 70 ps | 5.372 / 6.467 | 2.740 / 2.392 | -0.382 to -0.216 | 0.279 | +0.001 | 12701 | 25 |
| tt | trap 50 ps, 1e-3 | 5.369 / 6.464 | 2.736 / 2.387 | -0.210 to -0.130 | 0.270 | -0.008 | 17075 | 25 |
| tt | trap 70 ps, 1e-3 | 5.372 / 6.467 | 2.741 / 2.393 | -0.425 to -0.258 | 0.320 | +0.042 | 12225 | 21 |
| tt | trap 50 ps, 1e-3, trtol 20 | 5.369 / 6.464 | 2.736 / 2.387 | -0.210 to -0.132 | 0.285 | +0.007 | 17070 | 23 |
| slow_cold | trap 10 ps, 1e-5 (reference) | 6.462 / 7.655 | 4.464 / 3.718 |  | 0.671 |  | 85114 | 95 |
| slow_cold | gear 30 ps | 6.466 / 7.658 | 4.468 / 3.723 | -0.105 to -0.039 | 0.678 | +0.007 | 28457 | 32 |
| slow_cold | gear 50 ps | 6.473 / 7.663 | 4.476 / 3.732 | -0.289 to -0.102 | 0.685 | +0.014 | 17724 | 27 |
| slow_cold | gear 100 ps | 6.493 / 7.675 | 4.493 / 3.750 | -0.610 to -0.193 | 0.623 | -0.048 | 11901 | 27 |
| slow_cold | trap 30 ps | 6.463 / 7.656 | 4.464 / 3.719 | -0.024 to -0.010 | 0.673 | +0.002 | 28425 | 37 |
| slow_cold | trap 50 ps | 6.465 / 7.657 | 4.466 / 3.721 | -0.071 to -0.028 | 0.680 | +0.009 | 17098 | 25 |
| slow_cold | trap 100 ps | 6.473 / 7.663 | 4.475 / 3.731 | -0.263 to -0.091 | 0.633 | -0.038 | 8876 | 17 |
| slow_cold | trap 70 ps | 6.467 / 7.659 | 4.469 / 3.725 | -0.142 to -0.054 | 0.690 | +0.019 | 12301 | 21 |
| slow_cold | trap 50 ps, 1e-3 | 6.464 / 7.657 | 4.466 / 3.721 | -0.073 to -0.031 | 0.678 | +0.007 | 17070 | 23 |
| slow_cold | trap 70 ps, 1e-3 | 6.467 / 7.659 | 4.469 / 3.725 | -0.142 to -0.059 | 0.701 | +0.030 | 12224 | 18 |
| slow_cold | trap 50 ps, 1e-3, trtol 20 | 6.464 / 7.657 | 4.466 / 3.721 | -0.072 to -0.031 | 0.675 | +0.004 | 17070 | 20 |
| fast_hot | trap 10 ps, 1e-5 (reference) | 4.490 / 5.513 | 1.730 / 1.579 |  | 0.182 |  | 86559 | 104 |
| fast_hot | gear 30 ps | 4.494 / 5.517 | 1.739 / 1.590 | -0.620 to -0.424 | 0.249 | +0.067 | 30596 | 48 |
| fast_hot | gear 50 ps | 4.497 / 5.521 | 1.746 / 1.599 | -1.098 to -0.746 | 0.171 | -0.011 | 23834 | 50 |
| fast_hot | gear 100 ps | 4.497 / 5.520 | 1.745 / 1.599 | -1.101 to -0.718 | 0.168 | -0.014 | 24415 | 58 |
| fast_hot | trap 30 ps | 4.491 / 5.514 | 1.733 / 1.582 | -0.182 to -0.124 | 0.198 | +0.016 | 28444 | 42 |
| fast_hot | trap 50 ps | 4.492 / 5.516 | 1.737 / 1.588 | -0.510 to -0.329 | 0.258 | +0.076 | 17772 | 32 |
| fast_hot | trap 100 ps | 4.494 / 5.517 | 1.739 / 1.591 | -0.707 to -0.439 | 0.426 | +0.244 | 15120 | 38 |
| fast_hot | trap 70 ps | 4.494 / 5.517 | 1.740 / 1.591 | -0.709 to -0.476 | 0.308 | +0.126 | 14853 | 35 |
| fast_hot | trap 50 ps, 1e-3 | 4.493 / 5.516 | 1.738 / 1.588 | -0.539 to -0.373 | 0.257 | +0.075 | 17075 | 29 |
| fast_hot | trap 70 ps, 1e-3 | failed: timestep too small at 31 ns (node vring) | | | | | | |
| fast_hot | trap 50 ps, 1e-3, trtol 20 | 4.493 / 5.516 | 1.738 / 1.588 | -0.540 to -0.376 | 0.263 | +0.081 | 17070 | 28 |

### Setting for the whole-sensor decks

The whole-sensor decks integrate with trap at a 50 ps cap, reltol 1e-3 and
trtol 20, the setting that the script names the cheapest within 0.1 C of the
reference at every corner (+0.007, +0.004 and +0.081 C at tt, slow_cold and
fast_hot, 51210 points over the three corners). On the ring pair alone trtol
changes next to nothing, because the ring nodes are integrated at the cap
(17070 points at either trtol, against 17000 steps of 50 ps in the five
170 ns transients). In the whole sensor, trtol sets the steps on the 1.2 V
edges of the shifters, window and counter, where 20 in place of 7 saves
16 % of the CPU time (CI over its budget, above), and conversions at -20, 25
and 100 C read the same codes at both.

trap at 70 ps with reltol 1e-3 stopped with too small a timestep at
fast_hot, and with reltol 1e-4 it left +0.126 C there. Gear at 100 ps left
+0.258 C at tt and trap at 100 ps +0.244 C at fast_hot. Trap at 30 ps and
gear at 30 ps stay within 0.1 C, but take about 85300 and 87900 points over
the three corners.

Trap at 50 ps still reads the ratio 0.13 to 0.21 % low at tt and 0.38 to
0.54 % low at fast_hot, so N reads about 0.7 to 4.8 LSB under the reference.
Most of that is a common factor, and the two-point trim also takes out the
part that changes linearly with temperature. What it leaves is the bend of
the error over temperature, which moves the trimmed error by at most
0.081 C. The ratio error spreads more over temperature with gear than with
trap at every cap and corner.

The record covers the ring pair alone. The counter, whose first stages have
faster edges than the level shifters that load the rings here, is not part
of it. The view check (view_check) compares the whole sensor in both views at
the deck's setting.

## Leaf schematics

### Redrawn with wires, netlists unchanged

Every leaf was a field of devices joined only by net labels, and ota5t and
ldo_pass were typed out by a script. ota5t, ldo_pass, lvl_shift and tff are
now drawn by hand with wires, each device with its size and the reason for
it, and cells/rings.tcl draws every ring stage with wires. Labels are left
for ports (the tff's supplies, clock and clear included), for the tff's ckb,
for the rings' wrap-around and to name internal nets. doc/ holds a picture of
each leaf (`make pictures`).

The redrawing must leave every netlist as it was. We built the six netlists
at commit b26133b and at commit 26c2857, in a git worktree outside the
repository, and compared each pair with netgen 1.5.321:

```
git worktree add --detach ../leaf_base 26c2857
make -C ../leaf_base netlists
make netlists
netgen -batch lvs "../leaf_base/build/netlist/CELL.spice CELL" \
    "build/netlist/CELL.spice CELL" \
    $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl report
```

The kit's setup file compares w, l and m, but it deletes ng from the MOS
devices and b from rppd before comparing. Each pair was therefore run a
second time with a copy of the setup file that keeps both. With that copy,
ng=4 on MP or b=0 on RZ, written into a copy of the new ldo_pass netlist,
gave property errors, and CC returned to VSS gave no match.

| cell | devices | nets | kit setup file | ng and b kept |
|---|---|---|---|---|
| ota5t | 10 | 11 | match uniquely, no property errors | match uniquely, no property errors |
| ldo_pass | 11 | 11 | match uniquely, no property errors | match uniquely, no property errors |
| lvl_shift | 8 | 9 | match uniquely, no property errors | match uniquely, no property errors |
| tff | 22 | 13 | match uniquely, no property errors | match uniquely, no property errors |
| ring_ref | 20 | 9 | match uniquely, no property errors | match uniquely, no property errors |
| ring_sense | 25 | 19 | match uniquely, no property errors | match uniquely, no property errors |

The .subckt lines and the instance lines are also the same text at both
commits, in another order in ota5t, ldo_pass and lvl_shift. The planted
fault now patches the new ldo_pass. On a copy of commit b26133b it moves
XCC's second node from VRING to VSS and changes nothing else in the six
netlists. `signoff sim signoff/tsense.toml ldo_loop --corner tt -j 1`
(schematic, commit b26133b) read phase_margin_deg 58.492 on the good cells,
as in the CI run of commit e8d7539, and 3.68 with the fault.

## Drawn rings

Both rings are drawn by layout/rings.tcl from the kit's Magic generators and
written flat. Each ring is one row at a 4.4 um stage pitch with a dummy stage
at each end (every terminal on its rail), Metal1 rails over a substrate tie
and an NWell tie, and a Metal2 strap over each rail joined at every pitch.
ring_sense's stacks share one diffusion per row. ring_ref's MIM bottom plates
sit on the stage outputs and one TopMetal1 strip ties every top plate to VSS
through the end MIMs. The wrap-around from the last stage to stage 0 runs on
Metal3 below the MIM plates. Figures below are from `signoff sim` of
benches/ring_pair.sp on the extracted rings (capacitance only) unless a note
says otherwise.

### Extracted wiring slowed the counted ring by 45 %

The first drawing kept the schematic's 1.83 um MIM, covered the row with a
TopMetal1 sheet for the top plates, and ran the wrap-around on Metal4 under the
MIM plates. At tt it read T_W 6.71 ns and T_C 4.02 ns at 25 C, against 5.99 and
2.76 ns on the schematic rings, and N fell from 555 to 427. The slope fell to
0.92 to 1.03 LSB/C, which scales to about 0.77 LSB/C at slow_cold, a step of
1.3 C against the 1.2 C of ring_resolution. Magic put 2.5 to 5.5 fF of wiring
on each C node against about 8 fF of MIM, gates and junctions. Most of it was
TopMetal1 over the margins and edges of the bottom plates (about 1 fF a node by
the kit's extraction rules) and, on c0, the Metal4 wrap-around under every
plate.

- The sheet became a strip no wider than the MIM contact, with a TopVia1 beside
  each end MIM, and the wrap-around moved to Metal3 below the plates. T_C fell
  to 3.84 ns and N rose to 451.
- The rest of the wiring is part of the load now, so the MIM was cut to
  1.54 um, the least side that still takes a legal Vmim (1.14 um plus 0.2 um
  of MIM around it; at 1.48 um the generator drew none and the kit's deck
  flagged MIM.h). The schematic carries the same MIM, with its top plate on
  VSS as drawn.

With the 1.54 um MIM the extracted pair reads N = 530 at tt and 25 C, slopes
of 1.14 to 1.27 LSB/C at tt, 0.94 to 1.10 at slow_cold and 1.33 to 1.44 at
fast_hot, and a longest window of 1.17 us at slow_cold. ring_resolution reads
0.88, 1.07 and 0.75 C/LSB. The curvature line was refitted on the extracted
rings (`make nominal`): nominal words 844 and -145, largest residual 49 ppm/C
(0.27 C at -20 C, at fs).

### The MIM via stack sat too close to the MIM

At a 3.6 um pitch the Via4 of each output's stack landed 0.17 um from the MIM
edge. Magic's rule set wants 0.81 um between Via4 and a MIM (MIM.i there); the
kit's KLayout deck has no such rule. The pitch went to 4.4 um and the MIM
centre moved 1.9 um left of the output strap, so the Via4 lands on a Metal5
tab 0.98 um from the MIM.

### The kit's wide-metal spacing rules miss two wide lines

layout/rules.py measures LU.b and the wide-metal spacing itself. While its
tests were written, the kit's deck formulation of M1.e, M1.f, Mn.e, Mn.f and
TM2.bR was run on two 1 um Metal1 lines 0.2 um apart and found nothing: it
compares the metal against a copy of its own wide parts, which hides the
neighbour's edge when both lines are wide. A wide line beside a narrow one is
flagged. rules.py checks the pair unshielded, and `make test` runs it on both
drawn rings (worst margins 0.18 um on ring_ref and 0.17 um on ring_sense,
LU.b at most 2.6 um).

### CI over its budget on the drawn rings, then within it

Two CI runs of the drawn rings, of commits that were not kept in the history
(the same benches and GDS as commit 0f12221, with the layout script's
structure tidied between them), took 286.7 and 310.1 core-minutes against
the budget of 260, and 41.5 and 47.7 minutes of wall time against 45. Their
row figures were those of the run of 0f12221. Against the run of commit
4a630c9 (174.9), three things added to them:

- The machine ran slower on that day. tff_toggle and counter_parity, which
  simulate no ring, took 25 to 45 % more CPU time than in the run of
  4a630c9, and tff_toggle alone at tt on the idle machine took 2.27
  core-minutes, against 1.6 then and 1.3 in the run of 0f12221. `make cost`
  read the same points per microsecond as at 0e2e19f with 40 % more CPU
  time in the transistor view, whose counting chain did not change.
- trim_cover reads five temperatures instead of two, and signoff/rings.toml
  runs the ring pair at three corners.
- The extracted rings carry 16 layout dummies among 199 MOS devices, and the
  window is 12 % longer with the slower W.

No cut of the plan's order was taken. The CI run of commit 0f12221, with the
same row figures, took 173.8 core-minutes and 26.7 minutes of wall time on
eight cores (trim_cover about 9 core-minutes, the ring pair of rings.toml
3.0), so the budget is met in that run. The spread between days is wide:
the two slow runs took 1.65 and 1.78 times its CPU time with nothing in the
design changed, so the README's bench table names its run, and the margin of
86 core-minutes is the figure to watch as the model and flow benches are
added.

## Model and control

### The model's parameters and its bench

model/tsense_model.sv reads its parameters from a file that
benches/model_params.tcl writes from three runs of the rings on the LDO
(benches/ring_periods.spice, the deck that trim_cover also includes) at VREF
and 5 mV either side, each at -20, 25, 60, 100 and 125 C, and one run of the
LDO's supply sensitivity (benches/ldo_supply.spice, shared with ldo_psr) at
the same temperatures. Every parameter is the polynomial through its five
points. The model bench (benches/model.tcl) makes its own file at its corner
beside five whole-sensor conversions. `make model-params` writes
model/params/tt.txt, slow_cold.txt and fast_hot.txt, which the logic bench
and the trim procedure's test read, with the corner headers of
benches/sensor.tcl. At tt the rail moves 0.998 mV per mV of VREF, ln T_W by
-2.5 per V of rail and ln T_C by -3.8 per V, so a millivolt of rail moves the
code by about 0.13 %, 0.7 LSB.

### C's duty at the counter is 0.60, not 0.5

The first model counted C's edges as if they were evenly spaced, from a
phase at the opening measured as half of C's next whole period. One of the
five transistor runs at tt then read a phase below zero (-0.15), because the half period after the opening was the longer of C's two. The
ring runs measured C's duty at the level shifter's output, where the counter
takes both edges, as 0.60 to 0.61 at tt. The model now carries the duty as a
parameter (c_duty), takes the phase in half periods since C last rose (0 to
2) and counts rises and falls apart. The whole-sensor deck measures that
phase at the fall of the counter's opening latch enable (open_late_b), which
is where the latch freezes C's level, and the closing at closed_late_b.

Away from a duty of 0.5 a single conversion can count one code more than
floor(raw) + 1, or one less than floor(raw), where raw is near a whole
number: the count lies within 2 max(d, 1 - d) of raw, 1.2 LSB at tt. The
trim_cover post script had judged the worse of floor(raw) and floor(raw) + 1;
it now takes every code that some phase gives (measure::code_phases, with the
duty that each sample's run prints), and the trim procedure's test converts
at one phase for each such code.

### The ring runs could not measure slow_cold

benches/ring_periods.spice had only been run at tt, through trim_cover. At
slow_cold and -20 C, T_C is about 5.4 ns, so the held-rail run of 60 ns ended
before C's 16th rise, and 12 periods of C outran 8 of W (raw 370 against the
deck's floor of 416). The held run now lasts 100 ns, and the periods on the
LDO take 12 periods of C, or as many fewer as end inside W's span by the held
run's periods (10 at slow_cold and -20 C). At tt nothing changes: trim_cover
with two samples read every figure as before to 0.001 LSB.

### A model bias of 0.2 LSB

In the model bench at tt the transistor run prints its own count of half
periods of C in the window (from C's mean period over it), which is the code
before quantisation. The model's mean code reads 0.18 to 0.25 LSB (0.04 %)
above it at all five temperatures: 479.509 against 479.325 at -20 C and
653.423 against 653.199 at 125 C (CI run of commit 1ad7be6, and the same
figures in a `signoff sim` run of the model bench before it). The rail in the whole sensor's
window reads 890.25 to 890.46 mV, 0.6 to 1.0 mV below the ring runs' rail,
which at 0.13 % a millivolt accounts for more than the bias, so some other
difference offsets part of it. Trtol does not enter: the ring runs at trtol 20
(the whole-sensor deck's) read within 0.03 LSB of trtol 7. The cause was not
investigated further. With the stack fault below the bias was at most 0.07 LSB.
Quantised codes differ by one where the bias crosses a code boundary, which
happened at -20 and 25 C in that run, so model_agreement reads 1 LSB, at its
limit; a difference of 2 would need a bias above one LSB.

### The model's error after trim

The model bench trims the model from four conversions at 25 C and four at
100 C with drawn C phases, then converts 100 times at each 1 C step from -20
to 125 C with those words on the product's control. In the CI run of commit
1ad7be6 the worst error was 2 C (at 117 C), within the specification's 2.5 C and over the 1.5 C stretch
limit, which its own stretch row prints as missed. A single conversion
carries up to 1.2 LSB of count quantisation (about 1 C at 0.83 C per LSB)
and the output's rounding of 0.5 C, so a worst case of 2 C over 14,600
conversions is what the quantisation alone allows; the five-temperature rows
of the transfer bench read 1 C.

### The model fault

The planted model fault (tests/faults/ring_sense_stack_short.patch) draws the
NMOS of every stack in ring_sense at 0.13 um. In a ring_pair run on a
patched copy at tt, W's period fell slightly with temperature (about
-0.02 %/C). In the fault's run of the model bench in the CI run of commit
1ad7be6 (and in a `signoff sim` run on a patched copy before it), the code
rose by only 20 LSB from 25 to 100 C, model_resolution read 5.56 C per LSB
against 1.2, and the two-point trim refused the gain word 3840, so no error
after trim was printed. The model
still agreed with the transistors (error_lsb 1, bias at most 0.07 LSB), as it
should: the fault moves the design, not the model's fidelity.

### The logic fault shows only inside the control

The planted logic fault (tests/faults/stop_sync_not_cleared.patch) leaves the
stop synchroniser uncleared by clr. No conversion reads wrong under it,
because the control takes no stop edge until three gated cycles after clr,
when the faulty and the correct synchronisers hold the same values; removing
only that wait also passed every port check. Each protection covers for the
other. The logic bench therefore also checks, at every clr edge, that both
synchroniser flops are cleared, as the sequence requires, and the fault
fails it there (failures = 2, one at each clock, in the CI run of commit
1ad7be6).

### The model's cost in CI

The model bench took 12.8 core-minutes in the CI run of commit 1ad7be6, and
its fault, which reruns it whole on the patched rings, as much again. Nearly
all of it is the five whole-sensor conversions (about 2 us each in the logic
view); the ring and LDO runs take under 2 core-minutes, and the model's fine
sweep of 14,600 conversions in Icarus about 40 s of one core. The whole run
took 210.0 core-minutes and 33.8 minutes of wall time, against 173.8 and 26.7
for commit 0f12221, within the budget of 260 and 45.

## Control clocking, area and current

### Clocking for power

The control opened one gate on busy, so 64 flops ran through every window
(DR22). Now nothing runs on clk itself, which feeds two gates only:

- The counting gate is open while busy or powering up. It clocks the two
  flops of the stop synchroniser and the timer's first stage.
- The timer counts in stages of two bits in Gray code, so one flop of a
  stage toggles on each of its edges, and each further stage runs through
  its own gate on every fourth edge of the stage below.
- The state gate opens only on edges where a power or sequencer flop
  changes, so the sequencer is still through the window. raw and the
  linear reading share a gate on the state clock, and square and temp each
  have one, each open for its own cycle.

The synchroniser has no third flop for an edge. The timer's second stage
ticks four cycles after clr and takes the synchronised stop then: a stop
already high (left from the previous window, or stuck) holds the
conversion off until it times out, as the edge detector did, and a stop
that rises later is taken in the same cycle as before.

In the stock flow each gate is the kit's integrated cell (sg13g2_lgcp_1,
through the platform's OPENROAD_CLKGATE map, which flow/config.mk selects),
and elsewhere a latch and an AND. The multiplier's operands stay at the temp
step's values between corrections, so a new count moves no node of it
before the linear step, and it evaluates three times a conversion.

### One multiplier

The three products share one radix-4 Booth multiplier (15 x 12 bits plus an
addend), one product a cycle. The linear reading is taken from the count,
which the core holds from the window's close, in the cycle that captures
raw, so done comes three cycles after the synchronised stop. The linear
product is exact. The curvature chain takes t floored to 1/64 C and t - 125
rounded to 1/4 C, and rounds the square to 16 C^2. An exhaustive sweep in
Tcl over all 2,097,152 linear products at the curve words -512 and 511 (the
error is linear in the word) put the sum before rounding within 0.096 C of
the formula, and with a zero curve word the rounding is exact.
trim/correct.tcl follows the RTL bit for bit, and tests/logic makes 6136
checks of the RTL against its vectors.

A carry-save tree in place of the chained row adders was tried and not
kept, because Yosys mapped it to 15,013 um2 against 14,764 for the chain.

### Stock flow settings

The flow runs the platform as installed, with these choices in
flow/config.mk, each of which the control's area or current asked for:

- Synthesis keeps Yosys's own carry chains and maps for area. With the
  platform's Kogge-Stone map and no internal ABC pass the control took
  22,700 um2 at synthesis, and 16,900 with these settings.
- Clock trees are built only for the state clock and the three capture
  clocks, from sg13g2_buf_1, with no insertion delay and no dummy loads.
  The first routing had put three sg13g2_buf_4 on clk and three on the
  counting clock, which switched every cycle of the window, and CTS latency
  balancing had added 13 to 17 sg13g2_buf_8 delay buffers, worth about 61 uA
  while idle. The five nets are named in CTS_ARGS as synthesis names them,
  so a renamed net stops the flow rather than passing unbuffered.
- The flow repairs timing at the slow and fast libraries with a hold margin
  of 0.05 ns, and post_cts.tcl reads the SDC again with the clock propagated
  before its repair.

### Control current

The sequence bench replays the control's own input ports from its
transistor conversion on the routed netlist in Icarus and runs OpenSTA's
report_power over the same start-to-done interval (1.0 us at tt). The kit's
cell Verilog stops Icarus at the edge-sensitive ifnone paths of its specify
blocks, so the replay uses a run-time copy without them and with 10 ps from
clock to output on flops and latches. ngspice's d_cosim takes no path in a
plusarg ("Undefined parameter"), so the trace goes to control_trace.txt in
the run folder under a bare +trace.

The control's budget of 25 uA counted 1.5 uA a clocked flop. OpenSTA with
the kit's typical library charges about 2.5 uA for a flop clocked with its
data held and 4 to 5 uA for one that toggles, at 50 MHz, and the three
products cost about 27 pJ of logic a conversion. The first routed control
read 84.0 uA and the macro 135.5 uA against the specification's 100 uA.
These steps brought it in, each measured by replaying a trace of
`signoff sim signoff/tsense.toml sequence --corner tt` on that step's routed
netlist (the trace of an earlier step where the control's ports behaved
alike):

| step | control_ua | macro, with idd_core_ua 51.4 to 51.6 |
|---|---|---|
| rebuilt control, flow's default synthesis, buf_2 and buf_4 trees | 84.0 | 135.5 |
| operands held between corrections, Yosys's carry chains, buf_1 trees | 63.3 | about 114.7 |
| kit's clock gate, no tree on clk and the counting clock, Gray low bits | 50.9 | about 102.3 |
| linear reading from the count, stop held rather than edge-detected | 49.9 | 101.6 (full bench run) |
| timer in gated two-bit stages, stop held on the second stage | 47.9 | 99.5 (CI run of commit 52c9ca6) |
| raw and the linear reading on one gate, which had two with the same enable | 47.6 | about 99.2 |

In the step before the last a conversion took 23.8 pJ in the window (the timer 9.5, the
gates 6.1, the synchroniser 4.5) and 33.7 pJ in the correction (the
multiplier's logic and its buffers about 20, the capture, state and timer
flops about 8). The margin to 100 uA is under 1 %. The next steps would be
sampling stop on fewer edges, which costs conversion cycles, or current
from the core. The control's own budget (control_current, 25 uA) stays
missed at about 48 uA.

### Control area

flow_cell_area is missed. Attempts on the routed control:

1. The rebuilt control on the flow's default synthesis: 22,943 um2.
2. Yosys's own carry chains and area mapping: 17,516 um2.
3. The carry-save tree (not kept, above), the kit's clock gates and the
   staged timer, and raw and linear on one gate: 16,979 to 17,476 um2 over
   the runs of this attempt.

Yosys alone (synth, dfflibmap and abc on the typical library) maps the same
RTL to 14,764 um2 and 1,107 cells. The stock flow's ABC script (map -B 0.9,
buffer, upsize, dnsize) gives about 1,400 cells, and its port and fanout
buffers add about 150 more. Dropping the 82 port buffers
(DONT_BUFFER_PORTS) would take off about 600 um2 and was not done, because
the control's ports drive the chip's own wires.

### Found on the way

- The benches' check for ngspice errors never fired. `\b` in a Tcl regular
  expression is a backspace, not a word boundary, so `^\s*Error\b` matched
  nothing in benches/sensor.tcl, counter_parity.tcl and ring_accuracy.tcl.
  They now use `\y`, with tests. No whole-sensor log of the last CI run
  held such a line.
- The rail start-up samples that ldo_start now writes for the datasheet show
  the rail dipping below VSS before it rises: -15.2 mV at tt (0.66 us after
  en), -17.8 mV at slow_cold and -4.4 mV at fast_hot, at 20 ns sampling.
  This was not investigated further.
- `make convert` applied trim words of an earlier part (offset 2099, gain
  766, curve -173) typed into benches/tsense.cir, and printed temp with no
  word of them. The words now come from run.spice: the nominal words unless
  a part's own are given, with the nominal offset word (2000) fitted by
  trim/fit_nominal.tcl from tt's count at 25 C, and convert prints them.
