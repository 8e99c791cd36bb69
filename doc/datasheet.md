# cairn-therm datasheet

cairn-therm is an on-die temperature sensor hard macro for IHP SG13G2 (sg13_lv
devices). It reports die temperature as a signed code of 1 C per LSB, for
thermal foldback and over-temperature shutdown, and converts in under 2 us.

Two five-stage ring oscillators run from a local 0.89 V rail, which a small
LDO regulates from VREF. The window ring W is built from stacked long-channel
devices and slows down with temperature, while the counted ring C is built
from minimum-length inverters and speeds up. A conversion counts both edges of
C during 128 periods of W, so the raw code rises with temperature. The control
(tsense_ctrl) corrects the raw code with the part's own offset, gain and
curvature trim words.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | analog in | LDO reference, 0.89 V |
| IBIAS | analog in | 2 uA sourced into the macro |
| clk | in | control clock, 25 to 50 MHz |
| rst_n | in | asynchronous reset, active low |
| en | in | powers the LDO and starts both rings |
| start | in | requests a conversion, accepted while ready is high; held high, conversions follow back to back |
| trim_gain[10:0] | in | unsigned, C per raw LSB times 1024 |
| trim_offset[13:0] | in | raw count that reads 0 C, in quarter LSB |
| trim_curve[9:0] | in | signed curvature coefficient c2, per C, times 2^18 |
| ready | out | rail settled and rings running, 200 clk cycles after en |
| busy | out | conversion in progress |
| done | out | one clk cycle, temp and raw valid |
| error | out | last conversion timed out (100 clk cycles) or was aborted by en falling |
| temp[8:0] | out | signed, 1 C per LSB, rounded and saturated |
| raw[12:0] | out | raw count with the overflow bit on top |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.14 | 1.20 | 1.26 | V |
| die temperature | -20 | | 125 | C |
| VREF | | 0.89 | | V |
| IBIAS, sourced into the macro | | 2 | | uA |
| clk | 25 | | 50 | MHz |

The clock must not be slower than 25 MHz, because a conversion must finish
within 2 us at the slow corner. The trim words must be held while the macro
converts.

Every figure in this datasheet was measured with an ideal VREF. At tt the
code moves by 0.54 to 0.61 LSB per mV of VREF over -20 to 125 C, about 0.5 C
per mV, as computed from the model parameters in model/params/tt.txt
(`make model-params` at commit 1ad7be6, runs of the extracted rings on the
schematic LDO at VREF and 5 mV either side). The two-point trim removes only
a constant and a linear part, so VREF's drift over temperature and supply
beyond that, and its noise, add to the reading's error.

## Characteristics

Every figure in this table comes from the CI run of commit 52c9ca6
(build/signoff/tsense/spec/values.csv of that run). The corners are tt (1.20 V,
25 C), slow_cold (ss, 1.14 V, -20 C, passives wcs) and fast_hot (ff, 1.26 V,
125 C, passives bcs). Benches that sweep temperature set their own
temperatures at each corner's process and supply.

In the source column, "extracted rings" means that both rings were simulated
from their drawn layouts, extracted with capacitance only, and every other
cell from its schematic netlist. The whole-sensor benches run the
divide-by-two stages of the window and the counter in their logic view.
"model" is the real-number model of the core (model/tsense_model.sv) with the
product's control, built from block runs at tt.

| characteristic | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| conversion time, start to done (us) | at most 2.0 | 1.20 | 1.40 | 1.04 | extracted rings |
| coarsest step between test temperatures (C/LSB) | at most 1.2 | 0.870 | 1.047 | 0.756 | extracted rings |
| finest step between test temperatures (C/LSB) | at least 0.5 | 0.794 | 0.901 | 0.694 | extracted rings |
| error after two-point trim at -20, 25, 60, 100 and 125 C (C) | at most 2.5 | 1 | 1 | 1 | extracted rings |
| the same, stretch limit (C) | at most 1.5 | 1 | 1 | 1 | extracted rings |
| error after one-point trim at 25 C, stretch limit (C) | at most 3.0 | 1 | 14, missed | 13, missed | extracted rings |
| reading shift from 1.14 to 1.26 V at 25 C, one conversion at each supply (C) | at most 3.0 | 0.824 | 0 | 0.714 | extracted rings |
| spread of six conversions under 50 mV, 10 MHz ripple on VDD (LSB) | at most 2 | 1 | | | extracted rings |
| two back-to-back conversions at 500 kS/s after power-up, difference (LSB) | at most 1 | 0 | | | extracted rings |
| supply current while converting, VDD plus IBIAS, control included (uA) | at most 100 | 99.5 | | | extracted rings, window and counter on transistors, and the routed control in OpenSTA |
| LDO phase margin, rings stopped and running, at -20 and 125 C (deg) | at least 45 | 58.5 | 54.8 | 59.0 | extracted rings |
| LDO start-up, en to rail within 1 % (us) | at most 10 | 2.00 | 2.21 | 1.97 | extracted rings |
| model against transistors at the five temperatures (LSB) | at most 1 | 1 | | | model, extracted rings |
| model error after two-point trim, -20 to 125 C in 1 C steps (C) | at most 2.5 | 2 | | | model |
| the same, stretch limit (C) | at most 1.5 | 2, missed | | | model |
| control current while converting at 50 MHz, its budget (uA) | at most 25 | 47.9, missed | | | routed control in OpenSTA |
| control cell area, its budget (um2) | at most 15,000 | 17,476, missed | | | routed control |
| control routing, violations after detailed routing | at most 0 | 0 | | | routed control |
| control timing, worst setup slack (slow library) and hold slack (fast library) at 50 MHz with a 5 % derate (ns) | at least 0 | 9.089, 0.136 | | | routed control |

The reading shift is the largest minus the smallest raw code of one
conversion at each of 1.14, 1.20 and 1.26 V, in C with the gain of the same
bench's conversions at 25 and 100 C. One conversion's quantisation, up to
about 1.2 LSB, is as large as the supply's effect on the mean count, so these
figures do not bound the shift of the mean reading.

The supply current is the sum of one conversion with every analog device,
the window and the counter on transistors (51.6 uA), and the control's
current (47.9 uA) from OpenSTA's power report on its routed netlist, with
the activity of that conversion's own control ports replayed on it and
averaged over the same start-to-done interval. It meets the limit with under
1 % to spare, and the control misses its own budgets of 25 uA and
15,000 um2 (README.md and doc/design_notes.md). While ready and idle the
control draws 1.5 uA.

The one-point trim keeps the gain word of tt, and the count's slope moves by
about 20 % with the MOS corner, so its error at the outer corners misses the
stretch limit. The model's worst error is 2 C (at 117 C), which misses its
stretch limit of 1.5 C. Stretch rows gate nothing.

The untrimmed spread from 30 fixed-seed mismatch samples at tt (same run,
extracted rings) is 531.7 LSB of raw at 25 C with a 3 sigma of 56.6 LSB, about
47 C, and 91.4 LSB of span from 25 to 100 C with a 3 sigma of 5.0 LSB. After
its own two-point trim every sample read within 2 C at -20, 60 and 125 C,
judged on the worst code that a conversion can count.

## Conversion

1. en rises. The LDO and both rings start together, so the rings load the
   rail from the start, and ready is asserted 200 clk cycles later.
2. A start sampled while ready is high clears the window and the counter and
   arms the window, which opens on the next falling edge of W and closes 128 W
   periods later. busy is high until done.
3. The control captures the count on the synchronised stop and corrects it
   in three clk cycles, one product each on a shared multiplier. done then
   pulses for one cycle with temp and raw valid.
4. A window that has not closed 100 cycles after arming, or en falling during
   a conversion, ends the conversion with error set.

The window sets most of the conversion time. In the same run it lasted at
most 0.97 us at tt, 1.17 us at slow_cold and 0.81 us at fast_hot over -20 to
125 C (ring-pair bench, extracted rings). With start held high, conversions
follow back to back, and at 50 MHz one conversion fits in each 2 us slot
(500 kS/s).

## Reading and trim

The macro computes

t = (4 raw - trim_offset) trim_gain / 4096

temp = round(t + c2 (t - 25)(t - 100)), with c2 = trim_curve / 2^18 per C

in integers, saturated to -256 and 255. trim/correct.tcl computes the same
arithmetic for test programs.

| word | bits | range | meaning |
|---|---|---|---|
| trim_gain | 11, unsigned | 0 to 2047 | C per raw LSB times 1024 |
| trim_offset | 14, unsigned | 0 to 16383 | raw count that reads 0 C, in quarter LSB |
| trim_curve | 10, signed | -512 to 511 | c2 per C times 2^18 |

The two-point trim reads the part at 25 C (r1) and 100 C (r2), each the mean of
four conversions, and gives

- trim_gain = round(1024 x 75 / (r2 - r1)),
- trim_offset = round(4 r1 - 25 x 4096 / trim_gain),
- trim_curve = round(2^18 (c2_0 + k_2 (r2 / r1 - q_0))),

where c2_0, k_2 and q_0 are the fitted curvature line of trim/nominal.tcl. The
one-point trim reads 25 C only, computes trim_offset the same way, and keeps
the nominal gain and curve words of tt from trim/nominal.tcl. It leaves the
process spread of the slope uncorrected (see the one-point row above).

At tt the CI run above trimmed the whole sensor to gain 846, offset 2002 and
curve -152. Over the 30 mismatch samples the worst sample still left 812 steps
of the gain word, 1842 of the offset word and 322 of the curve word to the
ends of their ranges.

### Production trim

Each part is trimmed once, at test:

1. With the die held at 25 C, raise en, wait for ready, hold start high and
   take four conversions. r1 is the mean of their raw codes. Repeat at 100 C
   for r2.
2. `tsense::trim2 r1 r2` (trim/trim.tcl) returns the gain, offset and curve
   words. It refuses readings that are not means of four codes, an r2 that is
   not above r1, and any word outside its range. Such a part is rejected.
3. Store the words in the chip's trim store, which drives trim_gain,
   trim_offset and trim_curve.
4. At a third known die temperature, one conversion must read temp within
   2.5 C of it.

## Curves

doc/curves.tcl draws every curve below from a run's
build/signoff/tsense/spec (`make curves FROM=FOLDER`). Each PNG names the run
and the script in its footer and in a PNG comment.

![Raw code against die temperature](raw_code.png)

Raw code against die temperature at the three corners, the mean of the
conversions at each of the transfer bench's five temperatures (four at 25 and
100 C, one elsewhere). Whole sensor with the extracted rings, CI run of
commit 52c9ca6.

![Error after two-point trim](trim_error.png)

Error after each corner's own two-point trim at 25 and 100 C, for every
conversion of the transfer bench, corrected with trim/correct.tcl of the same
commit. The grey points are the real-number model at tt, every error that
100 random phases of C gave at each degree from -20 to 125 C after the model
bench's own trim. CI run of commit 52c9ca6, whole sensor with the extracted
rings, and the model.

![Rail start-up](rail_startup.png)

VRING against time from en at the three corners, with both rings running on
it (ldo_start bench, 20 ns samples). In these samples the rail dips to about
18 mV below VSS before it rises. Schematic LDO with the extracted rings, CI
run of commit 52c9ca6.

![LDO loop gain and phase](ldo_loop.png)

Loop gain and phase of the LDO at each corner, for the case of the four
(rings stopped or running, -20 or 125 C, each at the corner's process and
supply) with the least phase margin. Schematic LDO with the extracted rings,
CI run of commit 52c9ca6.

![The drawn rings](rings_layout.png)

The drawn rings, ring_ref and ring_sense side by side, from the layout script
(layout/rings.tcl) by `make layout-picture`.
