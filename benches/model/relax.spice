* model fit: both relaxation halves in the analog top through stored frames, the comparator idle
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROJECT_ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* FRAMES
* relax_frames.txt (written by model/fit.py): time, pd, conv, drven, keep, bitp, bitn at VDDD levels;
* a wake frame first, then the frames that the fit reads. Every control changes on the clock's rising
* edge, as the logic's outputs do
VCLK clk_s 0 pulse(0 {vddd} 0 2n 2n 0.498u 1u)
RCLK clk_s clk 200
AFRAMES [pd_s conv_s drven_s keep_s bitp_s bitn_s] frames
.model frames filesource (file="relax_frames.txt" amploffset=[0 0 0 0 0 0] amplscale=[1 1 1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
RPD pd_s pd 200
RCONV conv_s conv 200
RDRV drven_s drven 200
RKEEP keep_s keep 200
RBITP bitp_s bitp 200
RBITN bitn_s bitn 200
VAZ az 0 0
VLATCH latch 0 0
VBUSY busy 0 0

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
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

* chgtol=1e-13, as in cal: 0.62 times the timepoints; at tt_1v80_27 the fitted INL and step error
* moved by 0.0001 and 0.0005 LSB against the default
.options klu chgtol=1e-13
.tran 10n FRAMES_END 0 10n
.control
set num_threads=1
save v(xdac.topp) v(xdac.sumn) v(xdac.topn) v(xdac.sump) v(xdac.rst) v(xdac.tdel) v(conv)
run
* the simulator's own time points, not a linearized grid: at the edges of T_del and the reset they
* are far finer than the 10 ns bound, so model/relax_fit.py times T_del and reads each sample at the
* reset's opening, ahead of the flip's swing
let cap_p = v(xdac.topp) - v(xdac.sumn)
let cap_n = v(xdac.topn) - v(xdac.sump)
set wr_singlescale
set wr_vecnames
wrdata relax_wave.txt cap_p cap_n v(xdac.rst) v(xdac.tdel) v(conv)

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
