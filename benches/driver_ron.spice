* driver on-resistance of both paths over the references' range
VDD vdda 0 {vdd}
VRH vrefh 0 1.24
VRL vrefl 0 0.36
VBIT bit 0 {vdd}
VEN en 0 {vdd}
VTD tdel 0 0
VPD pd 0 0
X1 vdda 0 vrefh vrefl bit en tdel pd out driver
* 20 uA out of OUT and then into it: Ron from the two levels, free of the solver's tolerance
IOUT out 0 20u
.control
* VREFH SELECTED (BIT high): VREFH 0.1 V either side of 1.24 V
dc VRH 1.14 1.34 0.02
alter IOUT dc = -20u
dc VRH 1.14 1.34 0.02
* VREFL SELECTED (BIT low): VREFL 0.1 V either side of 0.36 V
alter VBIT dc = 0
alter IOUT dc = 20u
dc VRL 0.26 0.46 0.02
alter IOUT dc = -20u
dc VRL 0.26 0.46 0.02
let ron_h = (dc2.v(out) - dc1.v(out)) / 40u
let ron_l = (dc4.v(out) - dc3.v(out)) / 40u

* OPERATING POINT AT THE NOMINAL REFERENCES (middle of each sweep)
* the selected switch's gate at its rail, the other's at the opposite one, OUT at the reference
let hselb_h_v = dc1.v(x1.hselb)[5]
let lsel_h_v = dc1.v(x1.lsel)[5]
let out_h_v = dc1.v(out)[5]
let hselb_l_v = dc3.v(x1.hselb)[5]
let lsel_l_v = dc3.v(x1.lsel)[5]
let out_l_v = dc3.v(out)[5]
print hselb_h_v lsel_h_v out_h_v hselb_l_v lsel_l_v out_l_v

* WORST OVER EACH RANGE
* a switch that never closes leaves OUT to the test current alone, megohms, and fails the row
let ron_h_kohm = vecmax(ron_h) / 1e3
let ron_l_kohm = vecmax(ron_l) / 1e3
let ron_kohm = ron_h_kohm
if ron_l_kohm > ron_h_kohm
  let ron_kohm = ron_l_kohm
end
* the paths' difference, both references moved alike
let ron_diff_kohm = vecmax(abs(ron_h - ron_l)) / 1e3
print ron_h_kohm ron_l_kohm ron_kohm ron_diff_kohm
.endc
.end
