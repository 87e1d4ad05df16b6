OTA and switched-capacitor CMFB from power-up: common-mode convergence, hold drift, power-down

* SUPPLIES AND REFERENCES
vdda vdda 0 pwl(0 0 1u {vdd})
vdda_ota vdda_ota 0 pwl(0 0 1u {vdd})
vdda_cmfb vdda_cmfb 0 pwl(0 0 1u {vdd})
vrefh refh_source 0 1.24
rrefh refh_source refh 100
vrefl refl_source 0 0.36
rrefl refl_source refl 100

* LOGIC
* CONV is high for 23 cycles and low for 40 in four frames, then high for 23 and low through a
* 64 us hold; PD is high from 282 to 302 us, and one more frame follows the wake
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock clock_source clock 200
vconv conv_source 0 pwl(0 0
+ 5.05u 0 5.052u {vdd} 28.05u {vdd} 28.052u 0
+ 68.05u 0 68.052u {vdd} 91.05u {vdd} 91.052u 0
+ 131.05u 0 131.052u {vdd} 154.05u {vdd} 154.052u 0
+ 194.05u 0 194.052u {vdd} 217.05u {vdd} 217.052u 0
+ 307.05u 0 307.052u {vdd} 330.05u {vdd} 330.052u 0)
rconv conv_source conv 200
* DRVEN follows CONV one cycle late, as the logic's bit cycles do
vdrven drven_source 0 pwl(0 0
+ 6.05u 0 6.052u {vdd} 28.05u {vdd} 28.052u 0
+ 69.05u 0 69.052u {vdd} 91.05u {vdd} 91.052u 0
+ 132.05u 0 132.052u {vdd} 154.05u {vdd} 154.052u 0
+ 195.05u 0 195.052u {vdd} 217.05u {vdd} 217.052u 0
+ 308.05u 0 308.052u {vdd} 330.05u {vdd} 330.052u 0)
rdrven drven_source drven 200
vpd pd_source 0 pwl(0 0 282u 0 282.002u {vdd} 302u {vdd} 302.002u 0)
rpd pd_source pd 200

* OTA IN UNITY-GAIN RESET
xbias vdda 0 pd ibias comparator_reference bias
xcomparator comparator_reference comparator_reference vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota vdda_ota 0 inp inn oap oan cmfb vbcm pd ibias ota
xphase vdda_cmfb 0 clock conv drven pd refresh_b refresh_late share_b share_late preset cmfb_phase
xcmfb vdda_cmfb 0 oap oan cmfb vbcm refh refl refresh_b refresh_late share_b share_late preset cmfb
rreset_p oap inn 2k
rreset_n oan inp 2k
xcap_p top_p inn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n top_n inp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rdrive_p top_p refl 1meg
rdrive_n top_n refh 1meg
cwire_p oap 0 0.3p
cwire_n oan 0 0.3p

.control
tran 5n 331u 0 20n
let cm = (v(oap) + v(oan)) / 2
meas tran cm_first find cm at = 28u
meas tran cm_hold_start find cm at = 218u
meas tran cm_hold_end find cm at = 281u
meas tran cm_wake find cm at = 330u
meas tran i_cmfb avg i(vdda_cmfb) from = 200u to = 216u
meas tran i_ota_pd avg i(vdda_ota) from = 292u to = 301u
meas tran i_cmfb_pd avg i(vdda_cmfb) from = 292u to = 301u
let cm_v = cm_hold_start
let cm_first_frame_v = cm_first
let cm_drift_mv = (cm_hold_end - cm_hold_start) * 1e3
let cm_wake_v = cm_wake
let i_cmfb_ua = -i_cmfb * 1e6
let i_ota_pd_na = -i_ota_pd * 1e9
let i_cmfb_pd_na = -i_cmfb_pd * 1e9
echo "cm_v = $&cm_v"
echo "cm_first_frame_v = $&cm_first_frame_v"
echo "cm_drift_mv = $&cm_drift_mv"
echo "cm_wake_v = $&cm_wake_v"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "i_ota_pd_na = $&i_ota_pd_na"
echo "i_cmfb_pd_na = $&i_cmfb_pd_na"
.endc
.end
