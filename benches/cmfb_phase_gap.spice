CMFB phase generator: non-overlap of the refresh and share phases through a frame, switches as load
.include $ROOT/analog/cmfb.spice

* SUPPLIES, REFERENCES AND THE SWITCHES' NODES
vdda vdda 0 {vdd}
vrefh refh 0 1.24
vrefl refl 0 0.36
voutp outp 0 0.8
voutn outn 0 0.8
vbcm vbcm 0 0.8

* LOGIC
* PD until 2 us (wake preset), then a frame of five cycles: CONV for five, DRVEN for the last four
vclk clk 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vpd pd 0 pwl(0 {vdd} 2.05u {vdd} 2.052u 0)
vconv conv 0 pwl(0 0 3.05u 0 3.052u {vdd} 8.05u {vdd} 8.052u 0)
vdrven drven 0 pwl(0 0 4.05u 0 4.052u {vdd} 8.05u {vdd} 8.052u 0)

xphase vdda 0 clk conv drven pd refresh_b refresh_late share_b share_late preset cmfb_phase
xcmfb vdda 0 outp outn cmfb vbcm refh refl refresh_b refresh_late share_b share_late preset cmfb
* the sense node on its replica level through the preset switch, and held there by a large resistor
rcmfb cmfb vbcm 10Meg

.csparam vh = {vdd/2}
.csparam vd = {vdd}
.control
tran 0.1n 10u

* OPERATING POINT
* idle after the wake release, before the frame: refresh closed, share open, preset closed; a level
* more than a tenth of the supply off its rail fails the figure below
meas tran op_refresh_b find v(refresh_b) at=2.8u
meas tran op_refresh_late find v(refresh_late) at=2.8u
meas tran op_share_b find v(share_b) at=2.8u
meas tran op_share_late find v(share_late) at=2.8u
meas tran op_preset find v(preset) at=2.8u
let op_error_v = max(max(op_refresh_b, vd - op_refresh_late), max(max(vd - op_share_b, op_share_late), vd - op_preset))
print op_error_v

* GAPS
* share closes five times; each gap runs from the later of the opening phase's two gates to the
* earlier of the closing phase's: refresh to share, then share back to refresh. A failed measure keeps
* the zero set before it, so an edge that never comes makes the figure -1000
let gap_min_ns = 1e3
let k = 1
while k <= 5
  let t_rb_open = 0
  let t_rl_open = 0
  let t_sb_close = 0
  let t_sl_close = 0
  let t_sb_open = 0
  let t_sl_open = 0
  let t_rb_close = 0
  let t_rl_close = 0
  meas tran t_rb_open when v(refresh_b)=$&vh rise=$&k
  meas tran t_rl_open when v(refresh_late)=$&vh fall=$&k
  meas tran t_sb_close when v(share_b)=$&vh fall=$&k
  meas tran t_sl_close when v(share_late)=$&vh rise=$&k
  meas tran t_sb_open when v(share_b)=$&vh rise=$&k
  meas tran t_sl_open when v(share_late)=$&vh fall=$&k
  meas tran t_rb_close when v(refresh_b)=$&vh fall=$&k
  meas tran t_rl_close when v(refresh_late)=$&vh rise=$&k
  let found = t_rb_open * t_rl_open * t_sb_close * t_sl_close * t_sb_open * t_sl_open * t_rb_close * t_rl_close
  if found = 0
    echo "cycle $&k: an edge is missing"
    let gap_min_ns = -1e3
  else
    let gap_rs_ns = (min(t_sb_close, t_sl_close) - max(t_rb_open, t_rl_open)) * 1e9
    let gap_sr_ns = (min(t_rb_close, t_rl_close) - max(t_sb_open, t_sl_open)) * 1e9
    echo "cycle $&k: refresh to share $&gap_rs_ns ns, share to refresh $&gap_sr_ns ns"
    if gap_rs_ns < gap_min_ns
      let gap_min_ns = gap_rs_ns
    end
    if gap_sr_ns < gap_min_ns
      let gap_min_ns = gap_sr_ns
    end
  end
  let k = k + 1
end
if op_error_v > 0.1 * vd
  echo "idle levels off their rails"
  let gap_min_ns = -1e3
end
print gap_min_ns
.endc
.end
