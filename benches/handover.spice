* hand-over from the last bit to T_del: each driver switch's gate timing and the last bit's residue
* Four frames of 12 bits from stored bit patterns, a wake frame of code 0 first (output switches
* closed). The p half's bits are 10110100 then a tail of 0000, 0001, 0010 or 0100; the n half gets
* their complements. Times run from the driver pin's own crossing of VDDA/2, which is the logic's
* clock edge plus its output ramp (1 ns here): "d_" figures are nanoseconds to a switch gate's
* crossing of VDDA/2 (pfet gate hselb for VREFH, nfet gate lsel for VREFL).
* Residue: w1, w2, w3 are the sampled weights of a high last, second-last and third-last bit
* against the tail of zeros; a time-invariant relaxation gives w1 = r w2 with r = w2 / w3, so
* resid_p = w1 - r w2 is what the hand-over adds to a p half's last bit at VREFH against an edge
* from VREFH to VREFL inside the frame (the model's last_high term). The n half's bits are the
* complements, so its pulses are lows among highs and end on an edge from VREFL to VREFH: resid_n
* adds to the hand-over's share the difference of the two in-frame edges (the model's delay_high
* and delay_low), and stands as the n half's figure only beside its own earlier value.
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
* every control changes on the clock's rising edge (a 2 ns ramp from the edge), as the logic's do;
* frames start (conv rising) at 5 (wake), 31, 47, 63 and 79 us, Init one cycle, 12 bits, then
* conv, drven and the bits fall together on the edge 13 us after the start
VPD pd_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VCLK clk_s 0 pulse(0 {vdd} 0 2n 2n 0.498u 1u)
VCONV conv_s 0 pwl(0 0 5u 0 5.002u {vdd} 18u {vdd} 18.002u 0 31u 0 31.002u {vdd} 44u {vdd} 44.002u 0
+ 47u 0 47.002u {vdd} 60u {vdd} 60.002u 0 63u 0 63.002u {vdd} 76u {vdd} 76.002u 0
+ 79u 0 79.002u {vdd} 92u {vdd} 92.002u 0)
VDRV drven_s 0 pwl(0 0 6u 0 6.002u {vdd} 18u {vdd} 18.002u 0 32u 0 32.002u {vdd} 44u {vdd} 44.002u 0
+ 48u 0 48.002u {vdd} 60u {vdd} 60.002u 0 64u 0 64.002u {vdd} 76u {vdd} 76.002u 0
+ 80u 0 80.002u {vdd} 92u {vdd} 92.002u 0)
VKEEP keep_s 0 pwl(0 0 5u 0 5.002u {vdd} 18u {vdd} 18.002u 0)
VBITP bitp_s 0 pwl(0 0 32u 0 32.002u {vdd} 33u {vdd} 33.002u 0 34u 0 34.002u {vdd} 36u {vdd} 36.002u 0
+ 37u 0 37.002u {vdd} 38u {vdd} 38.002u 0
+ 48u 0 48.002u {vdd} 49u {vdd} 49.002u 0 50u 0 50.002u {vdd} 52u {vdd} 52.002u 0 53u 0 53.002u {vdd}
+ 54u {vdd} 54.002u 0 59u 0 59.002u {vdd} 60u {vdd} 60.002u 0
+ 64u 0 64.002u {vdd} 65u {vdd} 65.002u 0 66u 0 66.002u {vdd} 68u {vdd} 68.002u 0 69u 0 69.002u {vdd}
+ 70u {vdd} 70.002u 0 74u 0 74.002u {vdd} 75u {vdd} 75.002u 0
+ 80u 0 80.002u {vdd} 81u {vdd} 81.002u 0 82u 0 82.002u {vdd} 84u {vdd} 84.002u 0 85u 0 85.002u {vdd}
+ 86u {vdd} 86.002u 0 89u 0 89.002u {vdd} 90u {vdd} 90.002u 0)
VBITN bitn_s 0 pwl(0 0 6u 0 6.002u {vdd} 18u {vdd} 18.002u 0
+ 33u 0 33.002u {vdd} 34u {vdd} 34.002u 0 36u 0 36.002u {vdd} 37u {vdd} 37.002u 0 38u 0 38.002u {vdd}
+ 44u {vdd} 44.002u 0
+ 49u 0 49.002u {vdd} 50u {vdd} 50.002u 0 52u 0 52.002u {vdd} 53u {vdd} 53.002u 0 54u 0 54.002u {vdd}
+ 59u {vdd} 59.002u 0
+ 65u 0 65.002u {vdd} 66u {vdd} 66.002u 0 68u 0 68.002u {vdd} 69u {vdd} 69.002u 0 70u 0 70.002u {vdd}
+ 74u {vdd} 74.002u 0 75u 0 75.002u {vdd} 76u {vdd} 76.002u 0
+ 81u 0 81.002u {vdd} 82u {vdd} 82.002u 0 84u 0 84.002u {vdd} 85u {vdd} 85.002u 0 86u 0 86.002u {vdd}
+ 89u {vdd} 89.002u 0 90u 0 90.002u {vdd} 92u {vdd} 92.002u 0)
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

.options klu
.tran 0.2n 95u 0 5n
.csparam vhalf = {vdd/2}
.control
set num_threads=1
save v(conv) v(bitp) v(bitn) v(xdac.tdel) v(xdac.rst) v(xdac.topp) v(xdac.sumn) v(xdac.topn) v(xdac.sump)
+ v(xdac.xdrvp.hselb) v(xdac.xdrvp.lsel) v(xdac.xdrvp.tdelb) v(xdac.xdrvp.enl) v(xdac.xdrvn.hselb) v(xdac.xdrvn.lsel)
run

* IN-FRAME EDGES (frame at 63 us: p rises at 74 us and falls at 75 us, n the other way)
meas tran d_lh_hon_p trig v(bitp) val=$&vhalf rise=1 td=73.9u targ v(xdac.xdrvp.hselb) val=$&vhalf fall=1 td=73.9u
meas tran d_lh_loff_p trig v(bitp) val=$&vhalf rise=1 td=73.9u targ v(xdac.xdrvp.lsel) val=$&vhalf fall=1 td=73.9u
meas tran d_hl_hoff_p trig v(bitp) val=$&vhalf fall=1 td=74.9u targ v(xdac.xdrvp.hselb) val=$&vhalf rise=1 td=74.9u
meas tran d_hl_lon_p trig v(bitp) val=$&vhalf fall=1 td=74.9u targ v(xdac.xdrvp.lsel) val=$&vhalf rise=1 td=74.9u
meas tran d_lh_hon_n trig v(bitn) val=$&vhalf rise=1 td=74.9u targ v(xdac.xdrvn.hselb) val=$&vhalf fall=1 td=74.9u
meas tran d_lh_loff_n trig v(bitn) val=$&vhalf rise=1 td=74.9u targ v(xdac.xdrvn.lsel) val=$&vhalf fall=1 td=74.9u
meas tran d_hl_hoff_n trig v(bitn) val=$&vhalf fall=1 td=73.9u targ v(xdac.xdrvn.hselb) val=$&vhalf rise=1 td=73.9u
meas tran d_hl_lon_n trig v(bitn) val=$&vhalf fall=1 td=73.9u targ v(xdac.xdrvn.lsel) val=$&vhalf rise=1 td=73.9u

* HAND-OVER FROM A HIGH LAST BIT (p at 60 us, n at 44 us): VREFH off, then VREFL on through TDEL
meas tran d_tdel_on trig v(conv) val=$&vhalf fall=1 td=59.9u targ v(xdac.tdel) val=$&vhalf rise=1 td=59.9u
meas tran d_ho_hoff_p trig v(conv) val=$&vhalf fall=1 td=59.9u targ v(xdac.xdrvp.hselb) val=$&vhalf rise=1 td=59.9u
meas tran d_ho_lon_p trig v(conv) val=$&vhalf fall=1 td=59.9u targ v(xdac.xdrvp.lsel) val=$&vhalf rise=1 td=59.9u
meas tran d_ho_hoff_n trig v(conv) val=$&vhalf fall=1 td=43.9u targ v(xdac.xdrvn.hselb) val=$&vhalf rise=1 td=43.9u
meas tran d_ho_lon_n trig v(conv) val=$&vhalf fall=1 td=43.9u targ v(xdac.xdrvn.lsel) val=$&vhalf rise=1 td=43.9u

* HAND-OVER FROM A LOW LAST BIT (p at 44 us, n at 60 us): the low select's least value there
meas tran lsel_dip_p min v(xdac.xdrvp.lsel) from=43.99u to=44.05u
meas tran lsel_dip_n min v(xdac.xdrvn.lsel) from=59.99u to=60.05u
let lsel_dip_p_v = lsel_dip_p
let lsel_dip_n_v = lsel_dip_n

* LATE ENABLE: its fall in the driver against TDEL's arrival there (margin > 0: TDEL holds VREFL first)
meas tran d_tdelb_p trig v(conv) val=$&vhalf fall=1 td=43.9u targ v(xdac.xdrvp.tdelb) val=$&vhalf fall=1 td=43.9u
meas tran d_enl_p trig v(conv) val=$&vhalf fall=1 td=43.9u targ v(xdac.xdrvp.enl) val=$&vhalf fall=1 td=43.9u
let enl_margin_ns = (d_enl_p - d_tdelb_p) * 1e9

* OPEN TIME: both switch gates off (hselb and lsel both past VDDA/2 the wrong way), in the 50 ns after
* each edge; ho = hand-over, hl and lh = inside the frame
let open_p = (v(xdac.xdrvp.hselb) gt $&vhalf) * (v(xdac.xdrvp.lsel) lt $&vhalf)
let open_n = (v(xdac.xdrvn.hselb) gt $&vhalf) * (v(xdac.xdrvn.lsel) lt $&vhalf)
meas tran open_ho_high_p integ open_p from=59.99u to=60.05u
meas tran open_ho_low_p integ open_p from=43.99u to=44.05u
meas tran open_hl_p integ open_p from=74.99u to=75.05u
meas tran open_lh_p integ open_p from=73.99u to=74.05u
meas tran open_ho_high_n integ open_n from=43.99u to=44.05u
meas tran open_ho_low_n integ open_n from=59.99u to=60.05u
meas tran open_hl_n integ open_n from=73.99u to=74.05u
meas tran open_lh_n integ open_n from=74.99u to=75.05u
let open_ho_high_p_ns = open_ho_high_p * 1e9
let open_ho_low_p_ns = open_ho_low_p * 1e9
let open_hl_p_ns = open_hl_p * 1e9
let open_lh_p_ns = open_lh_p * 1e9
let open_ho_high_n_ns = open_ho_high_n * 1e9
let open_ho_low_n_ns = open_ho_low_n * 1e9
let open_hl_n_ns = open_hl_n * 1e9
let open_lh_n_ns = open_lh_n * 1e9

* SAMPLES (the cap across each half where the reset opens, 13 us after each frame's start)
let capp = v(xdac.topp) - v(xdac.sumn)
let capn = v(xdac.topn) - v(xdac.sump)
meas tran s0p find capp when v(xdac.rst)=$&vhalf fall=1 td=44u
meas tran s1p find capp when v(xdac.rst)=$&vhalf fall=1 td=60u
meas tran s2p find capp when v(xdac.rst)=$&vhalf fall=1 td=76u
meas tran s3p find capp when v(xdac.rst)=$&vhalf fall=1 td=92u
meas tran s0n find capn when v(xdac.rst)=$&vhalf fall=1 td=44u
meas tran s1n find capn when v(xdac.rst)=$&vhalf fall=1 td=60u
meas tran s2n find capn when v(xdac.rst)=$&vhalf fall=1 td=76u
meas tran s3n find capn when v(xdac.rst)=$&vhalf fall=1 td=92u
* EDGE AGAINST HAND-OVER (p half): a last high bit less a last low one (frames at 47 and 31 us), T_del
* after the frame's last edge, against a high bit 10 less a low one (63 and 31 us), T_del after the
* edge inside the frame that ends it; both differences then relax at VREFL alone, so they differ only
* by what the two edges do to a bit at VREFH
meas tran t_tdel_rise when v(xdac.tdel)=$&vhalf rise=1 td=60u
meas tran t_tdel_fall when v(xdac.tdel)=$&vhalf fall=1 td=60u
let t_ho1 = 60u + (t_tdel_fall - t_tdel_rise)
let t_ho0 = 44u + (t_tdel_fall - t_tdel_rise)
let t_in2 = 75u + (t_tdel_fall - t_tdel_rise)
let t_in0 = 43u + (t_tdel_fall - t_tdel_rise)
meas tran e_ho1 find capp at=$&t_ho1
meas tran e_ho0 find capp at=$&t_ho0
meas tran e_in2 find capp at=$&t_in2
meas tran e_in0 find capp at=$&t_in0
let edge_diff_p_mv = ((e_ho1 - e_ho0) - (e_in2 - e_in0)) * 1e3
* p: a high bit raises the sample; n: its tail of ones, with one low bit, lowers it
let w1p = s1p - s0p
let w2p = s2p - s0p
let w3p = s3p - s0p
let w1n = s0n - s1n
let w2n = s0n - s2n
let w3n = s0n - s3n
let radix_p = w2p / w3p
let radix_n = w2n / w3n
let resid_p_mv = (w1p - radix_p * w2p) * 1e3
let resid_n_mv = (w1n - radix_n * w2n) * 1e3
let w1p_mv = w1p * 1e3
let w1n_mv = w1n * 1e3
let d_lh_hon_p_ns = d_lh_hon_p * 1e9
let d_lh_loff_p_ns = d_lh_loff_p * 1e9
let d_hl_hoff_p_ns = d_hl_hoff_p * 1e9
let d_hl_lon_p_ns = d_hl_lon_p * 1e9
let d_lh_hon_n_ns = d_lh_hon_n * 1e9
let d_lh_loff_n_ns = d_lh_loff_n * 1e9
let d_hl_hoff_n_ns = d_hl_hoff_n * 1e9
let d_hl_lon_n_ns = d_hl_lon_n * 1e9
let d_tdel_on_ns = d_tdel_on * 1e9
let d_ho_hoff_p_ns = d_ho_hoff_p * 1e9
let d_ho_lon_p_ns = d_ho_lon_p * 1e9
let d_ho_hoff_n_ns = d_ho_hoff_n * 1e9
let d_ho_lon_n_ns = d_ho_lon_n * 1e9
print d_lh_hon_p_ns d_lh_loff_p_ns d_hl_hoff_p_ns d_hl_lon_p_ns
print d_lh_hon_n_ns d_lh_loff_n_ns d_hl_hoff_n_ns d_hl_lon_n_ns
print d_tdel_on_ns d_ho_hoff_p_ns d_ho_lon_p_ns d_ho_hoff_n_ns d_ho_lon_n_ns
print enl_margin_ns lsel_dip_p_v lsel_dip_n_v
print open_ho_high_p_ns open_ho_low_p_ns open_hl_p_ns open_lh_p_ns
print open_ho_high_n_ns open_ho_low_n_ns open_hl_n_ns open_lh_n_ns
print w1p_mv w1n_mv radix_p radix_n resid_p_mv resid_n_mv edge_diff_p_mv
.endc
.end
