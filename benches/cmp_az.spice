comparator alone, drawn: threshold after auto-zero held through a frame, levels and decision times
.include $ROOT/analog/bias.spice

.param step = 0

* SUPPLIES
Vsupply supply 0 {vdd}
Vcmp supply vdda_cmp 0
Vbias supply vdda_bias 0

* LOGIC, AZ 2..5 US, INPUT STEP AT 35 US, LATCH 39..40 US (as in cmp_offset)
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

* HELD DAC OUTPUTS, +0.4 V AT AZ, THEN THE STEP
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
Xcmp vdda_cmp 0 inp inn az latch en pd ibcmp out comparator
Cout out 0 10f

.csparam vdd_here = {vdd}

.control
save v(out) v(latch) i(vcmp) v(ibcmp) v(xcmp.first_p) v(xcmp.first_n) v(xcmp.second_p) v(xcmp.second_n) v(xcmp.decide_n)
let half = vdd_here / 2

* LEVELS AND DECISION TIME AT +1 MV: first stage at the end of AZ, second stage at the end of the
* hold, current over the hold; OUT must rise after LATCH, or the measure fails and voids the run
alterparam step = 1m
reset
tran 2n 40.5u 0 100n
meas tran i_cmp avg i(vcmp) from=6u to=34u
meas tran v_ibias find v(ibcmp) at=34u
meas tran v_first_p find v(xcmp.first_p) at=4.9u
meas tran v_first_n find v(xcmp.first_n) at=4.9u
meas tran v_second_p find v(xcmp.second_p) at=34.9u
meas tran v_second_n find v(xcmp.second_n) at=34.9u
meas tran t_high trig v(latch) val=$&half rise=1 targ v(out) val=$&half rise=1 td=38.9u
let i_cmp_ua = i_cmp * 1e6
let decide_high_ns = t_high * 1e9
print i_cmp_ua v_ibias v_first_p v_first_n v_second_p v_second_n decide_high_ns

* AT -1 MV: the latch's n side must fall after LATCH, and OUT stay low
alterparam step = -1m
reset
tran 2n 40.5u 0 100n
meas tran t_low trig v(latch) val=$&half rise=1 targ v(xcmp.decide_n) val=$&half fall=1 td=38.9u
meas tran v_out_low find v(out) at=40u
let decide_low_ns = t_low * 1e9
print decide_low_ns v_out_low

* BISECTION OF THE STEP OVER +-1 MV, 8 DECISIONS: 7.8 UV FINAL INTERVAL (as in cmp_offset)
* Search state lives in the const plot, because each tran opens a new plot.
save v(out)
setplot const
let low = -1m
let high = 1m
let count = 0
while count lt 8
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
let offset_mv = (low + high) / 2 * 1e3
let resolution_uv = (high - low) * 1e6
print offset_mv resolution_uv
.endc

.end
