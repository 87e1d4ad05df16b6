* model fit: amplifier's DC gain over the held swing, its share of the held noise, the reset sample
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vpd pd 0 0
vrefh refh_source 0 1.24
rrefh refh_source refh 100
vrefl refl_source 0 0.36
rrefl refl_source refl 100
vidle idle 0 0

* HOLD WITH LOADS
* each output feeds the opposite summing node through 2 pF and a flip switch's 2 kOhm, and its 5 pF
* load through the output switch's 3 kOhm; the inductors only fix the summing nodes' DC level, and
* the injection sources set the differential output for each gain point
xbias_hold vdda 0 pd ibias_hold comparator_hold bias
xcomparator_hold comparator_hold comparator_hold vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota_hold vdda 0 inp_hold inn_hold oap_hold oan_hold cmfb_hold vbcm_hold pd ibias_hold ota
xphase_hold vdda 0 idle idle idle pd refresh_b_hold refresh_late_hold share_b_hold share_late_hold preset_hold cmfb_phase
xcmfb_hold vdda 0 oap_hold oan_hold cmfb_hold vbcm_hold refh refl refresh_b_hold refresh_late_hold share_b_hold share_late_hold preset_hold cmfb
rsense_p_hold oap_hold sense_hold 1e10 noisy=0
rsense_n_hold oan_hold sense_hold 1e10 noisy=0
vshift_hold sense_hold cmfb_hold 0
rflip_p_hold oap_hold top_p_hold 2k
rflip_n_hold oan_hold top_n_hold 2k
xcap_p_hold top_p_hold sumn_hold sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n_hold top_n_hold sump_hold sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
lfix_p_hold oap_hold sumn_hold 1e12
lfix_n_hold oan_hold sump_hold 1e12
vinject_p_hold inp_hold sump_hold dc 0 ac 0.5
vinject_n_hold inn_hold sumn_hold dc 0 ac 0.5 180
cwire_p_hold oap_hold 0 0.3p
cwire_n_hold oan_hold 0 0.3p
rswitch_p_hold oap_hold outp_hold 3k
rswitch_n_hold oan_hold outn_hold 3k
cload_p_hold outp_hold 0 5p
cload_n_hold outn_hold 0 5p

* UNITY-GAIN RESET
* each summing node on the opposite output through its reset switch's 2 kOhm, its cap's top plate
* on 1 MOhm to VREFL as in T_del; the resistors are noiseless, since the relaxation kT/C is counted
* from each half's capacitance
xbias_reset vdda 0 pd ibias_reset comparator_reset bias
xcomparator_reset comparator_reset comparator_reset vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota_reset vdda 0 inp_reset inn_reset oap_reset oan_reset cmfb_reset vbcm_reset pd ibias_reset ota
xphase_reset vdda 0 idle idle idle pd refresh_b_reset refresh_late_reset share_b_reset share_late_reset preset_reset cmfb_phase
xcmfb_reset vdda 0 oap_reset oan_reset cmfb_reset vbcm_reset refh refl refresh_b_reset refresh_late_reset share_b_reset share_late_reset preset_reset cmfb
rsense_p_reset oap_reset sense_reset 1e10 noisy=0
rsense_n_reset oan_reset sense_reset 1e10 noisy=0
vshift_reset sense_reset cmfb_reset 0
rreset_p oap_reset sumn_reset 2k
rreset_n oan_reset sump_reset 2k
xcap_p_reset top_p_reset sumn_reset sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n_reset top_n_reset sump_reset sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rdrive_p top_p_reset refl 1meg noisy=0
rdrive_n top_n_reset refl 1meg noisy=0
vinject_p_reset inp_reset sump_reset 0
vinject_n_reset inn_reset sumn_reset 0
cwire_p_reset oap_reset 0 0.3p
cwire_n_reset oan_reset 0 0.3p
ecap capdiff 0 value={v(top_p_reset) - v(sumn_reset) - v(top_n_reset) + v(sump_reset)}

.control
set num_threads=1
* COMMON-MODE LEVEL
* stands in for the charge the switched-capacitor loop settles to: CMFB = VBCM + (output CM - 0.8 V)
op
let shift_hold = 0.8 - v(vbcm_hold)
let shift_reset = 0.8 - v(vbcm_reset)
alter vshift_hold dc = $&shift_hold
alter vshift_reset dc = $&shift_reset

* NOISE
* the hold's own noise on the output, 1 Hz to 1 MHz, and the summing nodes' noise that the opening
* reset freezes on the caps
noise v(oap_hold, oan_hold) vinject_p_hold dec 20 1 1meg
setplot noise2
let ota_noise_uv = onoise_total * 1e6
echo "ota_noise_uv = $&ota_noise_uv"
noise v(capdiff) vinject_p_hold dec 20 1 10g
setplot noise4
let reset_noise_uv = onoise_total * 1e6
echo "reset_noise_uv = $&reset_noise_uv"

* DC GAIN OVER THE SWING
* the gain at each differential output level is the small-signal ratio at 1 Hz
setplot const
foreach half -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  let minus_half = 0 - ($half)
  alter vinject_p_hold dc = $half
  alter vinject_n_hold dc = $&minus_half
  op
  let out_v = v(oap_hold) - v(oan_hold)
  set out_text = "$&out_v"
  ac lin 1 1 1
  let gain_db = db(abs((v(oap_hold) - v(oan_hold)) / (v(inp_hold) - v(inn_hold))))
  echo "gain_point $out_text $&gain_db"
  setplot const
end
.endc
.end
