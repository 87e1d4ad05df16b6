CMFB alone: one frame's refresh takes two 5 pF outputs from 1.0 V to the common mode that CMFB and VBCM set
.include $ROOT/analog/cmfb_phase.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefh refh_source 0 1.24
rrefh refh_source refh 100
vrefl refl_source 0 0.36
rrefl refl_source refl 100

* LOGIC
* PD until 2 us (wake preset), then one frame: CONV for 23 cycles, DRVEN for the last 22, then hold
vclk clk 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vpd pd 0 pwl(0 {vdd} 2.05u {vdd} 2.052u 0)
vconv conv 0 pwl(0 0 3.05u 0 3.052u {vdd} 26.05u {vdd} 26.052u 0)
vdrven drven 0 pwl(0 0 4.05u 0 4.052u {vdd} 26.05u {vdd} 26.052u 0)

* TRANSCONDUCTOR
* each output: a mirrored 4 uA pfet source and an nfet sink under CMFB, both at the OTA's output
* branch density (0.125 uA a 2 um finger); a diode-connected copy of the sink gives VBCM, so the
* output common mode settles near VCM = (VREFH + VREFL) / 2 = 0.8 V
iref pbias 0 4u
xmirror pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16
xsource_p outp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16
xsource_n outn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16
xsource_r vbcm pbias vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16
xsink_p outp cmfb 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
xsink_n outn cmfb 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
xsink_r vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
cload_p outp 0 5p
cload_n outn 0 5p

* CMFB
xphase vdda 0 clk conv drven pd refresh_b refresh_late share_b share_late preset cmfb_phase
xcmfb vdda 0 outp outn cmfb vbcm refh refl refresh_b refresh_late share_b share_late preset cmfb
.ic v(outp)=1.0 v(outn)=1.0

.control
tran 5n 30u
let cm = (v(outp) + v(outn)) / 2
meas tran cm_start find cm at = 2u
meas tran cm_hold find cm at = 30u
meas tran cmfb_hold find v(cmfb) at = 30u
meas tran vbcm_hold find v(vbcm) at = 30u
* the CMFB's relation is CMFB - VBCM = CM - VCM; the transconductor sets CMFB, the cell sets the rest
let cm_start_v = cm_start
let cm_hold_v = cm_hold
let cm_error_mv = (cm_hold - 0.8) * 1e3
let cmfb_shift_mv = (cmfb_hold - vbcm_hold) * 1e3
let cm_offset_mv = abs(cm_error_mv - cmfb_shift_mv)
echo "cm_start_v = $&cm_start_v"
echo "cm_hold_v = $&cm_hold_v"
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_shift_mv = $&cmfb_shift_mv"
echo "cm_offset_mv = $&cm_offset_mv"
.endc
.end
