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
corrects the code from the offset and gain trim words and a fixed curvature
term.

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
 clk, rst_n, en, start, trim_offset, trim_gain --> tsense_ctrl --> ready, busy, done, error, temp, raw
```

## Results

Every figure below comes from schematic netlists (no block is drawn yet) and
from the CI run of commit 5d033bc, `signoff run signoff/tsense.toml`, unless a
line says otherwise. In that run the whole-sensor deck wired the count bus to
the control in reverse bit order (fixed in the next commit, and that run was
not repeated). The whole-sensor codes below were therefore read from the run's
logs with their 12 count bits put back in order, and the trim figures were
recomputed from those codes by the product's own procedures
(`measure::transfer`). signoff itself judged the reversed codes.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| raw code at -20 / 25 / 60 / 100 / 125 C | | 490 / 543 / 587 / 640 / 674 | not run in CI | not run in CI | transfer, bits reordered |
| conversion_time (us) | 2.0 | 1.40 | not run in CI | not run in CI | transfer |
| resolution (C/LSB) | 0.5 to 1.2 | 0.74 to 0.85 | not run in CI | not run in CI | transfer, bits reordered |
| trim2_error (C) | 2.5 (stretch 1.5) | 1.0 | not run in CI | not run in CI | transfer, recomputed |
| trim1_error (C), stretch | 3.0 | 2.0 | not run in CI | not run in CI | transfer, recomputed |
| supply_shift (C) | 3.0 | 1.55 (542 / 543 / 544 at 1.14 / 1.20 / 1.26 V) | not run in CI | not run in CI | supply, bits reordered |
| ripple_spread (LSB) | 2 | 0 (six phases, all 543) | | | ripple |
| function_typical (LSB) | 1 | 0 (both 543, each done 1170 ns into its 2 us slot) | | | sequence |
| supply_current (uA) | 100 | transistors only: 45.9; control not counted | | | sequence, pending |
| ldo_stability (deg) | 45 | 58.6 | 54.8 | 59.0 | ldo_loop |
| ldo_startup (us) | 10 | 2.00 | 2.21 | 1.97 | ldo_start |
| rail within 1 mV before ready (us) | 4 | 2.61 | 2.74 | 2.73 | ldo_start |
| model_agreement, trim cover, logic and flow rows | | not built | | | pending |

The planted fault ldo_miller_to_vss (Miller capacitor returned to VSS) takes
the phase margin to 1.8 to 5.4 deg at every corner, measured with the patch
applied to a copy before CI. The whole list of open items is signoff/pending,
which CI prints.

## Block results

The block benches below come from schematic runs through `signoff sim` at each
corner, before the whole-sensor runs. Each bench sweeps the temperatures that
it names inside the deck, so every corner reaches both ends of the range.

| figure | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| ring_pair: T_W at -20 / 125 C (ns) | 7.49 / 9.03 | 9.01 / 10.69 | 6.27 / 7.71 | |
| ring_pair: T_C at -20 / 125 C (ns) | 3.88 / 3.39 | 6.31 / 5.26 | 2.49 / 2.27 | |
| ring_pair: count slope (LSB/C) | 1.21 to 1.40 | 0.97 to 1.18 | 1.45 to 1.63 | 0.9 to 1.9 |
| ring_pair: window, 128 T_W (us) | 0.96 to 1.16 | up to 1.37 | up to 0.99 | 1.6 |
| ring_pair: ring current (uA) | 21.6 | 15.3 | 29.9 | 23 |
| ring_pair: residual after trim and curvature term (C) | 0.35 | 0.73 | 0.25 | |
| ldo_loop: phase margin, stopped / running (deg) | 60.4 / 58.6 | 61.8 / 54.8 | 59.0 / 62.6 | 45 |
| ldo_loop: OTA DC gain (dB) | 30.5 | 28.4 | 30.3 | 30 (not met) |
| ldo_psr: rail ripple from 50 mV at 10 MHz (mV) | 1.85 | 1.33 | 2.76 | 5 |
| ldo_psr: rail shift from 1.14 to 1.26 V (mV) | 0.12 | 0.40 | 0.08 | 1.2 |
| ldo_start: to 1 % / to 1 mV (us) | 2.00 / 2.61 | 2.21 / 2.74 | 1.97 / 2.73 | 10 / 4 |
| counter_parity: odd / even codes, count errors | 9 / 7, 0 | 6 / 10, 0 | 7 / 9, 0 | at least 1 / 1, 0 |
| counter_parity: counter current at 440 MHz (uA) | 12.1 | 11.0 | 16.0 | 20 |
| window_len: W periods in the window | 128 | 128 | 128 | 128 |
| tff_toggle: highest clean clock (MHz) | 2800 | not rerun | not rerun | 660 |

The tff figure at tt comes from `signoff sim signoff/tsense.toml tff_toggle
--corner tt` after the sweep was fixed. Before the fix the sweep stopped at its
first step (1000 MHz) at every corner, so the other corners have no valid
figure yet.

window_len takes about 25 minutes a corner and is not part of CI. The whole
sensor opens and closes its window in every transfer run, which covers it
there. The LDO was also run at ff with 1.14 V and 125 C, and at ss and ff with
the passives at the opposite corner. Its margin stayed at 53.5 deg or more and
its ripple at 2.9 mV or less.


## Cost of a conversion

The whole core holds 695 MOS devices, 600 of them in the window and the
counter (19 tff cells). One conversion-equivalent is a settled start at 25 MHz,
ready after 16 cycles and one window, about 1.9 us of transient.

| run | simulated | result |
|---|---|---|
| `make convert` on commit 75f8681, tt, 25 C, reltol 1e-3, with the control in Icarus | 2.02 us to done | raw 543, 58181 accepted points, 28 min 23 s of CPU beside the CI run |
| an earlier `make convert` run, same deck | 1.95 us to done | 18 min 22 s of CPU, on a machine with a load of about 8 |
| core alone, tt, window armed at 160 ns, reltol 1e-4 | 1.3 us | 708 s, code 545 |
| core alone, same run at reltol 1e-3 | 1.3 us | 435 s, code 543 |
| deck of `make convert`, first 100 ns (rings stopped), 50 ps step cap | 100 ns | 2386 accepted points, 66 s |

The earlier run stopped at done but lost its report line, which is how the
missing report was found, so it gave no code. A conversion therefore costs 20
to 30 core-minutes, and the planned benches at three
corners (about 35 conversion-equivalents and the 8.6 us power-up sequence)
need several core-hours, far over the 60 minutes that CI may take on 8 cores.
CI runs the whole sensor at tt only. `make corners` runs the transfer and
supply benches at slow_cold and fast_hot, and until it has completed, their
rows stay on the pending list.

Wall time of each bench in the CI run of commit 5d033bc (8 cores, all benches
started together, whole-sensor processes niced so that the sequence keeps a
core). The whole `signoff run` took 80 minutes (4791 s for the spec group),
and the fault run took 74 s after it.

| bench | tt (min) | slow_cold (min) | fast_hot (min) |
|---|---|---|---|
| ring_pair | 1.7 | 1.7 | 1.9 |
| ldo_loop | 0.8 | 0.9 | 1.0 |
| ldo_psr | 0.5 | 0.5 | 0.5 |
| ldo_start | 4.9 | 2.8 | 6.8 |
| counter_parity | 3.6 | 3.5 | 3.3 |
| tff_toggle | 4.2 | 4.2 | 4.5 |
| transfer (5 processes) | 61.9 | not run in CI | not run in CI |
| supply (4 processes) | 60.3 | not run in CI | not run in CI |
| ripple (6 processes) | 62.0 | | |
| sequence (1 process, 8.6 us) | 79.8 | | |

The 80 minutes are over the 60 minutes that the plan allows for CI, because
the sequence bench alone takes that long. This is open in
doc/design_notes.md.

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
| ready | out | rail settled and rings running, 200 clk cycles after en |
| busy | out | conversion in progress |
| done | out | one clk cycle, temp and raw valid |
| error | out | last conversion timed out (100 cycles) or was aborted by en falling |
| temp[8:0] | out | signed, 1 C per LSB, rounded and saturated |
| raw[12:0] | out | raw count with the overflow bit on top |

The clock must not be slower than 25 MHz, because a conversion takes up to
seven clock cycles plus one W period and the window, and must finish within
2 us at the slow corner.

The reading is t = (4 raw - trim_offset) trim_gain / 4096, and temp =
round(t + c2 (t - 25)(t - 100)). The two-point trim (trim/trim.tcl) averages
four conversions at 25 C and four at 100 C. The one-point trim keeps the
nominal gain word of the typical corner (trim/nominal.tcl).

## Setting up and running

The project needs these tools on the machine: ngspice with its XSPICE code
models and the Icarus bridge (ivlng), xschem, Icarus Verilog, Tcl 8.6 with
tcltest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row of the specification. Only a run of `signoff`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list in signoff/pending.

- `make convert` netlists the cells from their xschem sources and runs one
  conversion of the whole sensor at tt and 25 C, then prints the raw code.
- `make test` runs what CI runs: it builds every netlist, runs the project's
  own tests (`make own-tests`), then `signoff run` on each configuration in
  signoff/, and prints the open items.

.ci/run installs the Debian packages that it needs and calls `make test`. It
passes with an empty HOME.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (rings, level shifter, tff, OTA, LDO pass stage) |
| spice/ | SPICE levels above the leaves (ldo, window, counter, wires, tsense_core) |
| rtl/ | conversion control in SystemVerilog |
| benches/ | ngspice decks and the whole-sensor command benches in Tcl |
| trim/ | trim and correction procedures, nominal gain and curvature words |
| tests/ | the project's own tests and the planted faults |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
