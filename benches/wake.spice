* wake-up from power-down release at the radix the macro calibrates to, code 1023 and then code 0
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 pwl(0 0 2u {vdd})
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* BENCH INPUTS
* Power-up and calibration as in cal. The logic's cycle counts put the end of the calibration at
* 902 us at the longest (M = 22) and code 1023 held by 950 us. Two releases come 5 ns after a rising
* clock edge, which the logic's synchroniser misses, so each wake is the longest the release phase
* allows: code 1023 at 975.5 us, code 0 (loaded at cycle 1012) at 1090.5 us. The third, 10 ns before
* an edge, gives the amplifier the least time to start before the wake frame closes its switches.
VCLK clk_s 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
VRST rstn_s 0 pwl(0 0 4u 0 4.002u {vddd})
VPD pd_s 0 pwl(0 0 955.2u 0 955.202u {vddd} 975.505u {vddd} 975.507u 0
+ 1070.2u 0 1070.202u {vddd} 1090.505u {vddd} 1090.507u 0
+ 1131.2u 0 1131.202u {vddd} 1151.49u {vddd} 1151.492u 0)
RCLK clk_s clk 200
RRST rstn_s rstn 200
RPD pd_s pd 200

* LOGIC
.model dut d_cosim simulation="$ROOT/build/cosim/wake_cosim.so"
.model tologic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
ain [clk rstn pd cmp] [clk_d rstn_d pd_d cmp_d] tologic
awake [cmp_d pd_d rstn_d clk_d] [r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 m4 m3 m2 m1 m0
+ caldone_d busy_d latch_d az_d keep_d conv_d drven_d bitn_d bitp_d] dut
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
* read-outs for the measurements only
amon [caldone_d m4 m3 m2 m1 m0 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] [caldone am4 am3 am2 am1
+ am0 ar13 ar12 ar11 ar10 ar9 ar8 ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0] fromlogic

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

.csparam vsup = {vdd}
.csparam vh = {vddd/2}
.csparam vd = {vddd}
* the options of cal, whose calibration this bench repeats; without bypass the wake times at
* ss_1v62_0 were the same to 15 ns and the radix the same, at 1.25 times the CPU time
.options klu bypass=1 chgtol=1e-13
.tran 20n 1192u
.control
set num_threads=1
save v(outp) v(outn) v(pd) v(xdac.sump) v(xdac.sumn) v(caldone)
save v(am4) v(am3) v(am2) v(am1) v(am0)
save v(ar13) v(ar12) v(ar11) v(ar10) v(ar9) v(ar8) v(ar7) v(ar6) v(ar5) v(ar4) v(ar3) v(ar2) v(ar1) v(ar0)
run
let vdiff = v(outp) - v(outn)

* RADIX IN USE
let radix_bits = v(ar0) + 2*v(ar1) + 4*v(ar2) + 8*v(ar3) + 16*v(ar4) + 32*v(ar5) + 64*v(ar6)
+ + 128*v(ar7) + 256*v(ar8) + 512*v(ar9) + 1024*v(ar10) + 2048*v(ar11) + 4096*v(ar12) + 8192*v(ar13)
let m_count = v(am0) + 2*v(am1) + 4*v(am2) + 8*v(am3) + 16*v(am4)
meas tran cal_level find v(caldone) at=954u
meas tran radix_level find radix_bits at=954u
meas tran m_level find m_count at=954u
let radix = radix_level/vd/4096
let m_bits = m_level/vd
let calibrated = cal_level gt vh

* WAKE TIMES
* from PD falling at the pin to the last instant the error exceeds 0.5 LSB, over 40 us; a run that
* never settles, or that was not calibrated and holding both codes before power-down, reads 40 us
meas tran v_before_1023 find vdiff at=954u
meas tran v_before_0 find vdiff at=1069u
meas tran v_before_0_early find vdiff at=1130u
meas tran release_1023 when v(pd)=$&vh fall=1
meas tran release_0 when v(pd)=$&vh fall=2
meas tran release_0_early when v(pd)=$&vh fall=3
let held = calibrated*(v_before_1023 gt 0.6)*(v_before_0 lt -0.6)*(v_before_0_early lt -0.6)
let late_1023 = vecmax(time*(abs(vdiff - v_before_1023) gt 0.78125m)*(time gt release_1023)*(time lt release_1023 + 40u))
let late_0 = vecmax(time*(abs(vdiff - v_before_0) gt 0.78125m)*(time gt release_0)*(time lt release_0 + 40u))
let late_0_early = vecmax(time*(abs(vdiff - v_before_0_early) gt 0.78125m)*(time gt release_0_early)*(time lt release_0_early + 40u))
let wake_1023_us = held*(max(late_1023, release_1023) - release_1023)*1e6 + (1 - held)*40
let wake_0_us = held*(max(late_0, release_0) - release_0)*1e6 + (1 - held)*40
let wake_0_early_us = held*(max(late_0_early, release_0_early) - release_0_early)*1e6 + (1 - held)*40
let wake_us = max(wake_1023_us, max(wake_0_us, wake_0_early_us))

* SUMMING NODES
* at least 0.1 V from either rail while awake from the first power-down on: an off switch there would
* start to conduct, and a junction would be forward-biased on a node that is about to sample
let awake = (v(pd) lt vh)*(time gt 955.2u)
let sum_low = min(v(xdac.sump), v(xdac.sumn))
let sum_high = max(v(xdac.sump), v(xdac.sumn))
let sum_low_v = vecmin(sum_low*awake + 9*(1 - awake))
let sum_high_v = vecmax(sum_high*awake - 9*(1 - awake))
let sum_margin_v = min(sum_low_v, vsup - sum_high_v)
print radix m_bits v_before_1023 v_before_0 v_before_0_early wake_1023_us wake_0_us wake_0_early_us wake_us
print sum_low_v sum_high_v sum_margin_v
.endc
.end
