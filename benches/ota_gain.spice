OTA alone: DC gain over the output swing, loop gain and phase margin in hold (with and without loads) and in reset

* SUPPLIES AND BIAS
* the bias cell feeds IBIAS; the pfet stands in for the comparator's bias input
.include $ROOT/analog/bias.spice
vdda vdda 0 {vdd}
vdda_hold vdda_hold 0 {vdd}
vpd pd 0 0
vrefh refh 0 1.24
vrefl refl 0 0.36
xbias vdda 0 pd ibias_hold comparator bias
xcomparator comparator comparator vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xbias_bare vdda 0 pd ibias_bare comparator_bare bias
xcomparator_bare comparator_bare comparator_bare vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xbias_reset vdda 0 pd ibias_reset comparator_reset bias
xcomparator_reset comparator_reset comparator_reset vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1

* HOLD WITH LOADS
* each output feeds the opposite summing node through its 2 pF MIM and a flip switch, and its 5 pF
* load through the output switch; the CMFB's 150 fF MIMs sense the outputs, and a voltage source
* from the outputs' 10 GOhm average sets the CMFB pin's DC level (the switched-capacitor loop's
* stand-in); the inductors only fix the summing nodes' DC level
xota_hold vdda_hold 0 inp_hold inn_hold oap_hold oan_hold cmfb_hold vbcm_hold pd ibias_hold ota
xsense_p_hold oap_hold cmfb_hold sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xsense_n_hold oan_hold cmfb_hold sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
rsense_p_hold oap_hold sense_hold 1e10
rsense_n_hold oan_hold sense_hold 1e10
vshift_hold sense_hold cmfb_hold 0
rflip_p_hold oap_hold top_p_hold 2k
rflip_n_hold oan_hold top_n_hold 2k
xcap_p_hold top_p_hold sumn_hold sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcap_n_hold top_n_hold sump_hold sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
lfix_p_hold oap_hold sumn_hold 1e12
lfix_n_hold oan_hold sump_hold 1e12
vinject_p_hold inp_hold sump_hold dc 0 ac 0.5
vinject_n_hold inn_hold sumn_hold dc 0 ac 0.5 180
iinject_p_hold 0 sump_hold dc 0 ac 0
iinject_n_hold 0 sumn_hold dc 0 ac 0
cwire_p_hold oap_hold 0 0.3p
cwire_n_hold oan_hold 0 0.3p
rswitch_p_hold oap_hold outp_hold 3k
rswitch_n_hold oan_hold outn_hold 3k
cload_p_hold outp_hold 0 5p
cload_n_hold outn_hold 0 5p

* HOLD WITHOUT LOADS
xota_bare vdda 0 inp_bare inn_bare oap_bare oan_bare cmfb_bare vbcm_bare pd ibias_bare ota
xsense_p_bare oap_bare cmfb_bare sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xsense_n_bare oan_bare cmfb_bare sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
rsense_p_bare oap_bare sense_bare 1e10
rsense_n_bare oan_bare sense_bare 1e10
vshift_bare sense_bare cmfb_bare 0
rflip_p_bare oap_bare top_p_bare 2k
rflip_n_bare oan_bare top_n_bare 2k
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
* each summing node on the opposite output through the reset switch, its cap's top plate on
* 1 MOhm to a reference
xota_reset vdda 0 inp_reset inn_reset oap_reset oan_reset cmfb_reset vbcm_reset pd ibias_reset ota
xsense_p_reset oap_reset cmfb_reset sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xsense_n_reset oan_reset cmfb_reset sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
rsense_p_reset oap_reset sense_reset 1e10
rsense_n_reset oan_reset sense_reset 1e10
vshift_reset sense_reset cmfb_reset 0
rreset_p oap_reset sumn_reset 2k
rreset_n oan_reset sump_reset 2k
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
* CMFB = VBCM + (output CM - 0.8 V), as the switched-capacitor loop settles
op
let shift_hold = 0.8 - v(vbcm_hold)
let shift_bare = 0.8 - v(vbcm_bare)
let shift_reset = 0.8 - v(vbcm_reset)
alter vshift_hold dc = $&shift_hold
alter vshift_bare dc = $&shift_bare
alter vshift_reset dc = $&shift_reset
op
let cm_v = (v(oap_hold) + v(oan_hold)) / 2
let i_ota_ua = -i(vdda_hold) * 1e6
echo "cm_v = $&cm_v"
echo "i_ota_ua = $&i_ota_ua"

* LOOP GAIN
* Tian's two-run method: series voltage probes, then shunt current probes, at the OTA's inputs
ac dec 20 1e3 1e9
set voltage_run = $curplot
foreach stage hold bare reset
  alter @vinject_p_{$stage}[acmag] = 0
  alter @vinject_n_{$stage}[acmag] = 0
  alter @iinject_p_{$stage}[acmag] = 0.5
  alter @iinject_n_{$stage}[acmag] = 0.5
  alter @iinject_n_{$stage}[acphase] = 180
end
ac dec 20 1e3 1e9
foreach stage hold bare reset
  let forward = {$voltage_run}.v(inp_{$stage}) - {$voltage_run}.v(inn_{$stage})
  let back = {$voltage_run}.v(sump_{$stage}) - {$voltage_run}.v(sumn_{$stage})
  let probe = {$voltage_run}.i(vinject_n_{$stage}) - {$voltage_run}.i(vinject_p_{$stage})
  let shunt_node = v(inp_{$stage}) - v(inn_{$stage})
  let shunt_probe = i(vinject_n_{$stage}) - i(vinject_p_{$stage})
  let gate_side = shunt_probe / shunt_node
  let sum_side = (1 - shunt_probe) / shunt_node
  let reverse = (gate_side * forward - probe) / (forward - back)
  let transfer = (-probe - sum_side * back) / (forward - back)
  let loop_{$stage} = transfer / (gate_side - reverse + sum_side - transfer)
  let db_{$stage} = db(loop_{$stage})
  let phase_{$stage} = cph(loop_{$stage}) * 180 / pi
end
meas ac f_hold when db_hold = 0 fall = 1
meas ac f_bare when db_bare = 0 fall = 1
meas ac f_reset when db_reset = 0 fall = 1
meas ac ph_hold find phase_hold at = f_hold
meas ac ph_bare find phase_bare at = f_bare
meas ac ph_reset find phase_reset at = f_reset
let gbw_mhz = f_hold / 1e6
let crossover_reset_mhz = f_reset / 1e6
let pm_hold_deg = 180 + ph_hold
let crossover_noload_mhz = f_bare / 1e6
let pm_noload_deg = 180 + ph_bare
let pm_reset_deg = 180 + ph_reset
echo "gbw_mhz = $&gbw_mhz"
echo "pm_hold_deg = $&pm_hold_deg"
echo "crossover_noload_mhz = $&crossover_noload_mhz"
echo "pm_noload_deg = $&pm_noload_deg"
echo "crossover_reset_mhz = $&crossover_reset_mhz"
echo "pm_reset_deg = $&pm_reset_deg"
foreach stage hold bare reset
  alter @iinject_p_{$stage}[acmag] = 0
  alter @iinject_n_{$stage}[acmag] = 0
end
alter @vinject_p_hold[acmag] = 0.5
alter @vinject_n_hold[acmag] = 0.5

* DC GAIN OVER THE SWING
* the injection sources' DC sets the differential output (0.40..1.20 V a side); the gain at each
* point is the small-signal ratio at 1 Hz
setplot const
let worst_gain = 1e12
let centre_gain = 0
foreach half -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  let minus_half = 0 - ($half)
  alter vinject_p_hold dc = $half
  alter vinject_n_hold dc = $&minus_half
  op
  ac lin 1 1 1
  let gain = abs((v(oap_hold) - v(oan_hold)) / (v(inp_hold) - v(inn_hold)))
  set gain_text = "$&gain"
  setplot const
  let gain_now = $gain_text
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
.endc
.end
