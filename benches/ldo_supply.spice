* The model bench and ldo_psr set supply_temps, up to five temperatures.
.csparam vref_cs={vref}
* Ends of the specified supply range
.param vdd_min=1.14 vdd_max=1.26
.csparam vdd_min_cs={vdd_min}
.csparam vdd_max_cs={vdd_max}

* SUPPLIES AND ENABLES
* The high enable buffer takes VDD as its input, so it stays defined while
* VDD is swept; an input held at the corner's VDD stalled the sweep at tt.
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 {vref}
VLO lo_src 0 0
XBHI hi vdd vdd 0 sg13g2_buf_1
XBLO lo lo_src vdd 0 sg13g2_buf_1

* RING CURRENT
* Measured with the rings on a stiff rail at VREF, from a separate supply so
* that the AC stimulus on VDD does not reach them.
VDDM vddm 0 {vdd}
VRAIL rail_src 0 {vref}
RRAIL rail_src rail 1
CRAIL rail 0 100p
VRUN run_src 0 pwl(0 0 2n 0 2.1n {vdd})
XBRUN run run_src vddm 0 sg13g2_buf_1
XWM run wm_p wm_n rail 0 ring_sense
XCM run cm_p cm_n rail 0 ring_ref

* REGULATOR WITH THE RING LOAD
* Running rings are their measured mean current (IRUN) beside the stopped
* cells, which give the rail its ring capacitance.
IB 0 ib {ibias}
XLDO vdd 0 vref ib hi hi vring ldo
XSENSE lo w_p w_n vring 0 ring_sense
XREF lo c_p c_n vring 0 ring_ref
CRING vring 0 30f
IRUN vring 0 20u


* CONVERGENCE
* The operating point after a temperature change stalled at tt, -20 C with
* some sizings; 1 TOhm on every node is far above any node impedance here.
.option rshunt=1e12
.save i(VRAIL) v(vring) v(vdd)

.control
set num_threads=1
* Up to five temperatures
let ripple = 0 * vector(5)
let shift = 0 * vector(5)
let gain = 0 * vector(5)
let k = 0
foreach t $supply_temps
  option temp=$t

  * MEAN RING CURRENT
  tran 20p 120n
  let i_avg = 1
  meas tran i_avg avg i(VRAIL) from=40n to=120n
  if (i_avg >= 0)
    echo "ldo_supply: no ring current at $t C"
    quit 1
  end
  let irun_value = -i_avg
  alter IRUN dc = $&irun_value

  * RIPPLE AT 10 MHZ
  ac lin 3 9.9meg 10.1meg
  let gain_10m = -1
  meas ac gain_10m find vm(vring) at=10meg
  if (gain_10m <= 0)
    echo "ldo_supply: no supply gain at $t C"
    quit 1
  end
  let ripple[k] = 50 * gain_10m
  let gain[k] = gain_10m

  * LINE SHIFT
  dc VDD $&vdd_min_cs $&vdd_max_cs 0.01
  let rail_low = -1
  let rail_high = -1
  let last = length(v(vring)) - 1
  let rail_low = v(vring)[0]
  let rail_high = v(vring)[last]
  if (abs(rail_low - vref_cs) > 0.03 | abs(rail_high - vref_cs) > 0.03)
    echo "ldo_supply: rail off regulation at $t C"
    quit 1
  end
  let shift[k] = abs(rail_high - rail_low) * 1000
  let line = (rail_high - rail_low) / (vdd_max_cs - vdd_min_cs)
  let r_k = ripple[k]
  let s_k = shift[k]
  let g_k = gain[k]
  echo "supply at $t C: ripple $&r_k mV, shift $&s_k mV, line $&line V/V, gain at 10 MHz $&g_k V/V"
  let k = k + 1
end
let ripple_max = vecmax(ripple)
let shift_max = vecmax(shift)
.endc
