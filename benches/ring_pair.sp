ring_pair: ring_sense (W) and ring_ref (C) alone on the ring rail, -20 to 125 C
.include spice/ring_wires.spice

* SUPPLIES
VDD vdd 0 {vdd}
VRING vring_src 0 {vref}
RRING vring_src vring 1
CRING vring 0 100p

* ENABLE THROUGH A KIT BUFFER
VEN en_src 0 pwl(0 0 2n 0 2.1n {vdd})
XBEN en en_src vdd 0 sg13g2_buf_1

* RINGS
XW en w_p w_n vring 0 ring_sense
XC en c_p c_n vring 0 ring_ref

* LEVEL-SHIFTER LOAD
XLW w_p w_n w_out vdd 0 lvl_shift
XLC c_p c_n c_out vdd 0 lvl_shift
XTW w_out 0 w_q w_qb vdd 0 tff
XTC c_out 0 c_q c_qb vdd 0 tff

* WIRE ESTIMATES
* The taps' 1 fF is an eighth of a C stage's load, so leaving it out reads
* both periods about 4 % short.
XWIRES vring w_p w_n c_p c_n w_out c_out 0 ring_wires

.save v(w_p) v(c_p) v(vring) i(VRING)

.control
set num_threads=1
let temps = vector(5)
let temps[0] = -20
let temps[1] = 25
let temps[2] = 60
let temps[3] = 100
let temps[4] = 125
let tw = vector(5)
let tc = vector(5)
let iring = vector(5)
let k = 0
* Newton's first iteration from zero overflows to NaN in a stopped ring, and
* the gmin steps after it then fail by chance (at slow_cold one temperature
* needed ngspice's transient fallback). It is skipped, and a 1 pA/V shunt
* stays on every node, as in the whole-sensor decks.
option noopiter gshunt=1e-12
foreach t -20 25 60 100 125
  option temp=$t
  tran 20p 170n
  * A failed measure keeps its old value, so each starts from -1
  let w_per = -1
  let c_per = -1
  meas tran rail find v(vring) at=40n
  let half = rail / 2
  meas tran w_per trig v(w_p) val=$&half rise=3 targ v(w_p) val=$&half rise=9
  meas tran c_per trig v(c_p) val=$&half rise=6 targ v(c_p) val=$&half rise=21
  meas tran i_avg avg i(VRING) from=50n to=170n
  if (w_per <= 0 | c_per <= 0)
    echo "ring_pair: a ring failed to oscillate at $t C"
    quit 1
  end
  let tw[k] = w_per / 6
  let tc[k] = c_per / 15
  let iring[k] = -i_avg
  let k = k + 1
end

* COUNT, SLOPE AND WINDOW
* N is both edges of C counted over 128 periods of W
let n = 2 * 128 * tw / tc
let win = 128 * tw
let slope = vector(4)
let j = 0
while j < 4
  let slope[j] = (n[j+1] - n[j]) / (temps[j+1] - temps[j])
  let j = j + 1
end
let a_w = (tw[4] - tw[0]) / (145 * tw[1])
let a_c = (tc[4] - tc[0]) / (145 * tc[1])

* CURVATURE LEFT BY A TWO-POINT TRIM AT 25 AND 100 C
let gain = 75 / (n[3] - n[1])
let tlin = 25 + (n - n[1]) * gain
let bow = (tlin - 25) * (tlin - 100)
let resid = temps - tlin
let c2 = (resid[0] * bow[0] + resid[2] * bow[2] + resid[4] * bow[4]) / (bow[0]^2 + bow[2]^2 + bow[4]^2)
let tfix = tlin + c2 * bow
let left = abs(tfix - temps)

let j = 0
foreach name m20 25 60 100 125
  let tw_ns = tw[j] * 1e9
  let tc_ns = tc[j] * 1e9
  let n_j = n[j]
  echo "tw_ns_$name = $&tw_ns"
  echo "tc_ns_$name = $&tc_ns"
  echo "count_$name = $&n_j"
  let j = j + 1
end
let a_w_pct = a_w * 100
let a_c_pct = a_c * 100
echo "a_w_pct_per_c = $&a_w_pct"
echo "a_c_pct_per_c = $&a_c_pct"
let smin = vecmin(slope)
let smax = vecmax(slope)
echo "slope_min_lsb_per_c = $&smin"
echo "slope_max_lsb_per_c = $&smax"
* Coarsest temperature step of one count LSB
if (smin <= 0)
  echo "ring_pair: the count does not rise with temperature"
  quit 1
end
let coarse = 1 / smin
echo "resolution_max_c = $&coarse"
let wmax = vecmax(win) * 1e6
let wmin = vecmin(win) * 1e6
echo "window_max_us = $&wmax"
echo "window_min_us = $&wmin"
let imax = vecmax(iring) * 1e6
echo "ring_current_max_ua = $&imax"
let c2e6 = c2 * 1e6
echo "curvature_ppm_per_c = $&c2e6"
let lmax = vecmax(left)
echo "curvature_residual_c = $&lmax"
.endc

.end
