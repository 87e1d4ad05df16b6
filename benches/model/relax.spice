* model fit: both relaxation halves through stored frames, drivers, hold sequencer and switches
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* AMPLIFIER STAND-IN
* the amplifier's outputs at VCM: in reset each summing node sits on the opposite output through its
* reset switch, and in hold each top plate on its own output through the flip switch
VOAP oap 0 0.8
VOAN oan 0 0.8

* FRAMES
* relax_frames.txt (written by model/fit.py): time, pd, conv, drven, bitp, bitn at VDDD levels; every
* control changes on the clock's rising edge, as the logic's outputs do
AFRAMES [pd_s conv_s drven_s bitp_s bitn_s] frames
.model frames filesource (file="relax_frames.txt" amploffset=[0 0 0 0 0] amplscale=[1 1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
RPD pd_s pd 200
RCONV conv_s conv 200
RDRV drven_s drven 200
RBITP bitp_s bitp 200
RBITN bitn_s bitn 200
VKEEP keep 0 0

* DRIVERS, RC PAIR, SEQUENCER AND SWITCHES
* joined as in the analog top: the p half's bottom plate on sumn, the n half's on sump
XDRVP vdda 0 vrefh vrefl bitp drven tdel pd drvp driver
XDRVN vdda 0 vrefh vrefl bitn drven tdel pd drvn driver
XRC 0 drvp topp sumn drvn topn sump rc_pair
XSEQ vdda 0 conv drven keep pd tdel rst rstb flip flipb outsw outb strong strongb pdb holdseq
XHSW vdda 0 topp topn sump sumn oap oan outp outn rst rstb flip flipb outsw outb strong strongb pd pdb holdsw
CLP outp 0 5p
CLN outn 0 5p

* CAPACITANCE OF EACH HALF
* a second pair, each drive end held by a source: at 1 kHz the resistor is nothing beside the cap,
* so the drive source carries the cap's own current and the bottom-plate source adds its parasitics
VCDP cdrvp 0 0
VCDN cdrvn 0 0
VCBP cbotp 0 dc 0.8 ac 1
VCBN cbotn 0 dc 0.8 ac 0
XCAPS 0 cdrvp ctopp cbotp cdrvn ctopn cbotn rc_pair

.options klu
.tran 5n FRAMES_END 0 5n
.control
set num_threads=1
save v(topp) v(sumn) v(topn) v(sump) v(rst) v(tdel) v(conv)
run
linearize v(topp) v(sumn) v(topn) v(sump) v(rst) v(tdel) v(conv)
let cap_p = v(topp) - v(sumn)
let cap_n = v(topn) - v(sump)
set wr_singlescale
set wr_vecnames
wrdata relax_wave.txt cap_p cap_n v(rst) v(tdel) v(conv)

save all
ac lin 1 1k 1k
let c_p_pf = abs(i(vcdp))/(2*pi*1e3)*1e12
let c_bottom_p_pf = abs(i(vcbp))/(2*pi*1e3)*1e12 - c_p_pf
echo "c_p_pf = $&c_p_pf"
echo "c_bottom_p_pf = $&c_bottom_p_pf"
alter vcbp ac = 0
alter vcbn ac = 1
ac lin 1 1k 1k
let c_n_pf = abs(i(vcdn))/(2*pi*1e3)*1e12
let c_bottom_n_pf = abs(i(vcbn))/(2*pi*1e3)*1e12 - c_n_pf
echo "c_n_pf = $&c_n_pf"
echo "c_bottom_n_pf = $&c_bottom_n_pf"
.endc
.end
