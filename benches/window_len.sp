window_len: OPEN to CLOSED in W periods at the fastest and slowest W, STOP held until CLR
.param tw=4.4n
.param tarm={9.3n}
.param tclr={15n+132*tw}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam tclr_cs={tclr}

* SUPPLIES
VDD vdd 0 {vdd}
VWIN vwin 0 {vdd}
VRING vring_src 0 {vref}
RRING vring_src vring 1
CRING vring 0 100p

* W AND CONTROL THROUGH KIT BUFFERS
* ARM drops a third of the way into the window, which must leave OPEN high.
VW w_src 0 PULSE(0 {vdd} 2n 60p 60p {0.5*tw-60p} {tw})
VCLR clr_src 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 {tclr} 0 {tclr+50p} {vdd})
VARM arm_src 0 PWL(0 0 {tarm} 0 {tarm+50p} {vdd} {tarm+40*tw} {vdd} {tarm+40*tw+50p} 0)
XBW w w_src vdd 0 sg13g2_buf_1
XBCLR clr clr_src vdd 0 sg13g2_buf_1
XBARM arm arm_src vdd 0 sg13g2_buf_1
XBC c 0 vdd 0 sg13g2_buf_1

* WINDOW, WITH THE COUNTER AND WIRES AS ITS LOAD
XWINDOW w clr arm open closed stop vwin 0 window
XCOUNTER c open closed q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ovf vdd 0 counter
XWIRES vring 0 0 0 0 w c open closed stop clr arm 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ovf 0 wires

.include spice/window.spice
.include spice/counter.spice
.include spice/wires.spice

.save v(w) v(clr) v(open) v(closed) v(stop) i(VWIN)
.tran 50p {tclr+10n}

.control
set num_threads=1
let worst = -1
let runs = 0
let stop_ok = 1
foreach period 4.4n 8n
  alterparam tw = $period
  reset
  run

  * WINDOW EDGES
  let t_open = -1
  let t_closed = -1
  let t_stop = -1
  meas tran t_open when v(open)=$&vhalf rise=1
  meas tran t_closed when v(closed)=$&vhalf rise=1
  meas tran t_stop when v(stop)=$&vhalf rise=1
  if t_open < 0 or t_closed < 0 or t_stop < 0
    echo "window_len: the window did not open and close at tw = $period"
    quit 1
  end

  * W PERIODS BETWEEN OPEN AND CLOSED
  let n = length(time)
  let inside = (time gt t_open) * (time lt t_closed)
  let high = v(w) gt $&vhalf
  let rises = (high[1,n-1] - high[0,n-2]) gt 0
  let periods = floor(mean(rises * inside[1,n-1]) * (n - 1) + 0.5)
  let t_w = -1
  meas tran t_w trig v(w) val=$&vhalf rise=5 targ v(w) val=$&vhalf rise=105
  if t_w < 0
    echo "window_len: W period not measured"
    quit 1
  end
  let excess_ns = (t_closed - t_open - 128 * t_w / 100) * 1e9
  if runs = 0 or abs(periods - 128) > abs(worst - 128)
    let worst = periods
  end
  let runs = runs + 1

  * STOP WITH CLOSED, HELD UNTIL CLR
  let t_held = t_stop + 1n
  let t_release = tclr_cs - 1n
  let t_after = tclr_cs + 5n
  let t_before = t_closed - 1n
  let stop_early = -100
  let stop_min = -100
  let open_min = -100
  let closed_min = -100
  let stop_after = -100
  let open_after = -100
  let closed_after = -100
  meas tran stop_early max v(stop) from=6n to=$&t_before
  meas tran stop_min min v(stop) from=$&t_held to=$&t_release
  meas tran open_min min v(open) from=$&t_held to=$&t_release
  meas tran closed_min min v(closed) from=$&t_held to=$&t_release
  meas tran stop_after find v(stop) at=$&t_after
  meas tran open_after find v(open) at=$&t_after
  meas tran closed_after find v(closed) at=$&t_after
  if stop_early < -10 or stop_min < -10 or open_min < -10 or closed_min < -10
    let stop_ok = 0
  end
  if stop_after < -10 or open_after < -10 or closed_after < -10
    let stop_ok = 0
  end
  if abs(t_stop - t_closed) > 0.5n or stop_early > vlow
    let stop_ok = 0
  end
  if stop_min < vhigh or open_min < vhigh or closed_min < vhigh
    let stop_ok = 0
  end
  if stop_after > vlow or open_after > vlow or closed_after > vlow
    let stop_ok = 0
  end

  * CURRENT DURING THE WINDOW
  let i_avg = 1
  meas tran i_avg avg i(VWIN) from=$&t_open to=$&t_closed
  let idd_ua = -i_avg * 1e6
  let tw_ns = t_w / 100 * 1e9
  echo "tw_ns $&tw_ns: periods $&periods excess_ns $&excess_ns window_idd_ua $&idd_ua"
end
echo "window_periods = $&worst"
echo "stop_ok = $&stop_ok"
.endc
.end
