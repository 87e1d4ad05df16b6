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
INL and DNL over all codes from the model: not yet written (the model is not built; see
`signoff/pending`).
<!-- model: end -->

## Using the macro

**Start-up and calibration.** Hold RST_N low while the supplies rise. After RST_N rises the logic
waits for PD low and for the bias to have run 8 cycles, then calibrates: twelve search steps, each a
frame of code A held, an auto-zero of the comparator on the held output, a frame of code B and a
latch, then the gain correction. BUSY is high while it runs (`cal` prints the time as `cal_us`) and
CAL_DONE rises after it. A rising edge on CAL asks for another calibration; RADIX_LOAD with a radix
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
The drift of INL with temperature comes from the model, which is not built yet (see
`signoff/pending`).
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
