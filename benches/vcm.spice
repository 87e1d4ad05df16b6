* held common mode against the references' mean, with references moved off their usual span
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
* mean 0.75 V, where the usual references' mean is 0.80 V
VREFH refh 0 1.20
VREFL refl 0 0.30
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
.include $ROOT/benches/two_frames.spice

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

* no bypass: with it the common-mode error moved by 0.11 mV with the order in which the amplifier's
* extraction lists its caps, which changes with every extraction; without, it held to seven digits,
* at 1.3 times the time (doc/failures.md)
.options klu bypass=0
.tran 20n 52u
.control
set num_threads=1
save v(outp) v(outn) v(vrefh) v(vrefl)
run
let cm = (v(outp) + v(outn))/2
let mean = (v(vrefh) + v(vrefl))/2
meas tran cm_0 find cm at=27u
meas tran cm_1023 find cm at=51.5u
meas tran vcm_v find mean at=51.5u
let cm_err_mv = max(abs(cm_0 - vcm_v), abs(cm_1023 - vcm_v))*1e3
print vcm_v cm_0 cm_1023 cm_err_mv
.endc
.end
