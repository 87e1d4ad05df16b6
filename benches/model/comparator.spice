* model fit: comparator's residual offset after auto-zero, held through a frame, and its noise
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param step = 0

* SUPPLIES
Vsupply supply 0 {vdd}
Vbias supply vdda_bias 0

* LOGIC, AZ 2..5 US, INPUT STEP AT 35 US, LATCH 39..40 US
Ven_source en_source 0 pwl(0 0 1u 0 {1u+2n} {vdd})
Vaz_source az_source 0 pwl(0 0 2u 0 {2u+2n} {vdd} 5u {vdd} {5u+2n} 0)
Vlatch_source latch_source 0 pwl(0 0 39u 0 {39u+2n} {vdd} 40u {vdd} {40u+2n} 0)
Vpd pd 0 0
Ren en_source en 1k
Raz az_source az 1k
Rlatch latch_source latch 1k

* Breakpoints every 0.1 ns for 40 ns after LATCH rises, so the regeneration is not stepped over
Vguide guide 0 pulse(0 1 39u 0.1n 0.1n 0.1n 0.4n 100)
Rguide guide 0 1k

* HELD DAC OUTPUTS, +0.4 V AT AZ, THEN THE STEP V_B - V_A
Vinp_source inp_source 0 pwl(0 1.0 35u 1.0 {35u+100n} {1.0+step/2})
Vinn_source inn_source 0 pwl(0 0.6 35u 0.6 {35u+100n} {0.6-step/2})
Rinp inp_source inp 10k
Rinn inn_source inn 10k
Cload_p inp 0 5p
Cload_n inn 0 5p

* BIAS AND ITS OTHER LOAD
Xbias vdda_bias 0 pd ibota ibcmp bias
Xload_ota ibota ibota vdda_bias vdda_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR AND ITS LOAD
Xcmp supply 0 inp inn az latch en pd ibcmp out comparator
Cout out 0 10f

* NOISE COPY: ENABLED, AUTO-ZERO OPEN, LATCH IN RESET
Ven_static en_static 0 {vdd}
Vaz_static az_static 0 0
Vlatch_static latch_static 0 0
Vnoise_p noise_p_source 0 1.0 ac 0.5
Vnoise_n noise_n_source 0 0.6 ac -0.5
Rnoise_p noise_p_source noise_p 10k noisy=0
Rnoise_n noise_n_source noise_n 10k noisy=0
Cnoise_p noise_p 0 5p
Cnoise_n noise_n 0 5p
Xbias_static supply 0 pd ibota_static ibcmp_static bias
Xload_static ibota_static ibota_static supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp_static supply 0 noise_p noise_n az_static latch_static en_static pd ibcmp_static out_static comparator
Cout_static out_static 0 10f
* the open auto-zero switches leave both stages' inputs without a DC path; these noiseless resistors
* stand in for the stored levels and act only below 1 Hz
Rhold_p xcmp_static.input_p xcmp_static.first_n 1T noisy=0
Rhold_n xcmp_static.input_n xcmp_static.first_p 1T noisy=0
Rhold_coupled_p xcmp_static.coupled_p xcmp_static.second_n 1T noisy=0
Rhold_coupled_n xcmp_static.coupled_n xcmp_static.second_p 1T noisy=0
* kT/C reference: one coupling capacitor behind a resistor
Rsample sample 0 100k
Xsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

.csparam vdd_here = {vdd}

.control
set num_threads=1
* NOISE
* the preamp's noise taken twice (stored by the second stage, then at the decision), and the
* coupling caps' kT/C through the first stage's gain; below about 5 kHz the two samples cancel
ac dec 20 1k 100meg
let gain = abs(v(xcmp_static.second_p) - v(xcmp_static.second_n))
let first = abs(v(xcmp_static.first_p) - v(xcmp_static.first_n))
meas ac gain_dc find gain at=1k
meas ac first_gain find first at=1k
set gain_value = "$&gain_dc"
set first_value = "$&first_gain"
noise v(xcmp_static.second_p, xcmp_static.second_n) vnoise_p dec 20 5k 1g
setplot noise2
let preamp_uv = sqrt(2) * onoise_total / $gain_value * 1e6
set preamp_value = "$&preamp_uv"
noise v(sample) vnoise_p dec 20 5k 1g
setplot noise4
let sampled_uv = sqrt(2) * onoise_total / $first_value * 1e6
let cmp_noise_uv = sqrt($preamp_value^2 + sampled_uv^2)
echo "cmp_noise_uv = $&cmp_noise_uv"

* RESIDUAL OFFSET
* bisection of the step over +-8 mV, 11 decisions: 7.8 uV final interval; the search state lives in
* the const plot, because each tran opens a new plot. An offset that ends within one final interval of
* either end lies outside the range, and the deck stops with an error instead of printing the end
save v(out)
setplot const
let low = -8m
let high = 8m
let count = 0
while count lt 11
  let middle = (low + high) / 2
  alterparam step = $&middle
  reset
  tran 2n 40.5u 0 100n
  meas tran v_out find v(out) at=40u
  let decision = v_out gt vdd_here / 2
  set decided_high = "$&decision"
  setplot const
  if $decided_high eq 1
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let cmp_offset_mv = (low + high) / 2 * 1e3
if abs(cmp_offset_mv) gt 7.98
  echo "error: the comparator's offset lies outside the bisection's +-8 mV"
  quit 1
end
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc

.end
