* hold sequencer: phase timing
VDD vdda 0 {vdd}
VCONV conv 0 pulse(0 {vdd} 2u 2n 2n 5u 10u)
VDRV drven 0 pulse(0 {vdd} 3u 2n 2n 4u 10u)
VKEEP keep 0 0
VPD pd 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
X1 vdda 0 conv drven keep pd tdel rst rstb flip flipb outsw outb strong strongb pdb holdseq
* the switches as the sequencer's load, their nodes biased near VCM through large resistors; where
* holdsw is a listed cell its drawn copy replaces this one
.include $ROOT/analog/holdsw.spice
X2 vdda 0 topp topn sump sumn oap oan outp outn rst rstb flip flipb outsw outb strong strongb pd pdb holdsw
RB1 topp 0 1G
RB2 topn 0 1G
RB3 sump 0 1G
RB4 sumn 0 1G
VOAP oap 0 0.8
VOAN oan 0 0.8
CL1 outp 0 5p
CL2 outn 0 5p
.tran 1n 20u
.csparam vh = {vdd/2}
.csparam vd = {vdd}
.control
run
* operating point: after the power-down release and before the first frame every phase is open; a
* level more than a tenth of the supply off its rail fails gap_min_ns
let op_error_v = 0
foreach node rst flip outsw strong tdel
  meas tran op_level find v($node) at=1.5u
  let op_error_v = max(op_error_v, op_level)
end
foreach node rstb flipb outb strongb pdb
  meas tran op_level find v($node) at=1.5u
  let op_error_v = max(op_error_v, vd - op_level)
end
print op_error_v
* a failed measure keeps the zero set here, so an edge that never comes makes gap_min_ns -1000
let t_tdel = 0
let t_gflip = 0
let t_gout = 0
let t_gopen = 0
* reset and flip are closed in power-down, so each also falls once at its release (1 us)
meas tran t_tdel trig v(conv) val=$&vh fall=1 targ v(rst) val=$&vh fall=2
meas tran t_gflip trig v(rst) val=$&vh fall=2 targ v(flip) val=$&vh rise=2
meas tran t_gout trig v(rst) val=$&vh fall=2 targ v(outsw) val=$&vh rise=1
meas tran t_gopen trig v(outsw) val=$&vh fall=1 targ v(rst) val=$&vh rise=2
meas tran t_tdrv trig v(conv) val=$&vh fall=1 targ v(tdel) val=$&vh fall=1
meas tran t_fopen trig v(drven) val=$&vh rise=1 targ v(flip) val=$&vh fall=2
meas tran t_strong trig v(outsw) val=$&vh rise=1 targ v(strong) val=$&vh rise=1
let tdel_ns = t_tdel*1e9
let gap_flip_ns = t_gflip*1e9
let gap_out_ns = t_gout*1e9
let gap_open_ns = t_gopen*1e9
let tdel_drv_ns = t_tdrv*1e9
let strong_delay_ns = t_strong*1e9
let gap_min_ns = gap_flip_ns
if gap_out_ns < gap_min_ns
  let gap_min_ns = gap_out_ns
end
if gap_open_ns < gap_min_ns
  let gap_min_ns = gap_open_ns
end
if t_tdel * t_gflip * t_gout * t_gopen = 0
  echo "an edge of the hold phases is missing"
  let gap_min_ns = -1e3
end
if op_error_v > 0.1 * vd
  echo "idle levels off their rails"
  let gap_min_ns = -1e3
end
print gap_min_ns
print tdel_ns gap_flip_ns gap_out_ns gap_open_ns tdel_drv_ns strong_delay_ns
.endc
.end
