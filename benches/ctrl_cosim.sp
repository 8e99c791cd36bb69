conversion control in Icarus under ngspice, with a stand-in core

* CLOCK AND STIMULI
* Every input comes from a source through a kit buffer, so its edges are real.

Vsupply vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Vrst rst_source 0 PWL(0 0 45n 0 45.2n {vdd})
Ven en_source 0 PWL(0 0 105n 0 105.2n {vdd})
Vstart start_source 0 PWL(0 0 4505n 0 4505.2n {vdd} 4525n {vdd} 4525.2n 0)

Xclk clk_buffered clk_source vdd 0 sg13g2_buf_1
Xrst rst_buffered rst_source vdd 0 sg13g2_buf_1
Xen en_buffered en_source vdd 0 sg13g2_buf_1
Xstart start_buffered start_source vdd 0 sg13g2_buf_1

Ainputs [clk_buffered rst_buffered en_buffered start_buffered] [clk rst_n en start] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* STAND-IN CORE
* The window closes 1 us after arm rises, and the count reads 1050.
* Trim words 4000 and 512 make that code read 25 C.

Aone one pullup
Azero zero pulldown
.model pullup d_pullup load=0
.model pulldown d_pulldown load=0

Awindow arm stop window
.model window d_buffer rise_delay=1u fall_delay=1n input_load=0

* CONTROL
* The ports follow the module's order, inputs before outputs and each vector MSB first.

Acontrol [clk rst_n en start
* trim_offset 4000
+ zero zero one one one one one zero one zero zero zero zero zero
* trim_gain 512
+ zero one zero zero zero zero zero zero zero zero zero
+ stop
* count 1050, ovf
+ zero one zero zero zero zero zero one one zero one zero
+ zero]
+ [ready busy done error
+ t8 t7 t6 t5 t4 t3 t2 t1 t0
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ ldo_en ring_en clr arm] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_cosim.vvp"] delay=50p

Aoutputs [done
+ t8 t7 t6 t5 t4 t3 t2 t1 t0
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+ [a_done
+ a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0
+ a_r12 a_r11 a_r10 a_r9 a_r8 a_r7 a_r6 a_r5 a_r4 a_r3 a_r2 a_r1 a_r0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.csparam half={vdd/2}

.tran 0.5n 6.5u

.control
set num_threads=1
save start_source a_done a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0
+ a_r12 a_r11 a_r10 a_r9 a_r8 a_r7 a_r6 a_r5 a_r4 a_r3 a_r2 a_r1 a_r0
run

* START TO DONE

let t_start = -1
let t_done = -1
meas tran t_start when v(start_source)=$&half rise=1
meas tran t_done when v(a_done)=$&half rise=1
if t_start < 0 or t_done < 0
  echo "done_seen = 0"
else
  echo "done_seen = 1"
  let conversion_ns = (t_done - t_start) * 1e9
  echo "conversion_ns = $&conversion_ns"

* RAW AND TEMP WHILE DONE IS HIGH
* Bits are read at the first time point 5 ns after done rises.

  let probe = t_done + 5e-9
  let index = length(time) - floor(mean(time ge probe) * length(time) + 0.5)
  let missing = 0
  if index >= length(time)
    let missing = 1
  end
  let raw_read = 0
  let temp_read = 0
  if missing = 0
    foreach bit 12 11 10 9 8 7 6 5 4 3 2 1 0
      if v(a_r$bit)[index] > half
        let raw_read = raw_read + 2^$bit
      end
    end
    foreach bit 8 7 6 5 4 3 2 1 0
      if v(a_t$bit)[index] > half
        let temp_read = temp_read + 2^$bit
      end
    end
    if temp_read > 255
      let temp_read = temp_read - 512
    end
  end
  if missing > 0
    echo "no time point after done to read the outputs"
  else
    echo "raw_read = $&raw_read"
    echo "temp_read = $&temp_read"
  end
end
.endc

.end
