* every analog switch's on-resistance over its signal range: 10 mV across it, swept with the level
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND LEVELS
VDDA vdda 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
VREFH vrefh 0 1.24
VREFL vrefl 0 0.36
VCM vcm 0 0.8

* swept level and its shadow 10 mV below
VSIG sig 0 0.8
ESHADOW shadow_source 0 sig 0 1
VDROP shadow_source shadow 0.01

* HOLD SWITCH CELL
* one copy a switch, p half: only that switch's gates on, the n half's terminals at VCM
* ports: TOPP TOPN SUMP SUMN OAP OAN OUTP OUTN RST RSTB FLIP FLIPB OUTSW OUTB STRONG STRONGB PD PDB
VFLIP flip_top sig 0
XFLIP vdda 0 flip_top vcm vcm vcm shadow vcm flip_out vcm off on on off off on off on off on holdsw
RFLIP flip_out vcm 1e9
VRESET reset_sum sig 0
XRESET vdda 0 reset_top vcm vcm reset_sum shadow vcm reset_out vcm on off off on off on off on off on holdsw
RRESET_TOP reset_top vcm 1e9
RRESET_OUT reset_out vcm 1e9
VSTRONG strong_oa sig 0
XSTRONG vdda 0 strong_top vcm vcm vcm strong_oa vcm shadow vcm off on off on off on on off off on holdsw
RSTRONG_TOP strong_top vcm 1e9
VWEAK weak_oa sig 0
XWEAK vdda 0 weak_top vcm vcm vcm weak_oa vcm shadow vcm off on off on on off off on off on holdsw
RWEAK_TOP weak_top vcm 1e9
VTIE tie_p sig 0
XTIE vdda 0 tie_top vcm vcm vcm tie_oa vcm tie_p shadow off on off on off on off on on off holdsw
RTIE_TOP tie_top vcm 1e9
RTIE_OA tie_oa vcm 1e9

* CMFB SHARE SWITCH
* the p side's high refresh cap onto OUTP, share phase on
XSHARE vdda 0 shadow vcm share_cmfb vcm vrefh vrefl on off off on off cmfb
VSHARE sig xshare.top_p_high 0
RSHARE_CMFB share_cmfb vcm 1e9

* COMPARATOR INPUT SWITCH
* auto-zero on: the first stage's output held by a source, the input node swept
XCMP vdda 0 vcm vcm on off on off cmp_bias cmp_out comparator
ICMP_BIAS cmp_bias 0 1u
VAZ_NODE sig xcmp.input_p 0
ECMP_FIRST xcmp.first_n 0 shadow 0 1

* DRIVERS
* OUT held 10 mV from the reference it selects
VHIGH_OUT high_out 0 1.23
XHIGH vdda 0 vrefh vrefl on on off off high_out driver
VLOW_OUT low_out 0 0.37
XLOW vdda 0 vrefh vrefl off on off off low_out driver

.control
set num_threads=1

* LEVELS
op
print v(xcmp.first_n) v(xcmp.input_zero) v(xshare.bottom)

dc vsig 0.4 1.2 0.01
let r_flip = 0.01/abs(i(vflip))
let r_reset = 0.01/abs(i(vreset))
let r_strong = 0.01/abs(i(vstrong))
let r_weak = 0.01/abs(i(vweak))
let r_tie = 0.01/abs(i(vtie))
let r_share = 0.01/abs(i(vshare))
let r_cmp_input = 0.01/abs(i(vaz_node))
let level = v(sig)

* signal ranges: outputs and top plates 0.40..1.20 V, summing nodes and the CMFB's share 0.60..1.00 V,
* the comparator's auto-zero node 0.60..1.20 V
let outer = level ge 0.395
let inner = (level ge 0.595) & (level le 1.005)
let upper = level ge 0.595
let flip_kohm = vecmax(r_flip*outer)/1e3
let reset_kohm = vecmax(r_reset*inner)/1e3
let strong_kohm = vecmax(r_strong*outer)/1e3
let weak_kohm = vecmax(r_weak*outer)/1e3
let tie_kohm = vecmax(r_tie*outer)/1e3
let share_kohm = vecmax(r_share*inner)/1e3
let cmp_input_kohm = vecmax(r_cmp_input*upper)/1e3
let flip_worst_v = vecmax(level*(r_flip*outer ge vecmax(r_flip*outer)))
print flip_kohm flip_worst_v reset_kohm strong_kohm weak_kohm tie_kohm share_kohm cmp_input_kohm
* every 0.1 V, for the record
foreach at 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  meas dc rf find r_flip at=$at
  meas dc rs find r_strong at=$at
  echo level $at V: flip $&rf Ohm, strong $&rs Ohm
end

op
let high_kohm = (1.24 - 1.23)/abs(i(vhigh_out))/1e3
let low_kohm = (0.37 - 0.36)/abs(i(vlow_out))/1e3
print high_kohm low_kohm
.endc
.end
