* output offset before trim: the line through held codes 0 and 1023 at code 511.5, stored bit patterns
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

* 20 ns steps: settle's 5 ns steps resolve the step's settling, which this figure does not use;
* at tt the two agree within 0.1 mV
.tran 20n 54u
.control
set num_threads=1
save v(outp) v(outn)
run
let vdiff = v(outp) - v(outn)
meas tran v_start find vdiff at=27u
meas tran v_final find vdiff at=53u
let offset_mv = (v_final + v_start)/2*1e3
print offset_mv
.endc
.end
