# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures
come from `signoff sim` runs of the bench named, on the schematics of that moment, except where the
CI run on commit 543b194 is named.

## Hold switches and sequencer

- **Flip and output-switch gates decoded the wrong phase.** The first netlist built each enable as a
  compound gate on the inverted phases, which computed pdb & (holdb | initb) instead of
  pdb & (hold | init). Fix: a NAND of the inverted phases gives hold | init, then a NAND with pdb and an
  inverter (seen in `holdsw_seq` before any frame ran).
- **T_del spread too wide.** With an hvt pfet in the first threshold inverter, the trip point fell at the
  cold, slow corner and T_del ran from 139 to 266 ns. Fix: a regular-Vt pfet of L = 0.35 um balanced
  against the nfet; T_del now tracks the RC and runs 146 to 254 ns (`holdsw_seq`, five corners).
- **Non-overlap gap vanished at ff_1v98_0.** Delay inverters of L = 1 um left 0.02 ns between the reset
  opening and the flip closing. Fix: L = 2 um delay inverters, 3 to 7 ns gap over corners.
- **Frame-start glitch on the loads.** Output switches of 4/0.15 (n) and 8/0.35 (p) dumped about 0.9 mV of
  differential channel charge on the loads whenever a frame opened them (`droop` at ff_1v98_85). Fix:
  half the width; the glitch was then about 0.47 mV (see the lvt change below for today's sizes).

## Driver

- **Bit-dependent on-resistance.** The first VREFL nfet (1/0.15) and VREFH pfet (6/0.15) differed by up
  to 0.8 kOhm at ss_1v62_85, which makes tau depend on the bit (8e-4 of R). Fix: 12/0.15 pfet and
  2/0.15 nfet, both near 0.6 kOhm, at most 0.29 kOhm apart over corners (`driver_ron`).

## Output switches and the summing nodes

- **Full-scale flip kicked a summing node to 0.09 V.** At the flip the 5 pF load, still at the old
  value, drags the amplifier's output (the top plate behind it) by the whole step, and the summing node
  follows through C (`settle` at tt_1v80_27, within 0.1 V of the rail). Fix: the loads join through
  60 kOhm first, which holds the amplifier's output within a few tenths of a volt of its target, and
  the strong switch closes 0.2 to 0.3 us later (`holdsw_seq`) on the remainder. The summing
  nodes now stay 0.43 V or more from either rail while they hold charge (`settle`, five corners).

- **Held codes 5 and 14 LSB off at ss_1v62_0.** At 1.62 V and 0 C a transmission gate of regular-Vt
  devices barely conducts near 0.9 to 1.0 V (body effect on both devices), so the output switches left
  the loads short of the amplifier's output 6 us after the flip, and the reset switches added a
  signal-dependent resistance of about 200 kOhm to the relaxation (`cal` at ss_1v62_0, ramp codes 292
  and 731; reproduced at a fixed radix from stored bit patterns). Fix: lvt devices in the reset and
  output switches. The flip switches stay regular-Vt: with lvt, their off leakage at ff_1v98_85 raised
  the sampled noise at the caps from 74 to 174 uV (`hold_noise`).
- **Frame-start glitch grew to 0.9 mV with lvt output switches.** Fix: half the strong switch's width
  (1/0.15 n, 2/0.35 p); the glitch was then 0.26 to 0.38 LSB over corners (`frame_glitch_lsb`),
  settling 0.57 to 0.96 us.
- **Every refresh kicked the floating loads by up to 0.38 LSB.** The strong switch's channel charge
  depends on the level it passes (the pfet carries most of it at 1.2 V, the nfet at 0.4 V), so the two
  loads took unequal charge when a frame opened them. Fix: half-size dummies on the load side of the
  strong switch and of the weak pfet, on the opposite phase; the kick is -0.05 LSB at ff_1v98_85
  (`droop`) and at most 0.08 LSB extracted at every corner (`holdsw_kick` in the hold switches' own
  configuration, 0.30 LSB there without the dummies).

## Common-mode feedback

- **A share phase at the frame's first edge kicked the held loads by 13 mV.** CONV rises on the clock's
  rising edge, and the first share, with CLK high, put the refresh caps (at VREFH and VREFL) on the
  outputs while the output switches were still closed; in calibration this moved V_A after auto-zero.
  Fix: the share phase runs while CLK is low, so the first share comes half a cycle after the switches
  open (`wake`, refresh frame at 276.5 us, and `droop`).
- **Wake sent the common mode to VDDA.** In power-down the CMFB node drifts to VSSA, and on release the
  sinks stay off while the sources start. Fix: a preset switch holds CMFB on the replica level VBCM from
  power-down until the first bit cycle. Holding it through the whole wake frame instead left the
  output common mode 85 mV low (replica error) through the following hold, with one output at 0.31 V,
  so it is released at the first DRVEN and the refresh takes over for the frame's bits.
- **Summing nodes at -0.31 V after power-down release** (`wake` at ss_1v62_85, CI run on commit
  543b194). In power-down the caps kept their last charge and the summing nodes drifted to 0.06 V;
  at release the sources came up before the sinks, so the amplifier's outputs sat at VDDA when the
  wake frame closed the flip switches, and each cap's leftover voltage pushed its summing node below
  ground as the outputs came down. Fix: in power-down the flip and reset switches close and the
  drivers hold VREFL on the top plates, so each cap has both plates on one node and the summing nodes
  sit at VREFL; the lowest summing node after release is now 0.23 V and the highest 1.14 V
  (`wake`, ss_1v62_85), and the rail-margin row counts the whole run after each release.

## Amplifier

- **Slow start after power-down.** Bias branches of 0.25 uA charged the 5 pF gates of the tail and the
  sources in about 8 us, so the wake frame converted with a dead amplifier. Fix: 2 uA in the tail and
  source diode branches and 1 uA in the cascode and replica branches; the amplifier is up about 2 us
  after PD falls (amplifier current 45 uA at typical, against a 40 uA budget).
- **Reset phase margin read 70 deg when it was 53 deg.** A voltage injected at the gate misreads the loop
  where the summing node's impedance is comparable. Fix: Tian's two-run probe, confirmed by a step
  response.
- **Folded-node pole near 64 MHz** (Cgs of the pfet cascode) left 53 deg in reset. Fix: 1 um cascode
  fingers and 0.2 pF MIM on each output.
- **Mirror ratios off through the kit's width bins.** Fingers of different widths in one mirror family
  gave large current-ratio errors. Fix: one finger width a family, nf sets the ratio.
- **Gain near 51 dB with lvt current sources** (four times the output conductance at 0.2 V). Fix:
  regular-Vt pfet sources.
- **Gain 68.8 dB at ff_1v98_85** from 0.31 V across the sinks (drop device L = 16). Fix: L = 10.

## Bias and comparator

- **Loads drooped 0.66 LSB over a frame at ss_1v62_85 (0.30 at ff_1v98_85).** While the comparator was
  disabled its input nodes floated; the input caps carried OUTP's rise past VDDA (2.15 V), the nodes
  leaked through the auto-zero switches' junctions and minimum-length pfets, and the caps passed the
  drift back to the floating loads during each frame (`droop`). Fix: the input switches stay closed
  while the comparator is disabled, a pfet holds the first stage's outputs (and so the input nodes) on
  VDDA, and the auto-zero pfets are 0.35 um long; the load droop is now 0.011 LSB at ff_1v98_85.

- **Comparator drew 0.83 uA when disabled at ss_1v62_0.** Drain-side enable switches had about 1 V of
  drive. Fix: source-side switches.
- **Systematic offset of 73 uV.** The SR latch loaded the StrongARM's two outputs differently with its
  state. Fix: equal inverter buffers on both outputs.
- **Offset sigma 0.38 mV and 179 uV of input kT/C with one auto-zeroed stage.** Fix: a second auto-zeroed
  stage behind coupling caps, released 1.4 to 2.9 us after AZ falls.

## Logic

- **A refresh frame could start on the edge PD was seen falling**, ahead of the wake frame, so the loads
  saw a normal frame with the amplifier off (found in a digital-only ngspice run). Fix: the wake frame
  takes that edge.
- **Stock synthesis stalled on a 24 x 20 multiplier.** Fix: two exact 24 x 10 halves; 4,131 sky130hd
  cells.

## Simulation

- **Held codes moved by up to 3.8 LSB with the simulator's default accuracy.** reltol = 1e-3 lets each
  Newton step stop within about 1 mV, and 50 ns steps added truncation error. Fix: reltol = 1e-4 for
  every bench and 20 ns steps in the long ones; a ramp at a fixed radix then agrees with 5 ns steps
  within 0.03 LSB (0.17 LSB INL at typical).
- **ngspice's d_cosim shim garbles output bits from 31 up** (a 32-bit mask). Fix: the build copies the
  shim with 64-bit masks under build/cosim before vlnggen runs.
