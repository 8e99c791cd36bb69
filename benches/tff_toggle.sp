tff toggle flip-flop, divide by two at 950 MHz and hold with the clock stopped
.param fck=950e6 cycles=50 thold=30n
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam tck={1/fck}
.csparam tstop={1n+(cycles+0.75)/fck}
.csparam thold_cs={thold}

* SUPPLIES
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VLOAD vload 0 {vdd}

* STIMULUS
* The clock is gated off in a low phase, then forced high for thold and low for thold.
VCLK clkin 0 PULSE(0 {vdd} 1n 50p 50p {0.5/fck-50p} {1/fck})
VEN enin 0 PWL(0 {vdd} {1n+(cycles+0.75)/fck} {vdd} {1n+(cycles+0.75)/fck+50p} 0)
VHI hiin 0 PWL(0 0 {3n+(cycles+0.75)/fck} 0 {3n+(cycles+0.75)/fck+50p} {vdd}
+ {3n+(cycles+0.75)/fck+thold} {vdd} {3n+(cycles+0.75)/fck+thold+50p} 0)
VCLR clrin 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XGATE ckpre clkin enin hiin vdrv 0 sg13g2_a21o_1
XBCK ck ckpre vdrv 0 sg13g2_buf_1
XBCLR clr clrin vdrv 0 sg13g2_buf_1

* DEVICE AND LOAD
X1 ck clr q qb vdd 0 tff
X2 qb clr q2 qb2 vload 0 tff

.save v(ck) v(clr) v(q) v(qb) v(q2) i(VDD)
.tran 2p {5n+(cycles+0.75)/fck+2*thold}

.control
set num_threads=1
option method=gear reltol=1e-4
run

* CLEAR
let clear_ok = 1
let vq = v(q)
let vqb = v(qb)
let vq2 = v(q2)
let q_clr = -100
let qb_clr = -100
let q2_clr = -100
meas tran q_clr find v(q) at=1.9n
meas tran qb_clr find v(qb) at=1.9n
meas tran q2_clr find v(q2) at=1.9n
if q_clr < -10 or qb_clr < -10 or q2_clr < -10
  let clear_ok = 0
end
if q_clr > vlow
  let clear_ok = 0
end
if qb_clr < vhigh
  let clear_ok = 0
end
if q2_clr > vlow
  let clear_ok = 0
end

* TOGGLE
* Q must rise on the first clock edge after the clear and then every second edge.
let toggle_ok = 1
let t_first = -1
meas tran t_first when v(q)=$&vhalf rise=1
let late = t_first - (1n + tck)
if t_first < 0
  let toggle_ok = 0
end
if late < 0
  let toggle_ok = 0
end
if late > 0.5*tck
  let toggle_ok = 0
end
let k = 1
while k <= 24
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  meas tran t_rise when v(q)=$&vhalf rise=$&k
  meas tran t_next when v(q)=$&vhalf rise=$&k+1
  meas tran t_fall when v(q)=$&vhalf fall=$&k
  if t_rise < 0 or t_next < 0 or t_fall < 0
    let toggle_ok = 0
  else
    if abs(t_next - t_rise - 2*tck) > 0.05*tck
      let toggle_ok = 0
    end
    if abs(t_fall - t_rise - tck) > 0.1*tck
      let toggle_ok = 0
    end
  end
  let k = k + 1
end
let k = 1
while k <= 10
  let t_rise = -1
  let t_next = -1
  meas tran t_rise when v(q2)=$&vhalf rise=$&k
  meas tran t_next when v(q2)=$&vhalf rise=$&k+1
  if t_rise < 0 or t_next < 0
    let toggle_ok = 0
  else
    if abs(t_next - t_rise - 4*tck) > 0.1*tck
      let toggle_ok = 0
    end
  end
  let k = k + 1
end

* HOLD
* The edge that forces the clock high toggles Q once; Q must then stay put.
let hold_ok = 1
let q_before = -100
let q_high1 = -100
let q_high2 = -100
let q_low1 = -100
let q_low2 = -100
meas tran q_before find v(q) at=$&tstop
let t1 = tstop + 2n + 10n
let t2 = tstop + 2n + thold_cs - 10n
let t3 = tstop + 2n + thold_cs + 10n
let t4 = tstop + 2n + 2*thold_cs - 10n
meas tran q_high1 find v(q) at=$&t1
meas tran q_high2 find v(q) at=$&t2
meas tran q_low1 find v(q) at=$&t3
meas tran q_low2 find v(q) at=$&t4
if q_before < -10 or q_high1 < -10 or q_high2 < -10 or q_low1 < -10 or q_low2 < -10
  let hold_ok = 0
end
if abs(q_high1 - q_high2) > vlow or abs(q_low1 - q_low2) > vlow
  let hold_ok = 0
end
if abs(q_high1 - q_before) < vhigh - vlow
  let hold_ok = 0
end
if abs(q_high2 - q_low1) > vlow
  let hold_ok = 0
end
if q_high1 > vlow and q_high1 < vhigh
  let hold_ok = 0
end
if q_low2 > vlow and q_low2 < vhigh
  let hold_ok = 0
end

* CURRENT
let i_avg = 1
meas tran i_avg avg i(VDD) from=3n to=$&tstop
let idd_ua = -i_avg*1e6
if i_avg > 0
  echo "tff_toggle: supply current not measured"
  quit 1
end

echo "tff_toggle_ok = $&toggle_ok"
echo "tff_clear_ok = $&clear_ok"
echo "tff_hold_ok = $&hold_ok"
echo "tff_idd_ua = $&idd_ua"

* FREQUENCY SWEEP
* Each run makes a new plot, so the sweep's state is kept in shell variables.
set max_mhz = 0
set sweep_done = 0
foreach f_hz 1000e6 1400e6 2000e6 2800e6 4000e6
  if $sweep_done = 0
    alterparam fck = $f_hz
    alterparam cycles = 30
    alterparam thold = 5n
    reset
    run
    let tck_f = 1/$f_hz
    let pass = 1
    let k = 1
    while k <= 12
      let t_rise = -1
      let t_next = -1
      meas tran t_rise when v(q)=$&vhalf rise=$&k
      meas tran t_next when v(q)=$&vhalf rise=$&k+1
      if t_rise < 0 or t_next < 0
        let pass = 0
      else
        if abs(t_next - t_rise - 2*tck_f) > 0.05*tck_f
          let pass = 0
        end
      end
      let k = k + 1
    end
    if pass = 1
      let mhz = $f_hz / 1e6
      set max_mhz = "$&mhz"
    else
      set sweep_done = 1
    end
  end
end
echo "tff_max_mhz = $max_mhz"
.endc
.end
