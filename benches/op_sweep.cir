op_sweep: operating point of the whole-sensor deck over temperature and supply

* Same circuit as tsense.cir. The control is held in reset, as it is at the
* operating point and for the first 20 ns of every run, so its outputs are
* constant lows. The co-simulation cannot run more than one analysis in a
* process, which this sweep needs. Each case runs the operating point and a
* few nanoseconds of transient, and prints the nodes that show a defined
* state: the rail, the window's stop and the counter's outputs.
.include run.spice
.include tsense_bench.spice
.save v(count0) v(count11) v(ovf) v(xcore.open) v(xcore.closed)

* CONTROL IN RESET
ALDO ldo_en low
ARING ring_en low
ACLR clr low
AARM arm low
ADONE done low
AFINISHED finished low
.model low d_pulldown load=0

.control
set num_threads=1
set xtrtol=20
option method=trap reltol=1e-3
foreach supply 1.14 1.26
  alterparam vsup=$supply
  reset
  * Newton's first iteration from zero overflows to NaN in these devices, and
  * the gmin steps after it then fail by chance. It is skipped, and a 1 pA/V
  * shunt stays on every node. reset clears options, so they follow it.
  option noopiter gshunt=1e-12
  foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
    option temp=$celsius
    echo "OP_CASE supply=$supply temp=$celsius"
    op
    * A failed analysis leaves the last plot current, so each is named.
    echo "OP_PLOT $curplot"
    print v(xcore.vring) v(stop) v(count0) v(count11) v(ovf) v(xcore.open) v(xcore.closed)
    tran 50p 4n
    echo "OP_PLOT $curplot"
    let rail_end = -1
    meas tran rail_end find v(xcore.vring) at=4n
    echo "OP_RAIL rail=$&rail_end"
    echo "OP_DONE"
  end
end
.endc
.end
