counter_parity: closing edge swept over one C period, every code checked against the C edges in the window
* benches/counter_parity.tcl sets fc for each corner, 1.2 times its fastest C
.param fc=632e6 ncycles=4 slots=16
.param tc={1/fc}
.param tslot={(ncycles+6.5)*tc}
.param topen={10n+0.25*tc}
.csparam vhalf={vdd/2}
.csparam tcs={tc}
.csparam tslots={tslot}
.csparam topens={topen}
.csparam nslots={slots}
.csparam ncycles_cs={ncycles}

* SUPPLIES
VDD vdd 0 {vdd}
VCNT vcnt 0 {vdd}
VRING vring_src 0 {vref}
RRING vring_src vring 1
CRING vring 0 100p

* C FROM A RING-LEVEL SOURCE THROUGH THE SHIFTER
* Kit inverters on the ring rail give ring-like edges and the one-stage skew
* between the two taps. The 1.83 um MIM capacitors stand in for a drawn
* stage's load, its 1.54 um MIM and about 2.5 fF of extracted wiring.
VSRC src 0 PULSE(0 {vref} 1n 60p 60p {0.5*tc-60p} {tc})
XI1 a src vring 0 sg13g2_inv_1
XI2 cp a vring 0 sg13g2_inv_1
XI3 cn cp vring 0 sg13g2_inv_1
XCP cp 0 cap_cmim w=1.83e-6 l=1.83e-6 m=1
XCN cn 0 cap_cmim w=1.83e-6 l=1.83e-6 m=1
XSHIFT cp cn c vdd 0 lvl_shift

* WINDOW EDGES THROUGH KIT BUFFERS
* Each slot is C's period and a half longer than a whole number of periods, so
* the opening alternates between C low and C high. CLOSED repeats a sixteenth
* of a C period slower than OPEN, so its edge walks over one whole C period in
* sixteen slots. CLOSED falls only after OPEN has fallen, as after a clear.
VOPEN open_src 0 PULSE(0 {vdd} {topen} 50p 50p {(ncycles+3)*tc} {tslot})
VCLOSED closed_src 0 PULSE(0 {vdd} {topen+ncycles*tc} 50p 50p {4*tc} {tslot+tc/16})
XBOPEN open open_src vdd 0 sg13g2_buf_1
XBCLOSED closed closed_src vdd 0 sg13g2_buf_1

* COUNTER AND ITS WIRES
XCOUNTER c open closed q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ovf vcnt 0 counter
XWIRES vring 0 0 cp cn 0 c open closed 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ovf 0 wires

.include spice/counter.spice
.include spice/wires.spice

.save v(c) v(open) v(closed) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(ovf) i(VCNT)
.tran 20p {10n+slots*tslot}

.control
set num_threads=1
run
let parity_odd = 0
let parity_even = 0
let count_errors = 0
let n = length(time)
let high = v(c) gt $&vhalf
let change = abs(high[1,n-1] - high[0,n-2])
let slot = 0
while slot < nslots
  let from = topens + slot * tslots - 0.2 * tcs
  let k = slot + 1

  * WINDOW EDGES AT THE COUNTER
  let t_open = -1
  let t_close = -1
  meas tran t_open when v(open)=$&vhalf rise=1 td=$&from
  meas tran t_close when v(closed)=$&vhalf rise=1 td=$&from
  if t_open < 0 or t_close < 0 or t_close < t_open
    echo "counter_parity: window edges missing in slot $&k"
    quit 1
  end

  * C EDGES IN THE WINDOW
  let inside = (time gt t_open) * (time lt t_close)
  let edges = floor(mean(change * inside[1,n-1]) * (n - 1) + 0.5)

  * NEAREST C EDGE TO EACH WINDOW EDGE, SIGNED
  let near = vector(2)
  let window_edge = vector(2)
  let window_edge[0] = t_open
  let window_edge[1] = t_close
  let e = 0
  while e < 2
    let t_edge = window_edge[e]
    let near[e] = 1
    let t_from = t_edge - 1.2 * tcs
    let j = 1
    while j <= 4
      let t_cross = -1
      meas tran t_cross when v(c)=$&vhalf cross=$&j td=$&t_from
      if t_cross > 0
        if abs(t_cross - t_edge) < abs(near[e])
          let near[e] = t_cross - t_edge
        end
      end
      let j = j + 1
    end
    let e = e + 1
  end

  * CODE, READ JUST BEFORE OPEN FALLS
  let t_read = t_open + (ncycles_cs + 2.8) * tcs
  let code = 0
  let weight = 1
  let bad = 0
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ovf
    let level = -100
    meas tran level find v($bit) at=$&t_read
    if level < -10
      echo "counter_parity: $bit could not be read in slot $&k"
      quit 1
    end
    if level > vhalf
      let code = code + weight
    end
    let weight = 2 * weight
  end

  if code - 2 * floor(code / 2) > 0.5
    let parity_odd = parity_odd + 1
  else
    let parity_even = parity_even + 1
  end
  let miss = abs(code - edges)
  if miss > 0.5
    if vecmin(abs(near)) > 20p or miss > 1.5
      let count_errors = count_errors + 1
    end
  end
  let open_ps = near[0] * 1e12
  let close_ps = near[1] * 1e12
  echo "slot $&k: code $&code edges $&edges, nearest C edge $&open_ps ps from OPEN, $&close_ps ps from CLOSED"
  let slot = slot + 1
end

* CURRENT OVER THE FIRST WINDOW
let t_open = -1
let t_close = -1
meas tran t_open when v(open)=$&vhalf rise=1
meas tran t_close when v(closed)=$&vhalf rise=1
let i_avg = 1
meas tran i_avg avg i(VCNT) from=$&t_open to=$&t_close
let idd_ua = -i_avg * 1e6
if t_open < 0 or t_close < 0 or i_avg > 0
  echo "counter_parity: counter current not measured"
  quit 1
end

echo "parity_odd = $&parity_odd"
echo "parity_even = $&parity_even"
echo "count_errors = $&count_errors"
echo "counter_idd_ua = $&idd_ua"
.endc
.end
