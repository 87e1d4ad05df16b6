* two held frames from stored bit patterns: code 0 converted at 5..23 us (the wake frame, output
* switches closed), code 1023 at 28..46 us
* every control changes on the clock's rising edge, as the logic's outputs do
* M = 17 bits (the count at the typical radix); code 0 is all zeros, code 1023 is taken as all ones
VPD pd_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VCLK clk_s 0 pulse(0 {vdd} 0 2n 2n 0.498u 1u)
VCONV conv_s 0 pwl(0 0 5u 0 5.002u {vdd} 23u {vdd} 23.002u 0 28u 0 28.002u {vdd} 46u {vdd} 46.002u 0)
VKEEP keep_s 0 pwl(0 0 5u 0 5.002u {vdd} 23u {vdd} 23.002u 0)
VDRV drven_s 0 pwl(0 0 6u 0 6.002u {vdd} 23u {vdd} 23.002u 0 29u 0 29.002u {vdd} 46u {vdd} 46.002u 0)
VBITP bitp_s 0 pwl(0 0 29u 0 29.002u {vdd} 46u {vdd} 46.002u 0)
VBITN bitn_s 0 pwl(0 0 6u 0 6.002u {vdd} 23u {vdd} 23.002u 0)
RPD pd_s pd 200
RCLK clk_s clk 200
RCONV conv_s conv 200
RKEEP keep_s keep 200
RDRV drven_s drven 200
RBITP bitp_s bitp 200
RBITN bitn_s bitn 200
VAZ az 0 0
VLATCH latch 0 0
VBUSY busy 0 0
