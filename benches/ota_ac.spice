OTA loop gain, DC gain over the output swing, slew and supply current

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vdda_hold vdda_hold 0 {vdd}
vpd pd 0 0
vrefh refh_source 0 1.24
rrefh refh_source refh 100
vrefl refl_source 0 0.36
rrefl refl_source refl 100
vidle idle 0 0
von on 0 {vdd}
vcentre centre 0 0.8

* HOLD WITH LOADS
* each output feeds the opposite summing node through 2 pF and the hold switch cell's flip switch, and
* its load through the output switches; the inductors only fix the summing nodes' DC level; the loop
* probes sit at the OTA's inputs (differential) and at its CMFB pin (common mode)
xbias_hold vdda 0 pd ibias_hold comparator_hold bias
xcomparator_hold comparator_hold comparator_hold vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota_hold vdda_hold 0 inp_hold inn_hold oap_hold oan_hold gate_hold vbcm_hold pd ibias_hold ota
vprobe_hold gate_hold cmfb_hold dc 0 ac 0
iprobe_hold 0 cmfb_hold dc 0 ac 0
xphase_hold vdda 0 idle idle idle pd refresh_b_hold refresh_late_hold share_b_hold share_late_hold preset_hold cmfb_phase
xcmfb_hold vdda 0 oap_hold oan_hold cmfb_hold vbcm_hold refh refl refresh_b_hold refresh_late_hold share_b_hold share_late_hold preset_hold cmfb
rsense_p_hold oap_hold sense_hold 1e10
rsense_n_hold oan_hold sense_hold 1e10
vshift_hold sense_hold cmfb_hold 0
xswitch_hold vdda 0 top_p_hold top_n_hold sump_hold sumn_hold oap_hold oan_hold outp_hold outn_hold idle on on idle on idle on idle pd on holdsw
xcap_p_hold top_p_hold sumn_hold sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n_hold top_n_hold sump_hold sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
lfix_p_hold oap_hold sumn_hold 1e12
lfix_n_hold oan_hold sump_hold 1e12
vinject_p_hold inp_hold sump_hold dc 0 ac 0.5 pulse(-0.2 0.2 2u 1n 1n 10u 20u)
vinject_n_hold inn_hold sumn_hold dc 0 ac 0.5 180 pulse(0.2 -0.2 2u 1n 1n 10u 20u)
iinject_p_hold 0 sump_hold dc 0 ac 0
iinject_n_hold 0 sumn_hold dc 0 ac 0
cwire_p_hold oap_hold 0 0.3p
cwire_n_hold oan_hold 0 0.3p
cload_p_hold outp_hold 0 5p
cload_n_hold outn_hold 0 5p

* HOLD WITHOUT LOADS
xbias_bare vdda 0 pd ibias_bare comparator_bare bias
xcomparator_bare comparator_bare comparator_bare vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota_bare vdda 0 inp_bare inn_bare oap_bare oan_bare gate_bare vbcm_bare pd ibias_bare ota
vprobe_bare gate_bare cmfb_bare dc 0 ac 0
iprobe_bare 0 cmfb_bare dc 0 ac 0
xphase_bare vdda 0 idle idle idle pd refresh_b_bare refresh_late_bare share_b_bare share_late_bare preset_bare cmfb_phase
xcmfb_bare vdda 0 oap_bare oan_bare cmfb_bare vbcm_bare refh refl refresh_b_bare refresh_late_bare share_b_bare share_late_bare preset_bare cmfb
rsense_p_bare oap_bare sense_bare 1e10
rsense_n_bare oan_bare sense_bare 1e10
vshift_bare sense_bare cmfb_bare 0
xswitch_bare vdda 0 top_p_bare top_n_bare sump_bare sumn_bare oap_bare oan_bare outp_bare outn_bare idle on on idle idle on idle on pd on holdsw
* output switches open: only a DC level on the cell's load side
rout_p_bare outp_bare centre 1e12
rout_n_bare outn_bare centre 1e12
xcap_p_bare top_p_bare sumn_bare sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n_bare top_n_bare sump_bare sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
lfix_p_bare oap_bare sumn_bare 1e12
lfix_n_bare oan_bare sump_bare 1e12
vinject_p_bare inp_bare sump_bare dc 0 ac 0.5
vinject_n_bare inn_bare sumn_bare dc 0 ac 0.5 180
iinject_p_bare 0 sump_bare dc 0 ac 0
iinject_n_bare 0 sumn_bare dc 0 ac 0
cwire_p_bare oap_bare 0 0.3p
cwire_n_bare oan_bare 0 0.3p

* UNITY-GAIN RESET
* each summing node is switched to the opposite output by the cell's reset switch and carries its cap, whose top plate sees
* 1 MOhm to the driver
xbias_reset vdda 0 pd ibias_reset comparator_reset bias
xcomparator_reset comparator_reset comparator_reset vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xota_reset vdda 0 inp_reset inn_reset oap_reset oan_reset gate_reset vbcm_reset pd ibias_reset ota
vprobe_reset gate_reset cmfb_reset dc 0 ac 0
iprobe_reset 0 cmfb_reset dc 0 ac 0
xphase_reset vdda 0 idle idle idle pd refresh_b_reset refresh_late_reset share_b_reset share_late_reset preset_reset cmfb_phase
xcmfb_reset vdda 0 oap_reset oan_reset cmfb_reset vbcm_reset refh refl refresh_b_reset refresh_late_reset share_b_reset share_late_reset preset_reset cmfb
rsense_p_reset oap_reset sense_reset 1e10
rsense_n_reset oan_reset sense_reset 1e10
vshift_reset sense_reset cmfb_reset 0
xswitch_reset vdda 0 top_p_reset top_n_reset sump_reset sumn_reset oap_reset oan_reset outp_reset outn_reset on idle idle on idle on idle on pd on holdsw
rout_p_reset outp_reset centre 1e12
rout_n_reset outn_reset centre 1e12
xcap_p_reset top_p_reset sumn_reset sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n_reset top_n_reset sump_reset sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rdrive_p top_p_reset refl 1meg
rdrive_n top_n_reset refh 1meg
vinject_p_reset inp_reset sump_reset dc 0 ac 0.5
vinject_n_reset inn_reset sumn_reset dc 0 ac 0.5 180
iinject_p_reset 0 sump_reset dc 0 ac 0
iinject_n_reset 0 sumn_reset dc 0 ac 0
cwire_p_reset oap_reset 0 0.3p
cwire_n_reset oan_reset 0 0.3p

.control
* COMMON-MODE LEVEL
* stands in for the charge the switched-capacitor loop settles to: CMFB = VBCM + (output CM - 0.8 V)
op
let shift_hold = 0.8 - v(vbcm_hold)
let shift_bare = 0.8 - v(vbcm_bare)
let shift_reset = 0.8 - v(vbcm_reset)
alter vshift_hold dc = $&shift_hold
alter vshift_bare dc = $&shift_bare
alter vshift_reset dc = $&shift_reset
op
let cm_hold_v = (v(oap_hold) + v(oan_hold)) / 2
echo "cm_ac_v = $&cm_hold_v"

* LOOP GAIN
* Tian's two-run method, once for each loop: a run with the series voltage probes, a run with the
* shunt current probes. The summing node's impedance is not small against the gate's in reset, so
* voltage injection alone reads the phase margin high
ac dec 20 1e3 1e9
set differential_voltage = $curplot
foreach stage hold bare reset
  alter @vinject_p_{$stage}[acmag] = 0
  alter @vinject_n_{$stage}[acmag] = 0
  alter @iinject_p_{$stage}[acmag] = 0.5
  alter @iinject_n_{$stage}[acmag] = 0.5
  alter @iinject_n_{$stage}[acphase] = 180
end
ac dec 20 1e3 1e9
set differential_current = $curplot
foreach stage hold bare reset
  alter @iinject_p_{$stage}[acmag] = 0
  alter @iinject_n_{$stage}[acmag] = 0
  alter @vprobe_{$stage}[acmag] = 1
end
ac dec 20 1e3 1e9
set common_voltage = $curplot
foreach stage hold bare reset
  alter @vprobe_{$stage}[acmag] = 0
  alter @iprobe_{$stage}[acmag] = 1
end
ac dec 20 1e3 1e9
foreach stage hold bare reset
  let forward = {$differential_voltage}.v(inp_{$stage}) - {$differential_voltage}.v(inn_{$stage})
  let back = {$differential_voltage}.v(sump_{$stage}) - {$differential_voltage}.v(sumn_{$stage})
  let probe = {$differential_voltage}.i(vinject_n_{$stage}) - {$differential_voltage}.i(vinject_p_{$stage})
  let shunt_node = {$differential_current}.v(inp_{$stage}) - {$differential_current}.v(inn_{$stage})
  let shunt_probe = {$differential_current}.i(vinject_n_{$stage}) - {$differential_current}.i(vinject_p_{$stage})
  let gate_side = shunt_probe / shunt_node
  let sum_side = (1 - shunt_probe) / shunt_node
  let reverse = (gate_side * forward - probe) / (forward - back)
  let transfer = (-probe - sum_side * back) / (forward - back)
  let loop_{$stage} = transfer / (gate_side - reverse + sum_side - transfer)
  let db_{$stage} = db(loop_{$stage})
  let phase_{$stage} = cph(loop_{$stage}) * 180 / pi

  let forward = {$common_voltage}.v(gate_{$stage})
  let back = {$common_voltage}.v(cmfb_{$stage})
  let probe = -{$common_voltage}.i(vprobe_{$stage})
  let shunt_node = v(gate_{$stage})
  let shunt_probe = -i(vprobe_{$stage})
  let gate_side = shunt_probe / shunt_node
  let sum_side = (1 - shunt_probe) / shunt_node
  let reverse = (gate_side * forward - probe) / (forward - back)
  let transfer = (-probe - sum_side * back) / (forward - back)
  let common_{$stage} = transfer / (gate_side - reverse + sum_side - transfer)
  let common_db_{$stage} = db(common_{$stage})
  let common_phase_{$stage} = cph(common_{$stage}) * 180 / pi
end
meas ac f_hold when db_hold = 0 fall = 1
meas ac f_bare when db_bare = 0 fall = 1
meas ac f_reset when db_reset = 0 fall = 1
meas ac ph_hold find phase_hold at = f_hold
meas ac ph_bare find phase_bare at = f_bare
meas ac ph_reset find phase_reset at = f_reset
meas ac f_common_hold when common_db_hold = 0 fall = 1
meas ac f_common_bare when common_db_bare = 0 fall = 1
meas ac f_common_reset when common_db_reset = 0 fall = 1
meas ac ph_common_hold find common_phase_hold at = f_common_hold
meas ac ph_common_bare find common_phase_bare at = f_common_bare
meas ac ph_common_reset find common_phase_reset at = f_common_reset
meas ac common_low_db find common_db_hold at = 1e3
let gbw_mhz = f_hold / 1e6
let pm_hold_deg = 180 + ph_hold
let pm_noload_deg = 180 + ph_bare
let pm_reset_deg = 180 + ph_reset
let crossover_noload_mhz = f_bare / 1e6
let crossover_reset_mhz = f_reset / 1e6
let cm_loop_1khz_db = common_low_db
let cm_crossover_hold_mhz = f_common_hold / 1e6
let cm_crossover_reset_mhz = f_common_reset / 1e6
let cm_pm_hold_deg = 180 + ph_common_hold
let cm_pm_noload_deg = 180 + ph_common_bare
let cm_pm_reset_deg = 180 + ph_common_reset
echo "gbw_mhz = $&gbw_mhz"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_noload_deg = $&pm_noload_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "crossover_noload_mhz = $&crossover_noload_mhz"
echo "crossover_reset_mhz = $&crossover_reset_mhz"
echo "cm_loop_1khz_db = $&cm_loop_1khz_db"
echo "cm_crossover_hold_mhz = $&cm_crossover_hold_mhz"
echo "cm_crossover_reset_mhz = $&cm_crossover_reset_mhz"
echo "cm_pm_hold_deg = $&cm_pm_hold_deg"
echo "cm_pm_noload_deg = $&cm_pm_noload_deg"
echo "cm_pm_reset_deg = $&cm_pm_reset_deg"
foreach stage hold bare reset
  alter @iprobe_{$stage}[acmag] = 0
  alter @vinject_p_{$stage}[acmag] = 0.5
  alter @vinject_n_{$stage}[acmag] = 0.5
end

* DC GAIN OVER THE SWING
* the injection sources' DC sets the differential output (-0.8..0.8 V, 0.4..1.2 V a side); the
* gain at each point is the small-signal ratio at 1 Hz, well below the open-loop pole
setplot const
let worst_gain = 1e12
let centre_gain = 0
foreach half -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  let minus_half = 0 - ($half)
  alter vinject_p_hold dc = $half
  alter vinject_n_hold dc = $&minus_half
  op
  let out_p = v(oap_hold)
  let out_n = v(oan_hold)
  set swing = "outp $&out_p outn $&out_n"
  ac lin 1 1 1
  let gain = abs((v(oap_hold) - v(oan_hold)) / (v(inp_hold) - v(inn_hold)))
  set gain_text = "$&gain"
  setplot const
  let gain_now = $gain_text
  echo "swing: $swing gain $gain_text"
  if gain_now < worst_gain
    let worst_gain = gain_now
  end
  if $half = 0
    let centre_gain = gain_now
  end
end
let dc_gain_db = db(worst_gain)
let dc_gain_centre_db = db(centre_gain)
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_centre_db = $&dc_gain_centre_db"

* SLEW AND SUPPLY CURRENT
* a 0.8 V differential step in the injection sources; each output moves 0.4 V into its load
alter vinject_p_hold dc = 0
alter vinject_n_hold dc = 0
* KLU: with the real reset switches the default solver fails the first step at tt_1v80_27
option klu
tran 2n 6u
meas tran i_ota avg i(vdda_hold) from = 0.5u to = 1.9u
* 20 to 80 % of each output's own step, from its level just before the step to its level 0.8 us
* after: the output common mode drifts through this transient (the CMFB stand-in does not hold it),
* so fixed levels of 0.68 and 0.92 V fell up to 97 % into the rising step
meas tran rise_before find v(outp_hold) at = 1.99u
meas tran rise_after find v(outp_hold) at = 2.8u
meas tran fall_before find v(outn_hold) at = 1.99u
meas tran fall_after find v(outn_hold) at = 2.8u
let rise_low = rise_before + 0.2 * (rise_after - rise_before)
let rise_high = rise_before + 0.8 * (rise_after - rise_before)
let fall_high = fall_before + 0.2 * (fall_after - fall_before)
let fall_low = fall_before + 0.8 * (fall_after - fall_before)
meas tran rise_start when v(outp_hold) = $&rise_low rise = 1 td = 1.99u
meas tran rise_end when v(outp_hold) = $&rise_high rise = 1 td = 1.99u
meas tran fall_start when v(outn_hold) = $&fall_high fall = 1 td = 1.99u
meas tran fall_end when v(outn_hold) = $&fall_low fall = 1 td = 1.99u
let slew_rise = 0.6 * (rise_after - rise_before) / (rise_end - rise_start) / 1e6
let slew_fall = 0.6 * (fall_before - fall_after) / (fall_end - fall_start) / 1e6
let slew_v_per_us = slew_rise
if slew_fall < slew_rise
  let slew_v_per_us = slew_fall
end
let i_ota_ua = -i_ota * 1e6
echo "slew_v_per_us = $&slew_v_per_us"
echo "i_ota_ua = $&i_ota_ua"
.endc
.end
