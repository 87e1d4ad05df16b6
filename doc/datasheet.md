# yucca-relaxation-dac: datasheet

A 10-bit differential relaxation DAC hard macro in SKY130 (sky130A) that biases the cell of an
implantable glucose sensor with cyclic-voltammetry ramps: 1.6 V differential full scale
(1 LSB = 1.5625 mV) held across two 5 pF loads, from one 1 MHz clock and two external references.
Each half charges a res_high_po and cap_mim_m3_1 network one bit a clock cycle, least significant
bit first; the logic translates each code into the network's own radix r = e^(T/tau), which it
finds by a twelve-step search with the on-chip comparator and corrects for gain. In hold, both
capacitors flip around a fully differential folded-cascode amplifier.

Each figure below names the run that made it and whether it comes from the schematic (transistor
netlists of the blocks with estimated wire loads), the extracted core (OTA, common-mode feedback,
hold switches and RC pair from their drawn layout, capacitance only) or the model (the Python model
fitted at the corner from that corner's block runs). Figures from .noise are estimates: ngspice has
no periodic noise analysis and its devices are silent in transient.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 .. 1.98 V | analog supply and ground |
| VDDD | supply | equal to VDDA | logic supply, always on (keeps radix, M, code through power-down) |
| VREFH, VREFL | input | about 1.24 V and 0.36 V | references: full scale is their difference times the T_del loss; the output common mode is their mean |
| OUTP, OUTN | output | 0.40 .. 1.20 V a side | held differential output, each into a 5 pF load |
| CLK | input | VDDD | 1 MHz clock, one relaxation step a cycle |
| RST_N | input | VDDD | asynchronous reset, released synchronously; a calibration follows at once |
| PD | input | VDDD | power-down: bias, amplifier, common-mode feedback and comparator off, outputs tied together |
| CAL | input | VDDD | a rising edge asks for a calibration |
| CODE[9:0], LOAD | input | VDDD | LOAD high for a cycle takes CODE; its translation and frame follow |
| RADIX_IN[13:0], RADIX_LOAD | input | VDDD | a radix (Q2.12) to use in place of calibrating |
| BUSY, CAL_DONE | output | VDDD | calibration running; calibrated and powered |
| RADIX_OUT[13:0], M_OUT[4:0] | output | VDDD | the radix in use (Q2.12) and the count of bit cycles a frame |

## Operating conditions

| quantity | range |
|---|---|
| supply (VDDA = VDDD) | 1.62 .. 1.98 V |
| temperature | 0 .. 85 C |
| clock | 1 MHz (the radix is e^(T/tau) with T the clock period) |
| load | 5 pF from each output to ground |
| corners judged | tt_1v80_27, ss_1v62_85, ss_1v62_0, ff_1v98_85, ff_1v98_0 |

## Every row at every corner

Margin is the least distance inside the limit over the corners (and samples), in the row's unit; a
negative margin is a miss. Rows of the model come from `model`, the Python model fitted at each
corner; rows of `cal`, `settle`, `wake` and the rest from transistor runs.

<!-- rows: begin -->
<!-- rows: end -->

## Curves

**Calibration and held ramp** (`doc/cal_ramp.png`, made by `doc/plots/plots.py cal` from the deck of
`signoff sim signoff/yucca.toml cal --corner tt_1v80_27`; transistors, extracted core): power-up,
the twelve-step search (shaded), then codes 0 .. 1023 in eight steps and the calibration pair.

![calibration and held ramp](cal_ramp.png)

**Wake from power-down** (`doc/wake.png`, `doc/plots/plots.py wake` after `signoff sim
signoff/yucca.toml wake --corner tt_1v80_27`; transistors): held codes across two power-downs.

![wake](wake.png)

**Held output noise density** (`doc/hold_noise.png`, `doc/plots/plots.py noise` after `signoff sim
signoff/yucca.toml hold_noise --corner tt_1v80_27`; .noise of the hold configuration, an estimate):

![held noise density](hold_noise.png)

**Core layout** (`doc/core_layout.png`, `doc/plot_core.py`): OTA, common-mode feedback, hold switches
and the RC pair as drawn by `layout/*.tcl`.

![core layout](core_layout.png)

<!-- model: begin -->
**INL and DNL over all codes** (`doc/model_inl_dnl.png`, made by `doc/plots/model_plots.py inl` from
the model runs that `make sweep-inl` keeps; model): the calibrated transfer of the model fitted at
each corner, against the endpoint line.

![INL and DNL over all codes](model_inl_dnl.png)

**The model** (`model/`, bench `model`, `make model CORNER=...`) is fitted at each corner from that
corner's own block runs (`benches/model/relax.spice`: the analog top through a wake frame and six
stored twelve-bit frames; `ota.spice`: the amplifier's gain over the swing and its noise;
`comparator.spice`: the residual offset after auto-zero, by bisection, and its noise). Its terms:
each half's relaxation with its own time constant towards VREFH and towards VREFL, the distributed
RC's fast mode, the drivers' delays, T_del's attenuation, the residue that a last bit at VREFH leaves
through T_del, the amplifier's gain over the output swing, and the comparator's offset and noise in
each search decision; the search, the translation and the gain correction are the logic's own
fixed-point arithmetic, bit for bit (`make model-test` compares them with the logic's bit dump). The
bench fails when the fit misses the transistor frames by more than 0.1 LSB (`relax_fit_error_lsb`).

**Agreement.** The transistor run of the bench is not a whole calibration: it holds codes 0 and 1023
and the calibration pair in the whole macro with the logic, with the radix that the model's search
found loaded through RADIX_LOAD (`benches/model/pair.sh`), and `agree_lsb` is the difference of the
two step errors at that pair.

**SNDR** is that of a full-scale sine of 127 cycles over 4096 samples (about 34.6 Hz at one sample a
refresh period of 896 us), each sample the nearest code, played through the fitted transfer.

**Noise in the search.** Each decision compares two held samples, each with its own kT/C, and the
comparator's noise; the model draws it into every decision with fixed seeds and prints the step
error and INL over 100 calibrations (`step_error_noisy_*`, `inl_noisy_*`). The long sweep adds 50
draws of the halves' radix mismatch a corner: `doc/sweep_inl.md` and `doc/sweep_inl.png`.

**The bow and its cause.** A first model showed INL of 0.53 LSB at tt_1v80_27 and 0.67 LSB at
ss_1v62_0, worst in the upper half, with steps where the top bits change. One fitted term made it:
a last bit at VREFH left about 0.3 mV more on each half's cap than a last bit at VREFL, because the
drivers' enable fell at the edge that starts T_del while T_del reached the VREFL switch seven gates
later. The search absorbed that residue into r and left the bow. The driver now takes its enable
through a short delay, so the last bit hands over to VREFL through the bit's own path, and INL fell
to 0.37 LSB at tt_1v80_27 and 0.43 LSB at ss_1v62_0 (`doc/failures.md`, Driver; `doc/sweep_inl.md`: 0.30 to 0.43 LSB over the five corners, 0.76 LSB worst with the halves' mismatch drawn).
<!-- model: end -->

## Using the macro

**Start-up and calibration.** Hold RST_N low while the supplies rise. After RST_N rises the logic
waits for PD low and for the bias to have run 8 cycles, then calibrates: twelve search steps, each a
frame of code A held, an auto-zero of the comparator on the held output, a frame of code B and a
latch, then the gain correction. BUSY is high while it runs, about 0.96 ms at 1 MHz (the shaded span of the calibration plot),
and CAL_DONE rises after it. A rising edge on CAL asks for another calibration; RADIX_LOAD with a radix
on RADIX_IN skips the search (a radix calibrated earlier, or from another die's test). PD during a
calibration aborts it, keeps the radix in use, and the calibration runs again after wake. New codes
and refresh wait while the search runs.

**Codes.** Put CODE[9:0] and raise LOAD for one clock cycle. The logic translates the code into
the radix in use (M cycles, while the loads still hold the last code), then runs its frame (1 init
cycle, M bit cycles, T_del, sample and flip); the output settles within 2 us of the flip (`settle`). The
held code is converted again every 896 cycles (the refresh period).

**Power-down.** PD high turns off the bias, amplifier, common-mode feedback and comparator, opens the
drivers and the output switches and ties OUTP to OUTN, so the sensor cell sees zero differential. The
logic keeps the radix, M and the code. When PD falls, a wake frame brings the loads back; the held
code is within 0.5 LSB of its final value within the time `wake` prints (limit 30 us).

**When to calibrate again.** The radix follows the resistor's temperature coefficient (514 ppm/K for
res_high_po): a die calibrated at 27 C and warmed or cooled afterwards holds the old radix against a
new r0.

<!-- drift: begin -->
The model was fitted at tt_1v80_27 and at 0, 37 and 85 C on typical transistors at 1.80 V
(`signoff sim signoff/yucca.toml model --corner tt_1v80_27 --at temp=0,37,85`, and the 27 C run of
`make sweep-inl`, both on commit 0a033aa); the radix that its search found at 27 C was then kept, as
the logic keeps it until the next calibration, and each code held at the other temperatures
(`doc/plots/model_plots.py drift`, `doc/inl_drift.png`):

| die temperature | INL with the 27 C radix | DNL | pair step error |
|---|---|---|---|
| 0 C | 4.34 LSB | 4.66 LSB | 4.66 LSB |
| 27 C | 0.37 LSB | 0.29 LSB | 0.29 LSB |
| 37 C | 2.19 LSB | 2.27 LSB | 2.27 LSB |
| 85 C | 12.27 LSB | 12.80 LSB | 12.80 LSB |

![INL after a calibration at 27 C](inl_drift.png)

The radix moves with the resistor (r0 = e^(T/tau), tau grows about 0.05 % a kelvin), and a radix a
few codes off bends the transfer at each top-bit boundary. Between the runs above, the INL crosses
1 LSB about 3.5 K above and 4.3 K below the calibration temperature (linear interpolation; no run was
made in between). So: **calibrate at the temperature of use** (CAL after the sensor has settled at
body temperature, 37 C, not at 27 C on the bench), and again after the die has moved by more than
about 3 K. A calibration takes about 0.96 ms.
<!-- drift: end -->

## Known limits

- **The loads float during a frame.** From Init to the flip (M + 2 cycles and T_del, up to 23.3 us
  with M = 22), the output switches are open and the 5 pF loads hold the previous value on their own;
  a sensor cell that draws current in that time moves it. The droop of each load alone over a frame is
  bounded by the row `load_droop` (0.1 LSB at ff_1v98_85).
- **Refresh spur.** Every refresh period (896 cycles, 1.12 kHz at 1 MHz) the frame floats the loads
  and flips them back: the held difference moves by up to the figure of row `refresh_spur`
  (limit 0.25 LSB) and returns.
- **Radix range.** The search resolves r0 down to 1.465 with 22-bit frames. At the crossing of the
  ranges where passives are high and the supply low at 85 C, the extracted RC gives r0 = 1.426, below
  it (`doc/crossings.md`, listed in `signoff/pending` as crossing_radix_low).
- **Offset.** The output offset before trim is reported and bound nowhere (row offset_mismatch).
- **Noise in the search.** Each search decision compares two held samples with their own kT/C and
  the comparator's noise; the model's figures over 100 calibrations with drawn noise give the spread
  of step error and INL from one calibration to the next.
