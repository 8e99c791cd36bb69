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

RESULTS_TABLE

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
| tff_toggle: highest clean clock (MHz) | 1000 | 1000 | 1000 | 660 |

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
| `make convert`, tt, 25 C, reltol 1e-3, with the control in Icarus | 1.95 us to done | 18 min 22 s of CPU, on a machine with a load of about 8 |
| core alone, tt, window armed at 160 ns, reltol 1e-4 | 1.3 us | 708 s, code 545 |
| core alone, same run at reltol 1e-3 | 1.3 us | 435 s, code 543 |
| deck of `make convert`, first 100 ns (rings stopped), 50 ps step cap | 100 ns | 2386 accepted points, 66 s |

The first `make convert` run above stopped at done but lost its report line,
which is how the missing report was found, so it gave no code. A conversion
therefore costs about 20 core-minutes, and the planned benches at three
corners (about 35 conversion-equivalents and the 8.6 us power-up sequence)
need several core-hours, far over the 60 minutes that CI may take on 8 cores.
CI runs the whole sensor at tt only. `make corners` runs the transfer and
supply benches at slow_cold and fast_hot, and until it has completed, their
rows stay on the pending list.

BENCH_TIMES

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
