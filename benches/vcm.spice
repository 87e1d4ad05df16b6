* held common mode against the references' mean, with references moved off their usual span
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
* mean 0.75 V, where the usual references' mean is 0.80 V
VREFH refh 0 1.20
VREFL refl 0 0.30
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
* every control changes on the clock's rising edge, as the logic's outputs do
* M = 17 bits (the count at the typical radix); code 0 is all zeros, code 1023 is taken as all ones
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

.options klu bypass=1
.tran 20n 64u
.control
set num_threads=1
save v(outp) v(outn) v(vrefh) v(vrefl)
run
let cm = (v(outp) + v(outn))/2
let mean = (v(vrefh) + v(vrefl))/2
meas tran cm_0 find cm at=39u
meas tran cm_1023 find cm at=63.5u
meas tran vcm_v find mean at=63.5u
let cm_err_mv = max(abs(cm_0 - vcm_v), abs(cm_1023 - vcm_v))*1e3
print vcm_v cm_0 cm_1023 cm_err_mv
.endc
.end
