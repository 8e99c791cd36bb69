# Crossings

The sign-off corners pair slow transistors with cold, low supply and wcs
passives, and fast transistors with hot, high supply and bcs passives. A part
can also sit at the crossings of those ranges, so each block's shortest bench
is run once at five more corners, outside CI, before the corners count as
closed. Every corner has VREF at 0.89 V and IBIAS at 2 uA, as the sign-off
corners do.

| corner | process | VDD (V) | temperature (C) | passives |
|---|---|---|---|---|
| slow_hot | ss | 1.14 | 125 | wcs |
| fast_cold | ff | 1.26 | -20 | bcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| slow_cold_bcs | ss | 1.14 | -20 | bcs |
| fast_hot_wcs | ff | 1.26 | 125 | wcs |

## The run

Every figure here comes from schematic netlists (`make netlists`, no block is
drawn yet). benches/crossings.toml includes signoff/tsense.toml and adds the
five corners, so the benches, the simulator options (gear, reltol 1e-4) and
the rows are those of the sign-off, defined once. `make crossings` runs, for
each bench,

```
signoff sim benches/crossings.toml BENCH \
    --corner slow_hot,fast_cold,fast_hot_low,slow_cold_bcs,fast_hot_wcs \
    -j 2 --out build/crossings/BENCH
```

and prints the figure of every row at every corner from signoff's own table
(build/crossings/BENCH/spec/values.csv). signoff judges each row; the target
fails when any run or row does. counter_parity runs with -j 1, because each
of its runs starts two ngspice processes.

The whole set ran once at commit 87dfe24, with at most two ngspice processes
at a time on the shared 8-core machine. Two benches changed after it and were
run again at commit 1d776e3 (`make crossings CROSSING_BENCHES="ring_pair
ldo_start"`): ring_pair, which now carries the wire estimates of the whole
sensor, and ldo_start, which now runs to 5.5 us (below). Their figures here
are from the second run. The other benches and the cells that they simulate
are the same at both commits (the leaves were redrawn between them with
unchanged netlists, doc/design_notes.md).

| bench | blocks |
|---|---|
| ring_pair | both rings, their level shifters and the first tff as load |
| ldo_loop, ldo_start, ldo_psr | LDO (ota5t, ldo_pass), rings as its load |
| tff_toggle | tff |
| counter_parity | level shifter, counter front end and ripple stages |
| window_len | window, with the counter and wires as its load |

A few points on what the benches cover:

- ring_pair sweeps -20, 25, 60, 100 and 125 C, and ldo_loop and ldo_psr -20
  and 125 C, within each run, whatever the corner's temperature. For these
  three benches slow_hot repeats slow_cold and fast_cold repeats fast_hot, and
  the LDO's figures equal those of the CI run of commit e8d7539 (README). Their
  new cases are the low supply at ff and the opposite passives.
- window_len is in no sign-off configuration. benches/crossings.toml holds it
  to two rows of its own, which are not the specification's: window_periods
  (exactly 128 W periods from OPEN to CLOSED) and window_stop (STOP rises
  with CLOSED and holds until CLR). Its W comes from a source at 4.4 and 8 ns,
  which spans W at every corner (4.49 to 7.66 ns on the ring pair).
- counter_parity sweeps the closing edge at 1.2 times the corner's fastest C,
  and its logic view of the tff takes the corner's delays. Commit 87dfe24 gave
  both tables the crossing corners (benches/counter_parity.tcl,
  benches/views.tcl). The rates come from the ring pair at 125 C at the same
  process, passives and supply, before it carried its wire estimates: 323,
  758, 755, 368 and 667 MHz in the order of the table above. C is about 4 %
  slower with the estimates, so the rates are about 1.25 times the fastest C. The delays are those of the sign-off corner with the same process.
  The tff has not been measured at ff and 1.14 V, so at fast_hot_low the logic
  view takes fast_hot's 150 and 111 ps. Only counter_views_equal uses it.

## Results

Every row was met at every crossing. In the first run ldo_start stopped at
slow_hot and fast_hot_wcs; the bench was mended and its figures are from the
second run (below).

### Rings and level shifters

| row | limit | slow_hot | fast_cold | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| ring_window (us) | at most 1.6 | 1.025 | 0.734 | 0.734 | 1.025 | 0.734 |
| ring_slope (LSB/C) | at least 0.9 | 0.975 | 1.470 | 1.465 | 1.105 | 1.301 |
| ring_slope_max (LSB/C) | at most 1.9 | 1.170 | 1.630 | 1.624 | 1.324 | 1.445 |
| N at -20 / 125 C | | 370.9 / 525.7 | 655.9 / 879.8 | 653.0 / 876.1 | 420.3 / 595.6 | 580.5 / 778.7 |
| T_C at 125 C (ns) | | 3.900 | 1.668 | 1.675 | 3.442 | 1.885 |
| ring current (uA) | | 15.2 | 29.7 | 29.5 | 15.2 | 29.6 |

The passives move C and leave W alone, since only C carries MIM loads. With
the bcs MIM at ss, N is 13 % higher than with the wcs MIM and the slope rises
to 1.11 to 1.32 LSB/C. With the wcs MIM at ff it falls to 1.30 to 1.45 LSB/C.
The smallest slope of any crossing is slow_hot's 0.975 LSB/C, which is
slow_cold's, and the longest window is slow_hot's 1.025 us, also slow_cold's
at 125 C. The transfer bench converts at 125 C at slow_cold, which is the
slow_hot corner, so the conversion time there is a CI figure. The shifters
at 1.14 V lengthen C by 0.4 to 0.5 % at ff.

### LDO

| row | limit | slow_hot | fast_cold | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| ldo_stability (deg) | at least 45 | 54.8 | 59.1 | 59.6 | 53.5 | 59.5 |
| ldo_startup (us) | at most 10 | 2.46 | 1.69 | 1.99 | 1.43 | 2.53 |
| ldo_settled_by_ready (us) | at most 4 | 3.33 | 2.18 | 2.77 | 2.04 | 3.52 |
| ldo_ripple (mV) | at most 5 | 1.33 | 2.75 | 2.87 | 2.09 | 1.67 |
| ldo_line_shift (mV) | at most 1.2 | 0.404 | 0.080 | 0.079 | 0.403 | 0.080 |
| lowest crossover (MHz) | | 0.475 | 0.635 | 0.616 | 0.561 | 0.544 |
| lowest loop gain at DC (dB) | | 61.0 | 67.0 | 61.1 | 61.0 | 67.0 |

The lowest phase margin, 53.5 deg, is with the rings running at
slow_cold_bcs and -20 C. ldo_settled_by_ready keeps 0.48 us of margin at
fast_hot_wcs and 0.67 us at slow_hot, the least of any corner run so far.

### tff

| row | limit | slow_hot | fast_cold | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| tff_toggle | at least 1 | 1 | 1 | 1 | 1 | 1 |
| tff_clear | at least 1 | 1 | 1 | 1 | 1 | 1 |
| tff_hold | at least 1 | 1 | 1 | 1 | 1 | 1 |
| tff_speed (MHz) | at least 950 | 2000 | 4000 | 4000 | 2000 | 4000 |

The sweep's steps are 1000, 1400, 2000, 2800 and 4000 MHz, so 4000 MHz is
its last step.

### Counter

| row | limit | slow_hot | fast_cold | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| counter_odd_codes | at least 1 | 7 | 9 | 8 | 7 | 9 |
| counter_even_codes | at least 1 | 9 | 7 | 8 | 9 | 7 |
| counter_count_exact | at most 0 | 0 | 0 | 0 | 0 | 0 |
| counter_views_equal | at most 0 | 0 | 0 | 0 | 0 | 0 |
| C of the sweep (MHz) | | 323 | 758 | 755 | 368 | 667 |
| counter current (uA) | | 8.1 | 26.5 | 23.9 | 11.0 | 22.6 |

The front end counted exactly at every crossing, at -20 C with fast_hot's
758 MHz too.

### Window

| row | limit | slow_hot | fast_cold | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| window_periods | exactly 128 | 128 | 128 | 128 | 128 | 128 |
| window_stop | at least 1 | 1 | 1 | 1 | 1 | 1 |

From OPEN to CLOSED the window was 128 W periods less 4 to 10 ps at both W
periods and every corner.

## ldo_start stopped at slow_hot and fast_hot_wcs

In the first run, at slow_hot and fast_hot_wcs, ldo_start stopped on its own
check that the run ends settled, and printed no settle figure. The mean of the rail over 4 to
4.5 us differed from that over 3.5 to 4 us by 0.36 mV at slow_hot (891.06 to
891.42 mV) and by 0.55 mV at fast_hot_wcs (889.23 to 889.77 mV), against the
0.2 mV that the deck allows. ldo_startup and ldo_settled_by_ready were
therefore not measured at these two corners, which the run counted as a
failure.

To see where the rail ends, the two run decks of `make crossings` were run
again by hand with ngspice in copies of their run folders (build/crossings_diag),
with the transient lengthened from 4.5 to 16 us and the rail's mean taken over
0.5 us windows, one run each. Neither rail passed 1 mV above its final value,
which holds within 0.01 mV from 6 us on:

| figure | slow_hot | fast_hot_wcs |
|---|---|---|
| final rail (mV), mean over 15.5 to 16 us | 891.55 | 890.04 |
| rail at 3.5 to 4 us / 4 to 4.5 us, from final (mV) | -0.49 / -0.14 | -0.81 / -0.27 |
| time constant of the last approach, from the two windows (us) | 0.39 | 0.45 |
| en to within 1 % of final (us) | 2.46 | 2.53 |
| en to within 1 mV of final (us) | 3.34 | 3.53 |

Measured against the final value of the long runs, both rows would be met,
with 0.66 and 0.47 us to spare on ldo_settled_by_ready. These are figures of
a modified deck, not of the bench.

The cause is the loop's bandwidth at 125 C with the wcs passives.
ldo_start runs at the corner's own temperature, and these two are the only
corners of either set that put it at 125 C with the wcs passives. ldo_loop,
which runs -20 and 125 C at every corner, has its lowest crossovers there:
0.475 MHz at ss and 0.544 MHz at ff, against 0.56 to 0.64 MHz at 125 C with
the bcs passives and 0.8 to 1.1 MHz at -20 C, so the last approach has a time
constant of about 0.4 us. The bench had been cut from 6 to 4.5 us to save CI
time (doc/design_notes.md, CI over its budget), which is too short for it.

ldo_start now runs to 5.5 us and compares the rail's mean over 4.5 to 5 us
with that over 5 to 5.5 us, where the tail is within 0.1 mV of final. In the
second run it measured both rows at every crossing (table above), within
0.02 us of the long runs, and at fast_hot it reads 1.97 and 2.72 us, as in
CI before (one `signoff sim` run of the deck of commit 1d776e3). The case
stays listed here and is not a CI row. fast_hot_wcs cannot be reached from
the sign-off corners, whose passives are fixed, and slow_hot would be a
fourth run of ldo_start, for which the budget of CI has no room.

## Drawn rings

Once the rings were drawn and simulated from their extracted netlists (MIM
1.54 um, doc/design_notes.md), ring_pair and ldo_start, the two crossing
benches that load the rings, were run again at commit 0f12221
(`make crossings CROSSING_BENCHES="ring_pair ldo_start"`, 12.7 core-minutes
and 7.7 minutes of wall time on the 8-core machine after its CI run). Every
row was met at every crossing. The other benches do not simulate the rings.

| row | limit | slow_hot | fast_cold | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| ring_window (us) | at most 1.6 | 1.167 | 0.808 | 0.808 | 1.167 | 0.808 |
| ring_slope (LSB/C) | at least 0.9 | 0.936 | 1.326 | 1.322 | 1.009 | 1.231 |
| ring_slope_max (LSB/C) | at most 1.9 | 1.101 | 1.444 | 1.438 | 1.186 | 1.342 |
| ldo_startup (us) | at most 10 | 2.46 | 1.69 | 1.99 | 1.44 | 2.54 |
| ldo_settled_by_ready (us) | at most 4 | 3.33 | 2.17 | 2.77 | 2.05 | 3.52 |

ring_pair also printed resolution_max_c, the row of signoff/rings.toml: 1.068,
0.754, 0.756, 0.991 and 0.812 C/LSB, against 1.2. slow_hot is the closest
crossing to ring_slope's 0.9 LSB/C, as slow_cold is among the sign-off
corners (the same figure, since ring_pair sweeps its own temperatures).

## Cases listed, not kept as rows

- ldo_start at slow_hot and fast_hot_wcs, above.
- The tff's logic view at fast_hot_low takes fast_hot's delays, since the tff
  was not measured at ff and 1.14 V. Only counter_views_equal uses them, and
  it read 0 there.

## Cost

CPU time of the first run, user plus system time of each `signoff sim` and
all its ngspice processes (bash's time), five corners each:

| bench | core-min |
|---|---|
| ring_pair | 5.8 |
| ldo_loop | 2.4 |
| ldo_start | 8.3 |
| ldo_psr | 1.5 |
| tff_toggle | 7.6 |
| counter_parity | 14.6 |
| window_len | 37.9 |
| all | 78.2 |

`make crossings` took 78.2 core-minutes (4682 s user and 11 s system) and
48.5 minutes of wall time. The two long ldo_start runs came after it, about
4 and 9 minutes of wall time with one core each.
