* whole macro with its logic: power-up, bias start-up, calibration, eight-code ramp, calibration pair
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 pwl(0 0 2u {vdd})
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* BENCH INPUTS
VCLK clk_s 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
VRST rstn_s 0 pwl(0 0 4u 0 4.002u {vddd})
VPD pd_s 0 0
RCLK clk_s clk 200
RRST rstn_s rstn 200
RPD pd_s pd 200

* LOGIC
* cal_cosim: the macro's logic with the bench's code sequence around it
.model dut d_cosim simulation="$ROOT/build/cosim/cal_cosim.so"
.model tologic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
ain [clk rstn pd cmp] [clk_d rstn_d pd_d cmp_d] tologic
acal [cmp_d pd_d rstn_d clk_d] [done_d m4 m3 m2 m1 m0 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 pairok_d ramp_d mark_d caldone_d busy_d latch_d az_d keep_d conv_d
+ drven_d bitn_d bitp_d] dut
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
amon [done_d mark_d ramp_d caldone_d pairok_d m4 m3 m2 m1 m0 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] [done mark ramp caldone pairok am4 am3 am2 am1 am0 ar13 ar12 ar11 ar10 ar9
+ ar8 ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0 ak9 ak8 ak7 ak6 ak5 ak4 ak3 ak2 ak1 ak0] fromlogic

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

.csparam vh = {vddd/2}
.csparam vd = {vddd}
* 20 ns step bound: against a 5 ns run of this deck at tt_1v80_27 every ramp code and the pair were
* within 0.05 LSB, where 100 ns left up to 0.25 LSB, at the same CPU time (doc/failures.md)
.options klu bypass=1 chgtol=1e-13
.tran 20n 1900u
.control
set num_threads=1

* only what the measures read: saving every vector held 3.6 GB a run
save v(done) v(outp) v(outn) v(mark) v(ramp) v(busy) v(pairok) vdda#branch
save v(am4) v(am3) v(am2) v(am1) v(am0)
save v(ar13) v(ar12) v(ar11) v(ar10) v(ar9) v(ar8) v(ar7) v(ar6) v(ar5) v(ar4) v(ar3) v(ar2) v(ar1) v(ar0)
save v(ak9) v(ak8) v(ak7) v(ak6) v(ak5) v(ak4) v(ak3) v(ak2) v(ak1) v(ak0)

* the run ends once the stimulus has passed its last mark
stop when v(done) > 0.5
run
let vdiff = v(outp) - v(outn)

* RAMP AND PAIR
meas tran v0000 find vdiff when v(mark)=$&vh rise=1
meas tran v0146 find vdiff when v(mark)=$&vh rise=2
meas tran v0292 find vdiff when v(mark)=$&vh rise=3
meas tran v0438 find vdiff when v(mark)=$&vh rise=4
meas tran v0585 find vdiff when v(mark)=$&vh rise=5
meas tran v0731 find vdiff when v(mark)=$&vh rise=6
meas tran v0877 find vdiff when v(mark)=$&vh rise=7
meas tran v1023 find vdiff when v(mark)=$&vh rise=8
meas tran v_pair_a find vdiff when v(mark)=$&vh rise=9
meas tran v_pair_b find vdiff when v(mark)=$&vh rise=10
let lsb = (v1023 - v0000)/1023
let codes = vector(8)
let codes[0] = 0
let codes[1] = 146
let codes[2] = 292
let codes[3] = 438
let codes[4] = 585
let codes[5] = 731
let codes[6] = 877
let codes[7] = 1023
let held = vector(8)
let held[0] = v0000
let held[1] = v0146
let held[2] = v0292
let held[3] = v0438
let held[4] = v0585
let held[5] = v0731
let held[6] = v0877
let held[7] = v1023
let ramp_err_lsb = vecmax(abs(held - v0000 - codes*lsb))/lsb
let step_error_lsb = abs((v_pair_b - v_pair_a)/lsb - 1)
let offset_mv = (v0000 + 511.5*lsb)*1e3
let span_v = v1023 - v0000
let gain_error_pct = (span_v/(1.6*1023/1024) - 1)*100

* READ-OUTS
meas tran t_end when v(mark)=$&vh fall=10
meas tran b0 find v(ar0) at=$&t_end
meas tran b1 find v(ar1) at=$&t_end
meas tran b2 find v(ar2) at=$&t_end
meas tran b3 find v(ar3) at=$&t_end
meas tran b4 find v(ar4) at=$&t_end
meas tran b5 find v(ar5) at=$&t_end
meas tran b6 find v(ar6) at=$&t_end
meas tran b7 find v(ar7) at=$&t_end
meas tran b8 find v(ar8) at=$&t_end
meas tran b9 find v(ar9) at=$&t_end
meas tran b10 find v(ar10) at=$&t_end
meas tran b11 find v(ar11) at=$&t_end
meas tran b12 find v(ar12) at=$&t_end
meas tran b13 find v(ar13) at=$&t_end
let radix = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7 + 256*b8 + 512*b9 + 1024*b10 + 2048*b11 + 4096*b12 + 8192*b13)/vd/4096
meas tran c0 find v(am0) at=$&t_end
meas tran c1 find v(am1) at=$&t_end
meas tran c2 find v(am2) at=$&t_end
meas tran c3 find v(am3) at=$&t_end
meas tran c4 find v(am4) at=$&t_end
let m_bits = (c0 + 2*c1 + 4*c2 + 8*c3 + 16*c4)/vd
meas tran d0 find v(ak0) at=$&t_end
meas tran d1 find v(ak1) at=$&t_end
meas tran d2 find v(ak2) at=$&t_end
meas tran d3 find v(ak3) at=$&t_end
meas tran d4 find v(ak4) at=$&t_end
meas tran d5 find v(ak5) at=$&t_end
meas tran d6 find v(ak6) at=$&t_end
meas tran d7 find v(ak7) at=$&t_end
meas tran d8 find v(ak8) at=$&t_end
meas tran d9 find v(ak9) at=$&t_end
let pair_code_b = (d0 + 2*d1 + 4*d2 + 8*d3 + 16*d4 + 32*d5 + 64*d6 + 128*d7 + 256*d8 + 512*d9)/vd
meas tran pok find v(pairok) at=$&t_end
let pair_ok = pok/vd

* SUPPLY CURRENT
meas tran t_cal0 when v(busy)=$&vh rise=1
meas tran t_cal1 when v(busy)=$&vh fall=1
meas tran t_ramp0 when v(ramp)=$&vh rise=1
meas tran i_cal avg i(vdda) from=$&t_cal0 to=$&t_cal1
meas tran i_ramp avg i(vdda) from=$&t_ramp0 to=$&t_end
let i_cal_ua = -i_cal*1e6
let i_ramp_ua = -i_ramp*1e6
let cal_us = (t_cal1 - t_cal0)*1e6

print radix m_bits cal_us v0000 v0146 v0292 v0438 v0585 v0731 v0877 v1023 ramp_err_lsb
print pair_code_b pair_ok v_pair_a v_pair_b step_error_lsb offset_mv gain_error_pct i_cal_ua i_ramp_ua
.endc
.end
