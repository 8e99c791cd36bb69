ring_noise: output noise of one stage of each ring at its switching point, and the rings' periods and edges

* run.spice holds the corner's header, the cells, their open copies and the
* wire estimates (benches/noise.tcl), written by benches/ripple.tcl into this
* run folder.
.include run.spice

* SUPPLIES
* The rings' rail is held at VREF, which the LDO gives within a few mV.
VDD vdd 0 {vdd}
VRAIL vring 0 {vref}
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd})
XBEN en en_src vdd 0 sg13g2_buf_1
VON on 0 {vdd}

* CLOSED RINGS
* For the periods and the slew, with their shifters on the taps
XW en w_p w_n vring 0 ring_sense
XC en c_p c_n vring 0 ring_ref
XLW w_p w_n w vdd 0 lvl_shift
XLC c_p c_n c vdd 0 lvl_shift

* WIRE ESTIMATES
XWIRES vring w_p w_n c_p c_n w c 0 ring_wires

* OPEN STAGES
* The stage after the OUTN tap, driven from VINW or VINC
VINW inw 0 0 ac 1
VINC inc 0 0 ac 1
XWO on wo_p wo_n vring 0 inw wo_out ring_sense_open
XCO on co_p co_n vring 0 inc co_out ring_ref_open

.save v(w_n) v(c_n) v(wo_out) v(co_out) v(inw) v(inc)

.control
set num_threads=1
* Newton's first iteration from zero overflows in a stopped ring; see
* ring_pair.sp.
option noopiter gshunt=1e-12

* SWITCHING POINTS
* Where each open stage's output equals its input
dc VINW 0.2 0.7 0.5m
let vm = -1
meas dc vm when v(wo_out)=v(inw)
if (vm <= 0)
  echo "ring_noise: no switching point of W's open stage"
  quit 1
end
set vm_w = $&vm

dc VINC 0.2 0.7 0.5m
let vm = -1
meas dc vm when v(co_out)=v(inc)
if (vm <= 0)
  echo "ring_noise: no switching point of C's open stage"
  quit 1
end
set vm_c = $&vm

* PERIODS AND SLEW
* Trap at a 10 ps cap resolves the edges; the slew is taken at the tap
* OUTN, which carries the same load as the open stage's output.
option method=trap reltol=1e-3
tran 10p 60n
let w_from = -1
let w_to = -1
let c_from = -1
let c_to = -1
meas tran w_from when v(w_n)=$vm_w rise=3
meas tran w_to when v(w_n)=$vm_w rise=7
meas tran c_from when v(c_n)=$vm_c rise=4
meas tran c_to when v(c_n)=$vm_c rise=14
if (w_from <= 0 | w_to <= w_from | c_from <= 0 | c_to <= c_from)
  echo "ring_noise: a ring did not oscillate"
  quit 1
end

* Each slew over 40 mV about the switching point, on one edge
let w_low = $vm_w - 0.02
let w_high = $vm_w + 0.02
let c_low = $vm_c - 0.02
let c_high = $vm_c + 0.02
let wr_low = -1
let wr_high = -1
let wf_high = -1
let wf_low = -1
let cr_low = -1
let cr_high = -1
let cf_high = -1
let cf_low = -1
meas tran wr_low when v(w_n)=$&w_low rise=5
meas tran wr_high when v(w_n)=$&w_high rise=5
meas tran wf_high when v(w_n)=$&w_high fall=5
meas tran wf_low when v(w_n)=$&w_low fall=5
meas tran cr_low when v(c_n)=$&c_low rise=10
meas tran cr_high when v(c_n)=$&c_high rise=10
meas tran cf_high when v(c_n)=$&c_high fall=10
meas tran cf_low when v(c_n)=$&c_low fall=10
if (wr_low <= 0 | wf_high <= 0 | cr_low <= 0 | cf_high <= 0)
  echo "ring_noise: an edge was not found"
  quit 1
end
let w_rise = 0.04 / (wr_high - wr_low)
let w_fall = 0.04 / (wf_low - wf_high)
let c_rise = 0.04 / (cr_high - cr_low)
let c_fall = 0.04 / (cf_low - cf_high)
if (w_rise <= 0 | w_fall <= 0 | c_rise <= 0 | c_fall <= 0)
  echo "ring_noise: an edge's slew was not measured"
  quit 1
end
let t_w = (w_to - w_from) / 4
let t_c = (c_to - c_from) / 10
echo "t_w = $&t_w"
echo "t_c = $&t_c"
echo "slew_w_rise = $&w_rise"
echo "slew_w_fall = $&w_fall"
echo "slew_c_rise = $&c_rise"
echo "slew_c_fall = $&c_fall"

* OUTPUT NOISE
* From 1 MHz, about one over the window, so that slower noise, which moves
* every conversion alike, is left out, to 1 THz, far above each stage's pole.
alter VINW dc = $vm_w
alter VINC dc = $vm_c
* Each analysis leaves its integral as the current plot. With the .save
* lines above, the noise vectors must be asked for.
save onoise_spectrum onoise_total
noise v(wo_out) VINW dec 20 1meg 1t
set noise_w = $&onoise_total
noise v(co_out) VINC dec 20 1meg 1t
set noise_c = $&onoise_total
echo "vm_w = $vm_w"
echo "vm_c = $vm_c"
echo "noise_w = $noise_w"
echo "noise_c = $noise_c"
.endc

.end
