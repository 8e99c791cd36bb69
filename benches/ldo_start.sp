ldo_start: enable to settled ring rail, rings running on it
.include spice/ldo.spice
.csparam vhalf={vdd/2}

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VREF vref 0 {vref}
IB 0 ib {ibias}

* ENABLES
* LDO_EN and RING_EN rise together, each from its own kit buffer.
VEN en_src 0 pwl(0 0 100n 0 150n {vdd})
XBLDO ldo_en en_src vdd 0 sg13g2_buf_1
XBRING ring_en en_src vdd 0 sg13g2_buf_1

* REGULATOR AND RINGS
XLDO vdd 0 vref ib ldo_en ring_en vring ldo
XSENSE ring_en w_p w_n vring 0 ring_sense
XREF ring_en c_p c_n vring 0 ring_ref
CRING vring 0 30f

.save v(vring) v(ldo_en) v(XLDO.GATE)

.control
set num_threads=1
tran 0.1n 5.5u

let t_en = -1
let v_end = -1
let v_before = -1
meas tran t_en when v(ldo_en)=vhalf rise=1
meas tran v_end avg v(vring) from=5u to=5.5u
meas tran v_before avg v(vring) from=4.5u to=5u
if (t_en <= 0 | v_end <= 0 | v_before <= 0)
  echo "ldo_start: enable or rail not measured"
  quit 1
end

* The run must end settled, or the final value is not final. With the
* passives slow and the die hot, the rail is still 0.4 mV from its final
* value 4 us after en, within 0.1 mV by 5 us.
if (abs(v_end - v_before) > 0.2e-3)
  echo "ldo_start: rail still moving at the end of the run"
  quit 1
end

* LAST EXIT FROM EACH BAND
let band = vector(2)
let band[0] = 0.01 * v_end
let band[1] = 1e-3
let settle = vector(2)
let k = 0
while k < 2
  let low = v_end - band[k]
  let high = v_end + band[k]
  let t_low = -1
  let t_high = -1
  meas tran t_low when v(vring)=$&low cross=last
  if (vecmax(v(vring)) > high)
    meas tran t_high when v(vring)=$&high cross=last
  end
  if (t_low <= 0)
    echo "ldo_start: rail never reached its final band"
    quit 1
  end
  let t_last = t_low
  if (t_high > t_last)
    let t_last = t_high
  end
  let settle[k] = (t_last - t_en) * 1e6
  let k = k + 1
end

let settle_pct = settle[0]
let settle_mv = settle[1]
let rail_mv = v_end * 1000
let gate_min = -1
meas tran gate_min min v(XLDO.GATE) from=150n to=5.5u
echo "settle_us = $&settle_pct"
echo "settle_1mv_us = $&settle_mv"
echo "rail_final_mv = $&rail_mv"
echo "gate_min_v = $&gate_min"

* RAIL FOR THE DATASHEET
* 276 points 20 ns apart in rail.txt of the run folder, for doc/curves.tcl
linearize v(vring)
let stride = floor((length(time) - 1) / 275)
let t_curve = vector(276)
let v_curve = vector(276)
let k = 0
while k < 276
  let t_curve[k] = time[k * stride]
  let v_curve[k] = v(vring)[k * stride]
  let k = k + 1
end
setscale v_curve t_curve
set wr_vecnames
set wr_singlescale
wrdata rail.txt v_curve
.endc

.end
