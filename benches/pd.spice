* analog supply current in power-down, from a transient
.include $ROOT/analog/yucca_dac.spice

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh 0 1.24
VREFL refl 0 0.36
RREFH refh vrefh 100
RREFL refl vrefl 100

* CONTROLS
* the logic holds every analog-side pin low in power-down; the clock keeps running
VPD pd_s 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 0 2n 2n 0.498u 1u)
RPD pd_s pd 200
RCLK clk_s clk 200
VCONV conv 0 0
VKEEP keep 0 0
VDRV drven 0 0
VBITP bitp 0 0
VBITN bitn 0 0
VAZ az 0 0
VLATCH latch 0 0
VBUSY busy 0 0

* MACRO AND LOADS
XDAC vdda 0 vrefh vrefl outp outn pd clk bitp bitn drven conv keep az latch busy cmp yucca_dac
CLP outp 0 5p
CLN outn 0 5p

* no bypass: with it the current moved by 1.7 % with the order in which the amplifier's extraction
* lists its caps, which changes with every extraction; without, by 3 ppm, at 1.1 times the time
* (doc/failures.md)
.options klu bypass=0
* 50 ns steps: the clock's edges set the steps where the current moves; against 10 ns steps the
* average moved by 1 % at tt_1v80_27 (0.660 and 0.653 nA), at 0.6 times the time
.tran 50n 60u
.control
set num_threads=1
run
meas tran i_avg avg i(vdda) from=40u to=60u
let i_vdda_na = -i_avg*1e9
print i_vdda_na
.endc
.end
