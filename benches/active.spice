* analog supply current over calibration and over the ramp, stored bit patterns
* run by benches/active.sh, which fills in the corner's header, the cells and the project's root
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
* every control changes on the clock's rising edge, as the logic's outputs do
* wake frame at 5 us; two calibration steps (30..150 us, comparator on: frame A, auto-zero, frame B,
* latch); two ramp frames (152..212 us). 22 bits a frame, alternating bits as a busy pattern
VPD pd_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VCLK clk_s 0 pulse(0 {vdd} 0 2n 2n 0.498u 1u)
VCONV conv_s 0 pwl(0 0 5u 0 5.002u {vdd} 28u {vdd} 28.002u 0
+ 32u 0 32.002u {vdd} 55u {vdd} 55.002u 0 62u 0 62.002u {vdd} 85u {vdd} 85.002u 0
+ 92u 0 92.002u {vdd} 115u {vdd} 115.002u 0 122u 0 122.002u {vdd} 145u {vdd} 145.002u 0
+ 155u 0 155.002u {vdd} 178u {vdd} 178.002u 0 186u 0 186.002u {vdd} 209u {vdd} 209.002u 0)
VKEEP keep_s 0 pwl(0 0 5u 0 5.002u {vdd} 28u {vdd} 28.002u 0)
VDRV drven_s 0 pwl(0 0 6u 0 6.002u {vdd} 28u {vdd} 28.002u 0
+ 33u 0 33.002u {vdd} 55u {vdd} 55.002u 0 63u 0 63.002u {vdd} 85u {vdd} 85.002u 0
+ 93u 0 93.002u {vdd} 115u {vdd} 115.002u 0 123u 0 123.002u {vdd} 145u {vdd} 145.002u 0
+ 156u 0 156.002u {vdd} 178u {vdd} 178.002u 0 187u 0 187.002u {vdd} 209u {vdd} 209.002u 0)
VBITS bits_s 0 pulse(0 {vdd} 0 2n 2n 0.998u 2u)
VBUSY busy_s 0 pwl(0 0 30u 0 30.002u {vdd} 150u {vdd} 150.002u 0)
VAZ az_s 0 pwl(0 0 58u 0 58.002u {vdd} 61u {vdd} 61.002u 0 118u 0 118.002u {vdd} 121u {vdd} 121.002u 0)
VLATCH latch_s 0 pwl(0 0 89u 0 89.002u {vdd} 90u {vdd} 90.002u 0 149u 0 149.002u {vdd} 150u {vdd} 150.002u 0)
RPD pd_s pd 200
RCLK clk_s clk 200
RCONV conv_s conv 200
RKEEP keep_s keep 200
RDRV drven_s drven 200
RBUSY busy_s busy 200
RAZ az_s az 200
RLATCH latch_s latch 200
* bit_p gated by drv_en as the logic does; bit_n its complement
BBITP bitp_s 0 v = v(drven_s)*v(bits_s)/{vdd}
BBITN bitn_s 0 v = v(drven_s)*(1 - v(bits_s)/{vdd})
RBITP bitp_s bitp 200
RBITN bitn_s bitn 200

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

.options klu bypass=1
.tran 10n 215u
.control
set num_threads=1
run
meas tran i_cal avg i(vdda) from=30u to=150u
meas tran i_ramp avg i(vdda) from=152u to=214u
let i_cal_ua = -i_cal*1e6
let i_ramp_ua = -i_ramp*1e6
let i_analog_ua = max(i_cal_ua, i_ramp_ua)
print i_cal_ua i_ramp_ua i_analog_ua
.endc
.end
