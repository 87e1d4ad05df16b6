* relaxation RC pair: radix of each half from a two-cycle step, driven in opposite directions as in a frame
VBOTP botp 0 0.8
VBOTN botn 0 0.8
VSRCP srcp 0 pwl(0 0.8 1u 0.8 1.002u 1.24)
VSRCN srcn 0 pwl(0 0.8 1u 0.8 1.002u 0.36)
* driver on-resistance
RDRVP srcp drvp 1k
RDRVN srcn drvn 1k
X1 0 drvp topp botp drvn topn botn rc_pair
.tran 2n 3.2u
.control
save v(topp) v(topn)
run
meas tran vp1 find v(topp) at=2.002u
meas tran vp2 find v(topp) at=3.002u
meas tran vn1 find v(topn) at=2.002u
meas tran vn2 find v(topn) at=3.002u
let r0p = (1 - (vp1 - 0.8)/0.44)/(1 - (vp2 - 0.8)/0.44)
let r0n = (1 - (0.8 - vn1)/0.44)/(1 - (0.8 - vn2)/0.44)
let radix_diff = r0p - r0n
* r0 and tau_us once a half (p, then n)
let r0 = r0p
let tau_us = 1/ln(r0)
print r0 tau_us
let r0 = r0n
let tau_us = 1/ln(r0)
print r0 tau_us
let taup_us = 1/ln(r0p)
let taun_us = 1/ln(r0n)
print r0p r0n radix_diff taup_us taun_us
.endc
.end
