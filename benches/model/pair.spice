* whole macro with its logic at a loaded radix: power-up, reset, radix load (no calibration), codes 0
* and 1023, calibration pair A and B = A + 1
* Template of benches/model/pair.sh, which fills in the @...@ fields and runs it at signoff's corner.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/yucca_dac.spice

* RADIX
* Q2.12, driven into the logic's radix_in bit by bit
.param radix_code = @RADIX_CODE@
.func radix_bit(k) {floor(radix_code/pow(2, k)) - 2*floor(radix_code/pow(2, k + 1))}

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
VR13 r13 0 {vddd*radix_bit(13)}
VR12 r12 0 {vddd*radix_bit(12)}
VR11 r11 0 {vddd*radix_bit(11)}
VR10 r10 0 {vddd*radix_bit(10)}
VR9 r9 0 {vddd*radix_bit(9)}
VR8 r8 0 {vddd*radix_bit(8)}
VR7 r7 0 {vddd*radix_bit(7)}
VR6 r6 0 {vddd*radix_bit(6)}
VR5 r5 0 {vddd*radix_bit(5)}
VR4 r4 0 {vddd*radix_bit(4)}
VR3 r3 0 {vddd*radix_bit(3)}
VR2 r2 0 {vddd*radix_bit(2)}
VR1 r1 0 {vddd*radix_bit(1)}
VR0 r0 0 {vddd*radix_bit(0)}

* LOGIC
* pair_cosim: the macro's logic with the radix load and the code sequence around it
.model dut d_cosim simulation="@ROOT@/build/cosim/pair_cosim.so"
.model tologic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
ain [clk rstn pd cmp r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] [clk_d rstn_d pd_d cmp_d
+ ri13 ri12 ri11 ri10 ri9 ri8 ri7 ri6 ri5 ri4 ri3 ri2 ri1 ri0] tologic
apair [ri13 ri12 ri11 ri10 ri9 ri8 ri7 ri6 ri5 ri4 ri3 ri2 ri1 ri0 cmp_d pd_d rstn_d clk_d]
+ [done_d m4 m3 m2 m1 m0 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 pairok_d mark_d caldone_d busy_d latch_d az_d keep_d conv_d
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
amon [done_d mark_d pairok_d m4 m3 m2 m1 m0 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] [done mark pairok am4 am3 am2 am1 am0 aq13 aq12 aq11 aq10 aq9
+ aq8 aq7 aq6 aq5 aq4 aq3 aq2 aq1 aq0 ak9 ak8 ak7 ak6 ak5 ak4 ak3 ak2 ak1 ak0] fromlogic

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

.csparam vh = {vddd/2}
.csparam vd = {vddd}
.csparam radix_given = {radix_code}
* no bypass: a device left unevaluated between timepoints lets held charge random-walk
* (doc/failures.md); reltol comes from the header, as in every bench of signoff/yucca.toml.
* chgtol=1e-13, as in cal: 0.56 times the timepoints; at tt_1v80_27 the step error moved by
* 0.0036 LSB against the default. The 20 ns step bound is cal's (doc/failures.md)
.options klu bypass=0 chgtol=1e-13
.tran 20n 400u
.control
set num_threads=1

* only what the measures read
save v(done) v(outp) v(outn) v(mark) v(pairok)
save v(am4) v(am3) v(am2) v(am1) v(am0)
save v(aq13) v(aq12) v(aq11) v(aq10) v(aq9) v(aq8) v(aq7) v(aq6) v(aq5) v(aq4) v(aq3) v(aq2) v(aq1) v(aq0)
save v(ak9) v(ak8) v(ak7) v(ak6) v(ak5) v(ak4) v(ak3) v(ak2) v(ak1) v(ak0)

* the run ends once the stimulus has passed its last mark
stop when v(done) > 0.5
run
let vdiff = v(outp) - v(outn)

* CODES AND PAIR
meas tran v0000 find vdiff when v(mark)=$&vh rise=1
meas tran v1023 find vdiff when v(mark)=$&vh rise=2
meas tran v_pair_a find vdiff when v(mark)=$&vh rise=3
meas tran v_pair_b find vdiff when v(mark)=$&vh rise=4
let lsb = (v1023 - v0000)/1023
let step_error_lsb = abs((v_pair_b - v_pair_a)/lsb - 1)

* READ-OUTS
meas tran t_end when v(mark)=$&vh fall=4
meas tran b0 find v(aq0) at=$&t_end
meas tran b1 find v(aq1) at=$&t_end
meas tran b2 find v(aq2) at=$&t_end
meas tran b3 find v(aq3) at=$&t_end
meas tran b4 find v(aq4) at=$&t_end
meas tran b5 find v(aq5) at=$&t_end
meas tran b6 find v(aq6) at=$&t_end
meas tran b7 find v(aq7) at=$&t_end
meas tran b8 find v(aq8) at=$&t_end
meas tran b9 find v(aq9) at=$&t_end
meas tran b10 find v(aq10) at=$&t_end
meas tran b11 find v(aq11) at=$&t_end
meas tran b12 find v(aq12) at=$&t_end
meas tran b13 find v(aq13) at=$&t_end
let radix_used = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7 + 256*b8 + 512*b9 + 1024*b10 + 2048*b11 + 4096*b12 + 8192*b13)/vd
let radix_code = radix_given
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
let sim_us = t_end*1e6

print radix_code radix_used m_bits pair_code_b pair_ok sim_us
print v0000 v1023 v_pair_a v_pair_b step_error_lsb
.endc
.end
