ldo_loop: ring-rail regulator loop gain, rings stopped and rings running, -20 and 125 C
.csparam vref_cs={vref}

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VLO lo_src 0 0
XBHI hi vdd vdd 0 sg13g2_buf_1
XBLO lo lo_src vdd 0 sg13g2_buf_1

* RING CURRENT
* The rings run from a stiff rail at VREF, and their mean current is the
* running load of the loop below.
VRAIL rail_src 0 {vref}
RRAIL rail_src rail 1
CRAIL rail 0 100p
VRUN run_src 0 pwl(0 0 2n 0 2.1n {vdd})
XBRUN run run_src vdd 0 sg13g2_buf_1
XWM run wm_p wm_n rail 0 ring_sense
XCM run cm_p cm_n rail 0 ring_ref

* LOOP, RINGS STOPPED
* The loop is broken at the OTA input: 1 GH closes it at DC, 1 F injects the test signal.
IBS 0 ib_stop {ibias}
XOS inp_stop vref gate_stop ib_stop hi vdd 0 ota5t
XPS gate_stop rail_stop ib_stop lo hi vdd 0 ldo_pass
XWS lo ws_p ws_n rail_stop 0 ring_sense
XCS lo cs_p cs_n rail_stop 0 ring_ref
CWS rail_stop 0 30f
LBS rail_stop inp_stop 1G
CBS inp_stop inj_stop 1
VIS inj_stop 0 dc 0 ac 1

* LOOP, RINGS RUNNING
* A running ring has no small-signal operating point, so it is its measured
* mean current (IRUN) in parallel with the stopped cells, which give the
* rail its ring capacitance. The dummy load is off (RING_EN high).
IBR 0 ib_run {ibias}
XOR inp_run vref gate_run ib_run hi vdd 0 ota5t
XPR gate_run rail_run ib_run hi hi vdd 0 ldo_pass
XWR lo wr_p wr_n rail_run 0 ring_sense
XCR lo cr_p cr_n rail_run 0 ring_ref
CWR rail_run 0 30f
IRUN rail_run 0 20u
LBR rail_run inp_run 1G
CBR inp_run inj_run 1
VIR inj_run 0 dc 0 ac 1

* CONVERGENCE
* The operating point after a temperature change stalled at tt, -20 C with
* some sizings; 1 TOhm on every node is far above any node impedance here.
.option rshunt=1e12
.save i(VRAIL) v(rail_stop) v(inp_stop) v(gate_stop) v(rail_run) v(inp_run) v(gate_run)

.control
set num_threads=1
* Loop gain of each case and temperature in loop_CASE_TEMP.txt of the run
* folder, for doc/curves.tcl
set wr_vecnames
set wr_singlescale
let pm = vector(4)
let ugf = vector(4)
let a0 = vector(4)
let gm = vector(4)
let aota = vector(4)
let iring = vector(2)
let k = 0
let j = 0
foreach t -20 125
  option temp=$t

  * MEAN RING CURRENT
  tran 20p 120n
  let i_avg = 1
  meas tran i_avg avg i(VRAIL) from=40n to=120n
  if (i_avg >= 0)
    echo "ldo_loop: no ring current at $t C"
    quit 1
  end
  let iring[j] = -i_avg
  let irun_value = -i_avg
  alter IRUN dc = $&irun_value
  let j = j + 1

  * OPERATING POINT
  op
  let rail_stop_dc = -1
  let rail_run_dc = -1
  let rail_stop_dc = v(rail_stop)
  let rail_run_dc = v(rail_run)
  if (abs(rail_stop_dc - vref_cs) > 0.03 | abs(rail_run_dc - vref_cs) > 0.03)
    echo "ldo_loop: rail off regulation at $t C"
    quit 1
  end

  * LOOP GAIN
  ac dec 40 10 1g
  foreach case stop run
    let lg = -v(rail_$case) / v(inp_$case)
    let lg_db = db(lg)
    let lg_ph = 180 / pi * cph(lg)
    wrdata loop_{$case}_{$t}.txt lg_db lg_ph
    let f0 = -1
    let ph0 = 1
    let f180 = -1
    let gain180 = 1
    meas ac f0 when lg_db=0 fall=1
    meas ac ph0 find lg_ph when lg_db=0 fall=1
    meas ac f180 when lg_ph=-180 fall=1
    meas ac gain180 find lg_db when lg_ph=-180 fall=1
    if (f0 <= 0 | ph0 > 0)
      echo "ldo_loop: no crossover, $case at $t C"
      quit 1
    end
    let pm[k] = 180 + ph0
    let ugf[k] = f0
    let a0[k] = lg_db[0]
    let aota[k] = db(v(gate_$case)[0] / v(inp_$case)[0])
    if (f180 > 0)
      let gm[k] = -gain180
    else
      let gm[k] = 100
    end
    let pm_k = pm[k]
    let f0_mhz = f0 / 1e6
    let aota_k = aota[k]
    echo "loop $case at $t C: margin $&pm_k deg, crossover $&f0_mhz MHz, OTA gain $&aota_k dB"
    let k = k + 1
  end
end

* FIGURES
* Order of results: stopped -20 C, running -20 C, stopped 125 C, running 125 C
let pm_all = vecmin(pm)
let pm_stopped = pm[0]
if (pm[2] < pm_stopped)
  let pm_stopped = pm[2]
end
let pm_running = pm[1]
if (pm[3] < pm_running)
  let pm_running = pm[3]
end
let ugf_max = vecmax(ugf) / 1e6
let ugf_min = vecmin(ugf) / 1e6
let a0_min = vecmin(a0)
let aota_min = vecmin(aota)
let gm_min = vecmin(gm)
let iring_min = vecmin(iring) * 1e6
let iring_max = vecmax(iring) * 1e6
echo "phase_margin_deg = $&pm_all"
echo "phase_margin_stopped_deg = $&pm_stopped"
echo "phase_margin_running_deg = $&pm_running"
echo "gain_margin_db = $&gm_min"
echo "unity_gain_max_mhz = $&ugf_max"
echo "unity_gain_min_mhz = $&ugf_min"
echo "loop_gain_dc_min_db = $&a0_min"
echo "ota_gain_db = $&aota_min"
echo "ring_current_min_ua = $&iring_min"
echo "ring_current_max_ua = $&iring_max"
.endc

.end
