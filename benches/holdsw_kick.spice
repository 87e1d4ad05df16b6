* hold switches: the differential kick that opening the output switches leaves on two 5 pF loads at full scale
VDD vdda 0 {vdd}

* HELD STATE
* the OTA's outputs at the swing's ends, summing nodes at VCM, flip closed, reset and tie open;
* once the output switches are open the OTA's reset pulls its outputs to 0.8 V in 0.3 us while the
* loads float, so what the OTA side couples into the loads is part of the kick
VOAP oap 0 pwl(0 1.2 1.02u 1.2 1.32u 0.8)
VOAN oan 0 pwl(0 0.4 1.02u 0.4 1.32u 0.8)
VSUMP sump 0 0.8
VSUMN sumn 0 0.8
CTOPP topp sumn 2p
CTOPN topn sump 2p
VRST rst 0 0
VRSTB rstb 0 {vdd}
VFLIP flip 0 {vdd}
VFLIPB flipb 0 0
VPD pd 0 0
VPDB pdb 0 {vdd}

* PHASE SOURCE
* hold falls at 1 us, as at a frame's start; the switch phases come through inverters of the
* sequencer's last-stage sizes: OUTB then OUTSW, and STRONG then STRONGB
VPH ph 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
XA1P outb ph vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35
XA1N outb ph 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA2P outsw outb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35
XA2N outsw outb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB1P skb ph vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35
XB1N skb ph 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2P strong skb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35
XB2N strong skb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3P strongb strong vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35
XB3N strongb strong 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SWITCHES AND LOADS
X1 vdda 0 topp topn sump sumn oap oan outp outn rst rstb flip flipb outsw outb strong strongb pd pdb holdsw
CLP outp 0 5p
CLN outn 0 5p
.ic v(outp)=1.2 v(outn)=0.4

.tran 1n 2.1u
.control
save v(outp) v(outn)
run
let lsb = 1.5625m
* before the edge, and 1 us after it (the OTA's outputs have long reached the reset level)
meas tran outp0 find v(outp) at=0.99u
meas tran outn0 find v(outn) at=0.99u
meas tran outp1 find v(outp) at=2u
meas tran outn1 find v(outn) at=2u
let kickp_mv = (outp1 - outp0)*1e3
let kickn_mv = (outn1 - outn0)*1e3
let kick_diff_lsb = ((outp1 - outn1) - (outp0 - outn0))/lsb
let kick_lsb = abs(kick_diff_lsb)
print kickp_mv kickn_mv kick_diff_lsb kick_lsb
.endc
.end
