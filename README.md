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

RESULTS_TABLE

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
