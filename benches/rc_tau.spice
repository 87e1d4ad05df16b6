* relaxation RC pair: radix of each half from a two-cycle step, driven in opposite directions as in a frame
VBOTP botp 0 0.8
VBOTN botn 0 0.8
VSRCP srcp 0 pwl(0 0.8 1u 0.8 1.002u 1.24)
VSRCN srcn 0 pwl(0 0.8 1u 0.8 1.002u 0.36)
* driver on-resistance
RDRVP srcp drvp 1k
RDRVN srcn drvn 1k
X1 0 drvp topp botp drvn topn botn rc_pair

* the same pair less the plate cap that Magic's extraction counts beside each MIM unit's own: 22.7 fF
* a unit on a bare unit (make mim-unit), four units a half
RDRVP2 srcp drvp2 1k
RDRVN2 srcn drvn2 1k
X2 0 drvp2 topp2 botp drvn2 topn2 botn rc_pair
CPLATEP topp2 botp -90.9f
CPLATEN topn2 botn -90.9f
.tran 2n 3.2u
.control
save v(topp) v(topn) v(topp2) v(topn2)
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
meas tran wp1 find v(topp2) at=2.002u
meas tran wp2 find v(topp2) at=3.002u
meas tran wn1 find v(topn2) at=2.002u
meas tran wn2 find v(topn2) at=3.002u
let r0p_no_plate = (1 - (wp1 - 0.8)/0.44)/(1 - (wp2 - 0.8)/0.44)
let r0n_no_plate = (1 - (0.8 - wn1)/0.44)/(1 - (0.8 - wn2)/0.44)
print r0p_no_plate r0n_no_plate
.endc
.end
