* held charge over one refresh period of the logic (768 cycles), and the loads over the refresh frame, at code 1023
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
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
* hold_cosim: the macro's logic, which loads radix 1.65 and code 1023 after reset and then only refreshes
.model dut d_cosim simulation="$ROOT/build/cosim/hold_cosim.so"
.model tologic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
ain [clk rstn pd cmp] [clk_d rstn_d pd_d cmp_d] tologic
ahold [cmp_d pd_d rstn_d clk_d] [busy_d latch_d az_d keep_d conv_d drven_d bitn_d bitp_d] dut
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

.csparam vh = {vddd/2}
* no bypass: a device left unevaluated between timepoints leaks a little charge into the floating
* summing nodes at every step, a random walk of up to 0.4 LSB over the refresh period that swamps the
* leakage this bench reads (doc/failures.md)
.options klu bypass=0
.tran 50n 1040u
.control
set num_threads=1
save v(conv) v(outp) v(outn) v(xdac.topp) v(xdac.topn) v(xdac.sump) v(xdac.sumn) v(xdac.cmfb)
run
let lsb = 1.5625m

* FRAMES
* the first frame follows reset, the second comes when the refresh period runs out
meas tran t_start1 when v(conv)=$&vh rise=1
meas tran t_end1 when v(conv)=$&vh fall=1
meas tran t_start2 when v(conv)=$&vh rise=2
meas tran t_end2 when v(conv)=$&vh fall=2
let refresh_period_us = (t_start2 - t_start1)*1e6
let spur_rate_khz = 1e3/refresh_period_us

* HELD NODES OVER THE REFRESH PERIOD
* from 3 us after the first frame (flip and strong switch closed) to the second frame's start; each
* summing node's charge is read as the voltage across the cap it holds, so a common-mode move of the
* loop does not count; each is taken alone, as if the other half did not leak
let t_hold0 = t_end1 + 3u
let t_hold1 = t_start2 - 20n
let cap_p = v(xdac.topp) - v(xdac.sumn)
let cap_n = v(xdac.topn) - v(xdac.sump)
let cm = (v(outp) + v(outn))/2
meas tran cap_p0 find cap_p at=$&t_hold0
meas tran cap_p1 find cap_p at=$&t_hold1
meas tran cap_n0 find cap_n at=$&t_hold0
meas tran cap_n1 find cap_n at=$&t_hold1
meas tran cmfb0 find v(xdac.cmfb) at=$&t_hold0
meas tran cmfb1 find v(xdac.cmfb) at=$&t_hold1
meas tran cm0 find cm at=$&t_hold0
meas tran cm1 find cm at=$&t_hold1
let sumn_droop_lsb = abs(cap_p1 - cap_p0)/lsb
let sump_droop_lsb = abs(cap_n1 - cap_n0)/lsb
let hold_droop_lsb = max(sumn_droop_lsb, sump_droop_lsb)
let cmfb_droop_mv = (cmfb1 - cmfb0)*1e3
let cm_drift_mv = (cm1 - cm0)*1e3

* LOADS OVER THE REFRESH FRAME
* floating from the second frame's start until its flip: the droop from 0.5 us in (after the
* switches' kick) to the frame's end, each load alone; the spur is the held difference's largest
* excursion from its value before the frame
let t_float0 = t_start2 + 0.5u
let vdiff = v(outp) - v(outn)
meas tran outp0 find v(outp) at=$&t_float0
meas tran outp1 find v(outp) at=$&t_end2
meas tran outn0 find v(outn) at=$&t_float0
meas tran outn1 find v(outn) at=$&t_end2
let outp_droop_lsb = abs(outp1 - outp0)/lsb
let outn_droop_lsb = abs(outn1 - outn0)/lsb
let load_droop_lsb = max(outp_droop_lsb, outn_droop_lsb)
meas tran v_before find vdiff at=$&t_hold1
meas tran v_kicked find vdiff at=$&t_float0
let frame_glitch_lsb = (v_kicked - v_before)/lsb
let floating = (time gt t_start2)*(time lt t_end2)
let spur_lsb = vecmax(abs(vdiff - v_before)*floating)/lsb

print refresh_period_us spur_rate_khz hold_droop_lsb sump_droop_lsb sumn_droop_lsb cmfb_droop_mv
print cm_drift_mv outp_droop_lsb outn_droop_lsb load_droop_lsb frame_glitch_lsb spur_lsb
.endc
.end
