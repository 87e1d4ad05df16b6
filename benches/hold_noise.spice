* held differential output noise at midscale (estimate: .noise of the hold configuration plus sampled terms)
.include $ROOT/analog/yucca_dac.spice
.options sparse

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24 ac 1
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
* hold: no frame, no calibration; a second copy below sits in the reset (sampling) configuration
VPD pd 0 0
VCLK clk 0 0
VCONV conv 0 0
VKEEP keep 0 0
VDRV drven 0 0
VBITP bitp 0 0
VBITN bitn 0 0
VAZ az 0 0
VLATCH latch 0 0
VBUSY busy 0 0
VON on 0 {vdd}

* HOLD CONFIGURATION
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p
* the held charge fixes the summing nodes; for the operating point a noiseless resistor across each
* cap stands in, far above the cap's impedance at 1 Hz
RFP xdac.topp xdac.sumn 1e14 noisy=0
RFN xdac.topn xdac.sump 1e14 noisy=0
.nodeset v(xdac.xseq.armed)={vdd} v(xdac.xseq.armedb)=0

* SAMPLING CONFIGURATION
* the instant before the sample: reset closed, both drivers at VREFL
XRST vdda 0 vrefh vrefl routp routn pd clk bitp bitn on on keep az latch busy rcmp yucca_dac
CRLP routp 0 5p
CRLN routn 0 5p

* the held charge is each cap's voltage at the sample; a noiseless probe sums it differentially
ECAP capdiff 0 value={v(xrst.topp) - v(xrst.sumn) - v(xrst.topn) + v(xrst.sump)}

* RELAXATION CAPS ALONE
* the RC pair driven low, bottom plates grounded: one half's kT/C at rctop
XRC 0 0 rctop 0 0 rctopn 0 rc_pair

.control
set num_threads=1
noise v(outp,outn) vrefh dec 20 1 1meg
setplot noise2
set hold_uv = $&onoise_total
noise v(outp,outn) vrefh dec 20 1 10g
setplot noise4
set load_uv = $&onoise_total
noise v(capdiff) vrefh dec 20 1 10g
setplot noise6
set sample_uv = $&onoise_total
noise v(rctop) vrefh dec 20 1 10g
setplot noise8
set cap_uv = $&onoise_total
* each cap's sample holds its relaxation kT/C and the summing node's noise in reset; the loads hold
* their own sample through a frame, at most 23.3 us of each 896 us refresh period
let hold_uv = $hold_uv*1e6
let sample_uv = $sample_uv*1e6
let ktc_uv = sqrt(2)*$cap_uv*1e6
let reset_sample_uv = sqrt(max(sample_uv^2 - ktc_uv^2, 0))
let load_sample_uv = sqrt(23.3/896)*$load_uv*1e6
let noise_uvrms = sqrt(hold_uv^2 + sample_uv^2 + load_sample_uv^2)
print hold_uv ktc_uv reset_sample_uv sample_uv load_sample_uv noise_uvrms
.endc
.end
