rail_load: the ring rail's load step at en, for a settled start of the whole sensor

* A settled start holds the LDO on with the rings stopped and its dummy load
* on. At en the rings take the rail over from the dummy, whose current is a
* fixed mirror of IBIAS while the rings' current follows the corner and the
* temperature, so the rail steps by up to 30 mV and settles over about 2 us.
* This deck measures the step, the rings' mean current less the dummy's, so
* that tsense.cir can carry it as a bench load until en and start from the
* rail's running value. It runs in a run folder of benches/sensor.tcl before
* tsense.cir, from the same run.spice, and prints preload_ua.
.include run.spice

* DUMMY LOAD
* Two copies of the LDO, each with its own supply and bias: A as in a settled
* start (dummy on), B with the rings' enable high (dummy off). Their supply
* currents differ by the dummy's current, since the OTA draws its tail
* current either way.
VDDA vdd_a 0 {vsup}
VDDB vdd_b 0 {vsup}
IBIASA 0 ibias_a {ibias}
IBIASB 0 ibias_b {ibias}
VREFL vref_l 0 {vref}
VHIGH high 0 {vsup}
VLOW low 0 0
XLDOA vdd_a 0 vref_l ibias_a high low rail_a ldo
XLDOB vdd_b 0 vref_l ibias_b high high rail_b ldo

* RINGS
* On an ideal copy of A's rail, with their shifters and the core's tap and
* rail wires, started at 1 ns. ring_wires comes with spice/wires.spice in
* run.spice.
ERAIL rail_copy 0 rail_a 0 1
VRAIL rail_copy vring_l 0
VSHIFT vdd_l 0 {vsup}
VENL en_l 0 pwl(0 0 1n 0 1.1n {vsup})
XW en_l w_p w_n vring_l 0 ring_sense
XC en_l c_p c_n vring_l 0 ring_ref
XLW w_p w_n w_l vdd_l 0 lvl_shift
XLC c_p c_n c_l vdd_l 0 lvl_shift
XWIRES vring_l w_p w_n c_p c_n w_l c_l 0 ring_wires

.csparam run_temp={run_temp}
.csparam run_step={run_step}

.control
set num_threads=1
option temp=$&run_temp
* The whole-sensor setting, so that the rings run as they do in tsense.cir
option method=trap reltol=1e-3
option noopiter gshunt=1e-12
tran $&run_step 250n
* The dummy's current at the operating point, and the rings' over 50 to
* 250 ns, which holds at least 26 periods of W and 44 of C at every corner.
meas tran i_a find i(VDDA) at=0
meas tran i_b find i(VDDB) at=0
meas tran i_rings avg i(VRAIL) from=50n to=250n
let dummy_ua = (i_b - i_a) * 1e6
let rings_ua = i_rings * 1e6
let preload_ua = rings_ua - dummy_ua
echo "dummy_ua = $&dummy_ua"
echo "rings_ua = $&rings_ua"
echo "preload_ua = $&preload_ua"
.endc
.end
