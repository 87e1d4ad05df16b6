OTA output noise in hold, 1 Hz to 1 MHz

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vpd pd 0 0
vrefh refh_source 0 1.24
rrefh refh_source refh 100 noisy=0
vrefl refl_source 0 0.36
rrefl refl_source refl 100 noisy=0
vidle idle 0 0

* HOLD WITH LOADS
* the summing nodes take their DC level through noiseless resistors far above 2 pF at 1 Hz; the
* switch resistors are noiseless too, so only the OTA, its bias and the CMFB are counted
xbias vdda 0 pd ibias comparator_reference bias
xcomparator comparator_reference comparator_reference vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota vdda 0 sump sumn oap oan cmfb vbcm pd ibias ota
xphase vdda 0 idle idle idle pd refresh_b refresh_late share_b share_late preset cmfb_phase
xcmfb vdda 0 oap oan cmfb vbcm refh refl refresh_b refresh_late share_b share_late preset cmfb
rsense_p oap sense 1e10 noisy=0
rsense_n oan sense 1e10 noisy=0
vshift sense cmfb 0
rflip_p oap top_p 2k noisy=0
rflip_n oan top_n 2k noisy=0
xcap_p top_p sumn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n top_n sump sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rfix_p oap sumn 1e15 noisy=0
rfix_n oan sump 1e15 noisy=0
cwire_p oap 0 0.3p
cwire_n oan 0 0.3p
rswitch_p oap outp 3k noisy=0
rswitch_n oan outn 3k noisy=0
cload_p outp 0 5p
cload_n outn 0 5p
vprobe probe 0 dc 0 ac 1
rprobe probe sump 1e15 noisy=0

.control
* COMMON-MODE LEVEL
op
let shift = 0.8 - v(vbcm)
alter vshift dc = $&shift
op

* SPECTRUM
* split as white plus 1/f from the density at 10 Hz and 1 MHz (points 20 and 120), each integrated
* over 1 Hz to 1 MHz
noise v(outp, outn) vprobe dec 20 1 1e6
let noise_total_uvrms = onoise_total * 1e6
echo "noise_total_uvrms = $&noise_total_uvrms"
setplot previous
let density = onoise_spectrum * onoise_spectrum
let low = density[20]
let high = density[120]
let low_frequency = real(frequency[20])
let high_frequency = real(frequency[120])
let flicker_coefficient = (low - high) / (1 / low_frequency - 1 / high_frequency)
let white = high - flicker_coefficient / high_frequency
let noise_thermal_uvrms = sqrt(white * (1e6 - 1)) * 1e6
let noise_flicker_uvrms = sqrt(flicker_coefficient * 13.8155) * 1e6
echo "noise_thermal_uvrms = $&noise_thermal_uvrms"
echo "noise_flicker_uvrms = $&noise_flicker_uvrms"
.endc
.end
