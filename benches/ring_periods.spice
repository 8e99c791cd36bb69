* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VREF vref 0 {vref_run}
IB 0 ib {ibias}

* REGULATOR
* LDO_EN and RING_EN are high from the start, so the dummy load is off as it
* is while the rings run.
XBHI hi vdd vdd 0 sg13g2_buf_1
XLDO vdd 0 vref ib hi hi rail ldo

* RINGS AND SHIFTERS
* Only the rings' own enable rises at 1 ns. Each ring draws its rail current
* through a meter of its own.
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd})
XBEN en en_src vdd 0 sg13g2_buf_1
VMW rail rail_w 0
VMC rail rail_c 0
XW en w_p w_n rail_w 0 ring_sense
XC en c_p c_n rail_c 0 ring_ref
XLW w_p w_n w vdd 0 lvl_shift
XLC c_p c_n c vdd 0 lvl_shift

* WIRE ESTIMATES
XWIRES rail w_p w_n c_p c_n w c 0 ring_wires

* SETTLED START
* The first run holds the rail at the LDO's own value through RHOLD and
* measures the rings' mean current. The second runs on the LDO alone, which
* carries that current as IPRE until the rings start, so the rail does not
* step at 1 ns and needs no 2 us to settle.
VHOLD hold 0 0
RHOLD hold rail 1e12
IPRE rail 0 pwl(0 0 1n 0 1.1n 0)

.save v(w_p) v(c_p) v(c) v(rail) i(VMW) i(VMC)
.csparam c_threshold={vdd/2}

.control
set num_threads=1
* The whole-sensor setting (trap, 50 ps cap, reltol 1e-3), so that raw here
* is the raw of a conversion.
option method=trap reltol=1e-3
* Newton's first iteration from zero overflows in a stopped ring; see
* ring_pair.sp.
option noopiter gshunt=1e-12

let temps = vector(5)
let temps[0] = -20
let temps[1] = 25
let temps[2] = 60
let temps[3] = 100
let temps[4] = 125
let k = 0
foreach name m20 25 60 100 125
  let temp_k = temps[k]
  set t = $&temp_k
  option temp=$t

  * RAIL WITH THE RINGS STOPPED
  alter RHOLD = 1e12
  alter @IPRE[pwl] = [ 0 0 1e-9 0 1.1e-9 0 ]
  op
  let hold_v = v(rail)
  set hold = $&hold_v
  alter VHOLD dc = $hold

  * RING CURRENT ON THE HELD RAIL
  * Each ring's mean over whole periods of its own. 100 ns holds the 16th C
  * rise at slow_cold and -20 C.
  alter RHOLD = 1
  tran 50p 100n
  let hold_half = $hold / 2
  let w_from = -1
  let w_to = -1
  let c_from = -1
  let c_to = -1
  meas tran w_from when v(w_p)=$&hold_half rise=2
  meas tran w_to when v(w_p)=$&hold_half rise=6
  meas tran c_from when v(c_p)=$&hold_half rise=4
  meas tran c_to when v(c_p)=$&hold_half rise=16
  if (w_from <= 0 | w_to <= w_from | c_from <= 0 | c_to <= c_from)
    echo "ring_periods: a ring did not oscillate on the held rail at $t C"
    quit 1
  end
  meas tran i_w avg i(VMW) from=$&w_from to=$&w_to
  meas tran i_c avg i(VMC) from=$&c_from to=$&c_to
  let preload = i_w + i_c
  if (preload <= 0)
    echo "ring_periods: no ring current at $t C"
    quit 1
  end
  set current = $&preload

  * PERIODS ON THE LDO
  * 8 periods of W from its third rise, and 12 of C from the first C rise
  * after it, or as many fewer as end inside W's span by the held rail's
  * periods (10 at slow_cold and -20 C).
  let c_periods = floor(8 * (w_to - w_from) / 4 / ((c_to - c_from) / 12)) - 1
  if (c_periods > 12)
    let c_periods = 12
  end
  let c_last = c_periods + 1
  set periods = $&c_periods
  set last = $&c_last
  alter RHOLD = 1e12
  alter @IPRE[pwl] = [ 0 $current 1e-9 $current 1.1e-9 0 ]
  tran 50p 105n
  meas tran rail_mean avg v(rail) from=10n to=105n
  let half = rail_mean / 2
  let w3 = -1
  let w11 = -1
  let c0 = -1
  let c12 = -1
  meas tran w3 when v(w_p)=$&half rise=3
  meas tran w11 when v(w_p)=$&half rise=11
  meas tran c0 when v(c_p)=$&half rise=1 td=$&w3
  meas tran c12 when v(c_p)=$&half rise=$last td=$&w3
  if (w3 <= 0 | w11 <= w3 | c0 <= w3 | c12 <= c0 | c12 > w11)
    echo "ring_periods: periods not measured on the LDO at $t C"
    quit 1
  end
  * C's duty at the shifter's output, where the counter takes both edges
  let c_rise = -1
  let c_fall = -1
  let c_next = -1
  meas tran c_rise when v(c)=$&c_threshold rise=1 td=$&w3
  meas tran c_fall when v(c)=$&c_threshold fall=1 td=$&c_rise
  meas tran c_next when v(c)=$&c_threshold rise=2 td=$&w3
  if (c_rise <= w3 | c_fall <= c_rise | c_next <= c_fall)
    echo "ring_periods: C's duty not measured at $t C"
    quit 1
  end
  let c_duty = (c_fall - c_rise) / (c_next - c_rise)

  let mid = (w3 + w11) / 2
  meas tran rail_first avg v(rail) from=$&w3 to=$&mid
  meas tran rail_last avg v(rail) from=$&mid to=$&w11

  let t_w = (w11 - w3) / 8
  let t_c = (c12 - c0) / $periods
  let raw = 2 * 128 * t_w / t_c
  let tw_ns = t_w * 1e9
  let tc_ns = t_c * 1e9
  let rail_mv = rail_mean * 1e3
  let hold_mv = $hold * 1e3
  let drift_mv = (rail_last - rail_first) * 1e3
  let preload_ua = $current * 1e6
  echo "tw_ns_$name = $&tw_ns"
  echo "tc_ns_$name = $&tc_ns"
  echo "raw_$name = $&raw"
  echo "rail_mv_$name = $&rail_mv"
  echo "c_duty_$name = $&c_duty"
  echo "hold_mv_$name = $&hold_mv"
  echo "rail_drift_mv_$name = $&drift_mv"
  echo "ring_current_ua_$name = $&preload_ua"
  let k = k + 1
end
.endc
