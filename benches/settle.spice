* settling after a full-scale held step (held code 0 to held code 1023), stored bit patterns
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
.include $ROOT/benches/two_frames.spice

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

* no bypass: with it the settling time moved by 8 ns with the order in which the amplifier's
* extraction lists its caps, which changes with every extraction; without, by 0.1 ns, at 1.2 times
* the time (doc/failures.md)
.options klu bypass=0
.tran 5n 54u
.csparam vhalf = {vdd/2}
.csparam vsup = {vdd}
.control
set num_threads=1
run
let vdiff = v(outp) - v(outn)
meas tran t_flip when v(xdac.outsw)=$&vhalf rise=1 td=30u
meas tran v_final find vdiff at=53u
* the last instant the error exceeds 0.5 LSB; a step that never settles reads the run's end
let err = abs(vdiff - v_final)
let t_last = vecmax(time*(err gt 0.78125m)*(time gt t_flip))
let settle_us = (t_last - t_flip)*1e6
* the summing nodes stay at least 0.1 V from either rail over the whole run after release
let awake = time gt 1.002u
let sum_low = min(v(xdac.sump), v(xdac.sumn))
let sum_high = max(v(xdac.sump), v(xdac.sumn))
let sum_low_v = vecmin(sum_low*awake + 9*(1 - awake))
let sum_high_v = vecmax(sum_high*awake - 9*(1 - awake))
let sum_margin_v = min(sum_low_v, vsup - sum_high_v)
meas tran v_start find vdiff at=27u
let step_v = v_final - v_start
let offset_mv = (v_final + v_start)/2*1e3

* no full-scale step, no figure: a run where nothing steps would read a settling time of zero
print step_v
if abs(step_v - 1.6) gt 0.05
  echo settle: the held step is not 1.6 V within 0.05 V, no figure
else
  print settle_us sum_low_v sum_high_v sum_margin_v offset_mv
end
.endc
.end
