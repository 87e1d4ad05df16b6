* output offset before trim: the line through held codes 0 and 1023 at code 511.5, stored bit patterns
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
* the frames of settle: code 0 converted at 5..23 us, code 1023 at 40..58 us, M = 17 bits
VPD pd_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VCLK clk_s 0 pulse(0 {vdd} 0 2n 2n 0.498u 1u)
VCONV conv_s 0 pwl(0 0 5u 0 5.002u {vdd} 23u {vdd} 23.002u 0 40u 0 40.002u {vdd} 58u {vdd} 58.002u 0)
VKEEP keep_s 0 pwl(0 0 5u 0 5.002u {vdd} 23u {vdd} 23.002u 0)
VDRV drven_s 0 pwl(0 0 6u 0 6.002u {vdd} 23u {vdd} 23.002u 0 41u 0 41.002u {vdd} 58u {vdd} 58.002u 0)
VBITP bitp_s 0 pwl(0 0 41u 0 41.002u {vdd} 58u {vdd} 58.002u 0)
VBITN bitn_s 0 pwl(0 0 6u 0 6.002u {vdd} 23u {vdd} 23.002u 0)
RPD pd_s pd 200
RCLK clk_s clk 200
RCONV conv_s conv 200
RKEEP keep_s keep 200
RDRV drven_s drven 200
RBITP bitp_s bitp 200
RBITN bitn_s bitn 200
VAZ az 0 0
VLATCH latch 0 0
VBUSY busy 0 0

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

* 20 ns steps: settle's 5 ns steps resolve the step's settling, which this figure does not use
.tran 20n 75u
.control
set num_threads=1
save v(outp) v(outn)
run
let vdiff = v(outp) - v(outn)
meas tran v_start find vdiff at=39u
meas tran v_final find vdiff at=74u
let offset_mv = (v_final + v_start)/2*1e3
print offset_mv
.endc
.end
