* held differential output noise at midscale and over the flip switches' range (estimate: .noise of the hold configuration at its held operating point plus sampled terms)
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
.nodeset v(xdac.xseq.armed)={vdd} v(xdac.xseq.armedb)=0

* held charge
* Each cap holds the voltage of the held code: a noiseless source behind an inductor of 1e14 H across
* it sets that at DC and is open from far below 1 Hz. A resistor there lost to the junctions' gmin.
LFP xdac.topp heldp 1e14
VFP heldp xdac.sumn 0
LFN xdac.topn heldn 1e14
VFN heldn xdac.sump 0

* held common mode
* In hold the CMFB node keeps the charge of the last refresh and has no DC path, so without this gmin
* sets it and the amplifier sits at the rail. A noiseless loop closed at DC through 1e16 H, open from
* far below 1 Hz, puts the output common mode on the references' mean, as the refresh does.
ECMH cmh 0 value={v(xdac.vbcm) + 100*(v(outp) + v(outn) - v(vrefh) - v(vrefl))/2}
LCMH cmh xdac.cmfb 1e16

* SAMPLING CONFIGURATION
* the instant before the sample: reset closed, both drivers at VREFL
XRST vdda 0 vrefh vrefl routp routn pd clk bitp bitn on on keep az latch busy rcmp yucca_dac
CRLP routp 0 5p
CRLN routn 0 5p
ECMR cmr 0 value={v(xrst.vbcm) + 100*(v(xrst.oap) + v(xrst.oan) - v(vrefh) - v(vrefl))/2}
LCMR cmr xrst.cmfb 1e16

* the held charge is each cap's voltage at the sample; a noiseless probe sums it differentially
ECAP capdiff 0 value={v(xrst.topp) - v(xrst.sumn) - v(xrst.topn) + v(xrst.sump)}

* RELAXATION CAPS ALONE
* the RC pair driven low, bottom plates grounded: one half's kT/C at rctop
XRC 0 0 rctop 0 0 rctopn 0 rc_pair

.control
set num_threads=1
set bad = 0

* SAMPLED TERMS
* the same at every code: the top plates sit at VREFL and the summing nodes on the reset loop
op
let vcm = (v(vrefh) + v(vrefl))/2
set vcm = $&vcm
let sample_cm_mv = 1000*((v(xrst.oap) + v(xrst.oan))/2 - vcm)
let sample_sum_mv = 1000*((v(xrst.sump) + v(xrst.sumn))/2 - vcm)
print v(xrst.oap) v(xrst.oan) v(xrst.sump) v(xrst.sumn) v(xrst.cmfb) sample_cm_mv sample_sum_mv
if abs(sample_cm_mv) > 20 | abs(sample_sum_mv) > 20
  set bad = 1
end
noise v(capdiff) vrefh dec 10 1 10g
set sample_uv = $&onoise_total
noise v(rctop) vrefh dec 10 1 10g
set cap_uv = $&onoise_total
destroy all
let sample_uv = $sample_uv*1e6
let ktc_uv = sqrt(2)*$cap_uv*1e6
let reset_sample_uv = sqrt(max(sample_uv^2 - ktc_uv^2, 0))
set sample_uv = $&sample_uv
set ktc_uv = $&ktc_uv
set reset_sample_uv = $&reset_sample_uv

* HELD CODES
* midscale, then codes that put OUTP (and, mirrored, OUTN) across 0.85..1.05 V
set noise_worst_uvrms = 0
set worst_code = -1
foreach code 512 576 640 704 768 832 447 383 319 255 191
  let half = ($code - 511.5)*0.8/1024
  set half = $&half
  alter vfp dc = $half
  alter vfn dc = -$half
  op
  let hold_cm_mv = 1000*((v(outp) + v(outn))/2 - $vcm)
  let hold_diff_mv = 1000*(v(outp) - v(outn))
  let hold_sum_v = (v(xdac.sump) + v(xdac.sumn))/2
  print v(outp) v(outn) v(xdac.sump) v(xdac.sumn) v(xdac.cmfb) hold_cm_mv hold_diff_mv
  if abs(hold_cm_mv) > 20 | abs(hold_diff_mv - 2000*$half) > 20 | hold_sum_v < 0.1 | hold_sum_v > v(vdda) - 0.1
    set bad = 1
  end
  noise v(outp,outn) vrefh dec 10 1 1meg
  set hold_uv = $&onoise_total
  noise v(outp,outn) vrefh dec 10 1 10g
  set load_uv = $&onoise_total
  destroy all
* each cap's sample holds its relaxation kT/C and the summing node's noise in reset; the loads hold
* their own sample through a frame, at most 23.3 us of each 768 us refresh period
  let hold_uv = $hold_uv*1e6
  let load_sample_uv = sqrt(23.3/768)*$load_uv*1e6
  let total_uv = sqrt(hold_uv^2 + $sample_uv^2 + load_sample_uv^2)
  echo code $code: hold $&hold_uv uV, loads' sample $&load_sample_uv uV, total $&total_uv uVrms
  if $code = 512
    set noise_uvrms = $&total_uv
    set mid_hold_uv = $&hold_uv
    set mid_load_uv = $&load_sample_uv
  end
  if total_uv > $noise_worst_uvrms
    set noise_worst_uvrms = $&total_uv
    set worst_code = $code
  end
end

* a level off its held point voids every figure
if $bad
  echo hold_noise: an operating point is off its held level, no figure
else
  echo hold_uv = $mid_hold_uv
  echo ktc_uv = $ktc_uv
  echo reset_sample_uv = $reset_sample_uv
  echo sample_uv = $sample_uv
  echo load_sample_uv = $mid_load_uv
  echo noise_uvrms = $noise_uvrms
  echo noise_worst_uvrms = $noise_worst_uvrms
  echo worst_code = $worst_code
end
.endc
.end
