* wake-up from power-down release, holding code 1023 and then code 0, with the logic in d_cosim
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* BENCH INPUTS
* reset released under PD, which the logic's start-up work outlasts (released at 110 us instead of
* 130, the wake read 25.104 us at tt_1v80_27 against 25.102, so that work is done by then); PD again
* over 170..190 us (code 1023 held) and 330..350 us (code 0 held, loaded at cycle 256 and converted by
* about 300 us)
VCLK clk_s 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
VRST rstn_s 0 pwl(0 0 4u 0 4.002u {vddd})
VPD pd_s 0 pwl(0 {vddd} 110.2u {vddd} 110.202u 0 170.2u 0 170.202u {vddd} 190.2u {vddd} 190.202u 0
+ 330.2u 0 330.202u {vddd} 350.2u {vddd} 350.202u 0)
RCLK clk_s clk 200
RRST rstn_s rstn 200
RPD pd_s pd 200

* LOGIC
* wake_cosim: the macro's logic, which loads radix 1.65 and code 1023 after reset, and code 0 at cycle 256
.model dut d_cosim simulation="$ROOT/build/cosim/wake_cosim.so"
.model tologic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
ain [clk rstn pd cmp] [clk_d rstn_d pd_d cmp_d] tologic
awake [cmp_d pd_d rstn_d clk_d] [busy_d latch_d az_d keep_d conv_d drven_d bitn_d bitp_d] dut
aout [bitp_d bitn_d drven_d conv_d keep_d az_d latch_d busy_d] [bitp_l bitn_l drven_l conv_l keep_l
+ az_l latch_l busy_l] fromlogic
RBITP bitp_l bitp 200
RBITN bitn_l bitn 200
RDRV drven_l drven 200
RCONV conv_l conv 200
RKEEP keep_l keep 200
RAZ az_l az 200
RLATCH latch_l latch 200
RBUSY busy_l busy 200

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

.csparam vsup = {vdd}
.csparam vhalf = {vdd/2}
* no bypass: with it the wake time moved by 8 ns and the rail margin by 0.2 mV with the order in which
* the amplifier's extraction lists its caps, which changes with every extraction; without, by 2.5 ns and
* 6 uV, at 1.3 times the time (doc/failures.md)
.options klu bypass=0
.tran 20n 410u
.control
set num_threads=1
save v(outp) v(outn) v(pd) v(xdac.sump) v(xdac.sumn)
run
let vdiff = v(outp) - v(outn)

* WAKE TIMES
* the last instant each error exceeds 0.5 LSB, up to the window's end: a run that never settles reads
* the whole window. A macro that did not hold both codes before power-down reads the whole window too
meas tran v_before_1023 find vdiff at=169u
meas tran v_before_0 find vdiff at=329u
let err_1023 = abs(vdiff - v_before_1023)
let err_0 = abs(vdiff - v_before_0)
let t_1023 = vecmax(time*(err_1023 gt 0.78125m)*(time gt 190.2u)*(time lt 250u) + 190.2u*(time le 190.2u))
let t_0 = vecmax(time*(err_0 gt 0.78125m)*(time gt 350.2u)*(time lt 410u) + 350.2u*(time le 350.2u))
let held = (v_before_1023 gt 0.6)*(v_before_0 lt -0.6)
let wake_1023_us = held*(t_1023 - 190.2u)*1e6 + (1 - held)*59.8
let wake_0_us = held*(t_0 - 350.2u)*1e6 + (1 - held)*59.8
let wake_us = max(wake_1023_us, wake_0_us)

* SUMMING NODES
* at least 0.1 V from either rail over the whole run after each release: an off switch there would
* start to conduct, and a junction would be forward-biased on a node that is about to sample
let awake = v(pd) lt vhalf
let sum_low = min(v(xdac.sump), v(xdac.sumn))
let sum_high = max(v(xdac.sump), v(xdac.sumn))
let sum_low_v = vecmin(sum_low*awake + 9*(1 - awake))
let sum_high_v = vecmax(sum_high*awake - 9*(1 - awake))
let sum_margin_v = min(sum_low_v, vsup - sum_high_v)
print v_before_1023 v_before_0 wake_1023_us wake_0_us wake_us sum_low_v sum_high_v sum_margin_v
.endc
.end
