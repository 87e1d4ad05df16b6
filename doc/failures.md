# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures
come from `signoff sim` runs of the bench named, on the netlists of that moment (schematics, and the
drawn blocks' C-only extraction once they were drawn), except where a CI run is named.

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
- **Flip switches nearly open near 0.9 V at ss_1v62_0.** The regular-Vt pair (nfet 2/0.15, pfet
  4/0.35) has 145 kOhm at 0.85 V and 950 kOhm at 0.95 V at 1.62 V and 0 C, and in hold that resistance
  sits in series with the 2 pF cap inside the loop: the held noise reached 352 uVrms at code 704
  (`hold_noise` with its held operating point, ss_1v62_0, against 75.6 at midscale). The earlier
  decision to keep them regular-Vt rested on a noise deck whose amplifier sat at the rail (next
  section). Fix: lvt devices of the same size, 5.1 kOhm at worst over 0.40..1.20 V (`switch_ron`,
  ss_1v62_0); held noise 81.4 uVrms at the worst code there (640). Off, both gates are reversed by 0.4 V or
  more, and `droop` at ff_1v98_85 moved by under 0.002 LSB.
- **The reset loop's phase margin fell to 54 deg at ss_1v62_0 once `ota_ac` used the real reset
  switches** in place of its ideal 2 kOhm: lvt 1/0.15 and 1/0.35 have 12 kOhm at 0.8 V there, a pole
  with the summing node near the loop's 13 MHz crossover. Fix: nfet 2/0.15 and pfet 4/0.35, 62.1 deg
  at ss_1v62_0 and 64.7 to 65.1 at the other corners run (`ota_ac` on the schematic switch cell).
- **The power-down tie had the same dead zone**, 1.3 MOhm near 0.9 V at ss_1v62_0 (`switch_ron`).
  Fix: lvt, as the flip switches. The comparator's auto-zero input switches had it too: 1.06 MOhm at
  the first stage's 0.8 V at ss_1v62_0. Fix: lvt nfets (40 kOhm at the node's own 0.72 V there,
  `switch_ron`); lvt pfets as well spread the residual offset wider over the 30 mismatch samples
  (-0.160 to +0.223 mV against -0.168 to +0.145 mV with the nfets alone, `cmp_offset`).

## Driver

- **Bit-dependent on-resistance.** The first VREFL nfet (1/0.15) and VREFH pfet (6/0.15) differed by up
  to 0.8 kOhm at ss_1v62_85, which makes tau depend on the bit (8e-4 of R). Fix: 12/0.15 pfet and
  2/0.15 nfet, both near 0.6 kOhm, at most 0.29 kOhm apart over corners (`driver_ron`).
- **A last bit at VREFH came out about 0.3 mV high a half, and bowed the INL.** The model fitted a
  residue `last_high` of 0.30 and 0.31 mV (p, n) at tt_1v80_27 and 0.28 and 0.33 mV at ss_1v62_0; its
  search absorbed it into r and left INL of 0.53 and 0.67 LSB (`model`). Cause: the logic drops
  DRV_EN and BIT on the edge that starts T_del; DRV_EN took the driver's low select away at once,
  while TDEL reached it only seven gates after the edge (three in the sequencer, four in the driver).
  So a last bit at VREFH reached VREFL 1.38 ns after the edge against 0.97 ns at an edge inside the
  frame (1.97 against 1.42 ns at ss_1v62_0), the driver open for 0.60 ns between (0.92 ns), and a last
  bit at VREFL saw the driver open for 0.48 ns (0.68 ns). The later VREFL is the residue: 0.88 V for
  0.4 ns over tau 2.1 us is 0.17 mV. Measured (`benches/handover.spice`, figure `edge_diff_p_mv`: a
  last high bit less a last low one, T_del after the last edge, against the same difference for a
  bit ended by an edge inside the frame): 0.215 mV at tt_1v80_27, 0.225 mV at ss_1v62_0.
  Fix: the driver takes DRV_EN through two L = 2 inverters, so BIT alone hands a last high bit to
  VREFL through the bit's own path, as at any edge, and TDEL holds VREFL before the late enable
  leaves (by 3.0 ns at tt_1v80_27, 5.0 at ss_1v62_0, 1.95 at ff_1v98_0). The hand-over now reaches
  VREFL 0.97 ns after the edge at tt_1v80_27 (1.43 ns at ss_1v62_0), as inside the frame, with no
  open time after a low last bit; `edge_diff_p_mv` is -0.006 mV at tt_1v80_27, -0.005 at ss_1v62_0,
  0.027 at ff_1v98_0. The model's `last_high` fell to 0.083 and 0.095 mV at tt_1v80_27 (0.059 and
  0.116 at ss_1v62_0), INL to 0.375 LSB at tt_1v80_27 and 0.428 LSB at ss_1v62_0, agreement 0.050 and
  0.011 LSB. Still open: the model keeps 0.06 to 0.12 mV of `last_high` that the deck does not find as
  a hand-over unlike an edge inside the frame; with the term zeroed the INL is 0.18 LSB. After the
  fix `settle` at tt_1v80_27 settles in 0.79 us (summing margin 0.27 V) and `pd` at ff_1v98_85 draws
  6.5 nA (30 mismatch samples 6.3 to 7.5 nA).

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
- **The drawn hold switches brought the kick back to 0.31 LSB** (ff_1v98_85, against 0.078 LSB with
  the same cell as a schematic, in one short two-frame run each). The routing coupled each amplifier
  output to its load (OAP to OUTP 1.04 fF, OAP to wp 1.52 fF, which reaches the load through the
  60 kOhm resistor), and at a frame's start the outputs swing by 0.4 V towards the reset level while
  the loads float. The cell's own bench held the amplifier's side still, so it did not see this.
  Fix: the amplifier side leaves each switch on m2 into a spine between the switch columns, shielded
  from the load side by VSSA, each switch has metal on one side of its contacts only, and wp runs in
  a column of its own; 0.23 and 0.25 fF. The cell's bench now swings the amplifier's side to the reset
  level after the opening, and its kick is 0.144 LSB at most (0.346 LSB on the first drawing).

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
  sit at VREFL; the lowest summing node after release was then 0.23 V and the highest 1.14 V
  (`wake`, ss_1v62_85), and the rail-margin row counts the whole run after each release.
- **With the amplifier resized for gain, the wake carried the summing nodes to 1.59 V at ss_1v62_0**
  (1.70 V at tt_1v80_27). Its larger cascodes and sinks bring the common-mode loop up later after
  power-down, so the outputs still sat near VDDA when the wake frame closed the reset switches, and
  the summing nodes followed. Fix: the logic starts the wake frame three cycles after it sees PD low
  instead of at once; the summing nodes now stay within 0.27 to 1.31 V at ss_1v62_0 and wake takes
  25.3 us (`wake`, ss_1v62_0 and tt_1v80_27).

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
- **Gain 69.7 dB at ss_1v62_85** (CI run on commit 543b194; 74.8 to 77.9 dB elsewhere). At 1.62 V and
  85 C the 1.2 V output left the pfet cascode 0.19 V against a Vdsat of 0.12 V; its output conductance
  rose seventeenfold and that side carried 70 % of the output conductance. Lengthening the replica
  drop alone reached 70.5 dB at most, because two pfets in moderate inversion do not fit in 0.42 V.
  Fix: top cascodes in weak inversion (52 fingers of 2 um), sources of 6 um fingers at L = 1.5 with
  the same gate area, bottom cascodes and drop device at L = 4, sinks at L = 3, and 0.6 pF on each
  output for the reset margin that the larger folded node took. The least gain over the swing is now
  75.3 dB (ss_1v62_85) to 80.1 dB (`ota_ac`, five corners).
- **Long bottom cascodes slowed the wake.** 4 um by 36 fingers at L = 4 put 576 um2 of gate on the
  cascode bias, which then settled 1.5 us later after power-down. Fix: 288 um2 at the same L.
- **The slew measure read the wrong levels.** `ota_ac` timed fixed 0.68 and 0.92 V crossings while the
  output common mode moved by 40 mV in the step. Fix: 20 to 80 % of each output's own step.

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

## Layout

- **Top-plate tracks of the RC pair coupled unequally.** The first drawing put the TOPP and TOPN
  tracks 1.6 um apart beside the caps, and only the n half's top-plate runs crossed under the p track:
  12 fF between them and a radix difference of 0.0009 (`rc_tau`, extracted). Fix: tracks over the
  resistor array about 5 um apart, every unit's run under both tracks, both risers over the same
  segment; 8.6 fF and 0.00045.
- **The OTA's MIM bottom-plate contact shorted VSSA to the outputs.** The kit's cap_mim_m3_1 puts its
  m4 strip across the route that the top plate took (LVS). Fix: the top plate leaves over the MIM's
  far edge. Magic also flagged via2 under the cap and m3 within 1.34 um of it; the plate vias now sit
  in the MIM's margin and the output lines 2 um from it.
- **The OTA's output tracks were not mirrored.** Both cascode rows ran their m2 tracks in the order
  fold_p fold_n OUTP OUTN (sink_p sink_n OUTP OUTN below), so OUTP lay beside the n side's fold_n
  and sink_n and OUTN at the rows' edge: 135.3 fF on OUTP against 122.7 on OUTN, 19.0 fF of it OUTP to
  fold_n (C-only extraction, `make layouts`, commit 52f5f94). Fix: mirrored order, fold_p OUTP OUTN
  fold_n and sink_p OUTP OUTN sink_n, and both output lines to the same height: 135.6 and 134.5 fF,
  each output coupled to its own side (24.8 fF to its fold node, 12.5 to its sink).
- **The summing nodes coupled across the amplifier's inputs.** In the RC pair the BOTN and BOTP
  tracks ran side by side in m4 1.5 um apart, and three p units' m3 runs crossed under BOTN: 14.1 fF
  between them (signoff's extraction of `rc_pair`). In the OTA the INP and INN lines ran 1 um apart
  and I2's INP gate track faced I1's INN one at 0.3 um: 7.6 fF. Fix: VSSA m4 shields beside the
  units' own m4 edges and between the tracks, each p run dives to m2 at the column and passes under
  BOTN below a VSSA m3 plate; in the OTA a VSSA line between the input lines and I2's gates taken the
  other way, so that the facing tracks are both INN: 4.6 fF and 3.5 fF. What remains in the RC pair is
  between neighbouring units' bottom plates, 0.84 fF a p-n pair, five pairs, 1.2 um apart as capm.2b_a
  allows; capm.11 keeps m3 1.34 um from a cap, so no shield fits between them. `ota_ac` (ss_1v62_0)
  and `hold_noise` (tt_1v80_27) moved by under 0.7 deg and 0.01 uVrms.
- **Open: the drawn hold sequencer's T_del runs 10 to 13 % longer than its schematic's:** 162.4 to
  289.3 ns over the five corners against 147.0 to 256.2 (`holdsw_seq` in `signoff/holdseq.toml`,
  commit 1c1f4b0, drawn and schematic with its junction areas), past the 250 ns of the architecture at
  both slow corners. Causes: RD is drawn as six series bars of 35 um, whose five extra pairs of end
  contacts add about 5.9 kOhm to its 196 kOhm (the kit's 590 Ohm an end), and Magic counts an
  m4-over-m3 capacitance across each of the two MIM units beside the units' own, as on the RC pair
  (node x carries 51.7 fF to VSSA extracted, on 1 pF). The macro's `settle` (tt_1v80_27) and `droop`
  (ff_1v98_85) hold with it; listed as `tdel_window` in `signoff/pending`.
- **The merged OTA extraction counted one finger's junctions M times.** Magic's merged netlist gives
  each device one finger's ad/as/pd/ps with M = N, so OUTP's drains summed to 51.0 um2 and OUTN's to
  36.0 against 27.8 drawn for each, and VSSA to 608 against 131 um2. Fix: `layout/junctions.py` sums
  each device's areas over its fingers from an unmerged extraction, and fails unless every net's
  totals match it.
- **Magic counts an m4-over-m3 cap across each MIM unit beside the device's own plate cap**: 22.72 fF
  on a bare 15.8 um unit (`make mim-unit`), 4.5 % of the kit model's 508.8 fF. It is signoff's own
  extraction, so it stays (`mim_plate_cap` in `signoff/pending`); `rc_tau` prints r0 both ways.
- **The drawn comparator decided wrong on a +1 mV step.** The first drawing ran each auto-zero
  switch's gate track (input_zero, zero_late) beside the tracks of one side's input or coupling node
  only, and put zero_late_b's column 3.8 um from the n side's coupling-cap column: input_p took 1.29 fF
  from input_zero against 0.31 fF for input_n, coupled_p 1.42 fF from zero_late against 0.31 fF, and the
  switches' edges kicked one side; the second stage ended the hold 0.43 V apart and the +1 mV
  decision never came (`cmp_az`, extracted, tt_1v80_27). Fix: a grounded m2 shield between each
  switch's gate track and the pair it serves, each pair's tracks spanning alike either side of the
  axis so that every line crossing one crosses the other, the coupling-cap columns 8 um from any
  switch's column, the bias band's tracks spanning alike, and the latch clock's track off the decide
  nodes' (with the shields and mirrored spans alone it read +0.19 mV). The threshold is now -0.020 to
  -0.027 mV over the five corners (`cmp_az`, extracted, commit 8a0e7d3; the schematic reads
  -0.004 mV at tt_1v80_27).
- **The extracted comparator's residual offset spread twice as wide as the schematic's.** Over the 30
  mismatch samples of `cmp_offset` at tt_1v80_27 the extraction gave sigma 0.088 mV and -0.199 mV at
  worst, the schematic 0.038 mV and 0.074 mV (same split input pairs). The extracted netlist run with
  its caps kept by groups, on the same draws, moved one sample from -0.012 to -0.082 mV with only the
  caps between first_p/first_n and the switch lines: zero_b and input_zero_b ran 2 to 3 um from
  first_n's column through the first and bias bands (0.86 fF against 0.22 fF on first_p), and they
  switch at the end of auto-zero. Fix: grounded m3 lines between those columns (0.29 and 0.20 fF now)
  and a shield between the tails' tracks and the stage outputs: sigma 0.078 mV, from -0.129 to
  +0.176 mV (commit 8a0e7d3), within the 0.25 mV row. Open: on that netlist's draws, six samples read
  -0.035 0.012 0.059 0.020 -0.004 -0.027 mV with no caps, -0.082 0.012 0.082 0.020 -0.035 -0.074 with
  all, and -0.066 -0.012 0.059 0.020 -0.027 -0.066 with only the caps on coupled_p/coupled_n (0.1 to
  0.3 fF to each switch line; removing the 1 fF to the input nodes or the 10.6 fF between the two
  changed nothing).
- **The drawn bias ran 2.9 % low.** The first drawing split the 143 um degeneration bar into four
  35.75 um bars; each further pair of heads adds contact resistance that the schematic's one bar does
  not have: 69.45 kOhm against 67.88 in the corner models that signoff loads (tt). Extracted
  `bias_start` at tt_1v80_27 gave 1.938 uA to the OTA against 1.997 on the schematic. Fix: two
  71.5 um bars between the dummies; 1.977 uA (-1.0 %), start-up 0.29 us against 0.21 (the wiring's
  191 fF on the core's nodes).
- **The split VREFL switch simulated up to 15 % more on-resistance.** The first driver drawing split
  XSL (2/0.15) into two mirrored halves of w = 1 about OUT, like the pfet; the kit's models bin by
  width, and extracted `driver_ron` read 1.37 kOhm to VREFL at ss_1v62_85 against 1.20 on the
  schematic. Fix: XSL is one w = 2 finger with its drain on the OUT axis, and its path now reads as
  the schematic's at every corner; the pfet's halves of w = 6 read 0.1 to 1.9 % lower than its
  schematic (1.390 against 1.410 kOhm at ss_1v62_0, the worst figure; `signoff/driver.toml`).
- **The drawn driver's low select came 0.8 ns late.** The first drawing gave every net its own m2
  track in each channel, so each output's m3 line crossed the whole cell (15 to 27 um) and each node
  carried 7 to 10 fF of wiring; the five-gate path to lsel slowed from 1.07 to 1.88 ns after a falling
  bit, and the driver stood open for 0.59 ns at every edge from VREFH to VREFL (0.51 ns at the
  hand-over), against none on the schematic (`handover` at tt_1v80_27, run from a temporary entry).
  Fix: the S/D nets, each reaching only from its column to its m3 line, share one level beside each
  row, and the gate nets seven levels: 4 to 8.5 fF a node, 650 um2 against 1,102. The low select now
  follows a falling bit by 1.66 ns and the driver stands open for 0.43 ns in the frame and 0.38 ns at
  the hand-over; `edge_diff_p_mv` is 0.0005 mV (-0.0014 on the schematic), `resid_n_mv` 0.317
  (0.259).
- **The compact driver still raised the hand-over residue at ss_1v62_0.** After the merge of the
  drawn sequencer (commit 2be92b3), `model` at ss_1v62_0 fitted `last_high` 0.200 and 0.147 mV (p, n)
  against 0.137 and 0.087 on the schematic, and a noiseless INL of 0.394 LSB against 0.266; with the
  bias alone extracted it gave 0.285, with the driver alone 0.376. Cause: BIT's path to the low select
  crosses five gates, and bitb ran 19 um from its inverter to its load (7.3 fF): the fitted low delay
  stood 1.7 ns behind the high one, against 1.1 ns. Fix: each input inverter beside the gates it
  feeds (bitb 4.1 fF), six gate levels; noiseless INL 0.269 LSB, `last_high` 0.164 and 0.136 mV
  (commit 32eaf6b). Open: over the 100 noisy calibrations the INL there reaches 0.554 LSB (radix codes
  6045 to 6048) against 0.404 on the schematic (6045 to 6047), over the 0.5 LSB stretch row, which
  gates nothing (`signoff/pending`, inl_stretch_drawn).

## Logic

- **A refresh frame could start on the edge PD was seen falling**, ahead of the wake frame, so the loads
  saw a normal frame with the amplifier off (found in a digital-only ngspice run). Fix: the wake frame
  takes that edge.
- **Stock synthesis stalled on a 24 x 20 multiplier.** Fix: two exact 24 x 10 halves; 4,131 sky130hd
  cells.
- **Hold repair in the flow ran out of buffers.** The first constraints put the 1 ns clock uncertainty
  on hold as well as setup, so every register-to-register path missed hold by about 0.6 ns at the
  fast corner, and repair after clock-tree synthesis stopped at its buffer limit (RSZ-0060) after
  1,141 delay cells. Fix: the uncertainty applies to setup only. Hold is covered by the 5% derate of
  `flow/check.sh` and a 0.1 ns repair margin, and the flow now adds 28 hold buffers (`make flow`).
- **The routed logic drew 25.1 uA at 1 MHz**, against a budget of 10 uA, and left the active current at
  78.6 uA of its 80 uA (`active` at tt_1v80_27, calibration window). The clock tree of the stock flow
  was built of clkbuf_16 cells, which took 19.3 of the logic's 43.5 uW in the first layout. Fix:
  clkbuf_2 and clkbuf_4 for the tree, with up to 20 sinks a cluster. The logic now draws 18.4 uA and
  the macro 71.9 uA. Most of the remainder is the internal power of the 433 registers at every clock
  edge, which only clock gating in the RTL would cut.
- **The radix search was biased by about two codes and returned only odd radices.** It started at
  r = 2 and stepped by +-2048 down to +-1 (its first decision asked whether r > 2, which the design
  rules out), and it decided at V_B = V_A, where the right radix leaves one step of the pair: with
  12-bit codes that step moved r by 1.9 to 2.6 codes of 2^-12 above r0 against an ideal DAC (`make
  bits-dump`: 6023 for 1.47, 6761 for 1.65, 8071 for 1.97), the largest term of INL. Fix: a successive
  approximation over [1, 2) from 1.5 in the same twelve frames (the last decision keeps the trial or
  the code below it), with the pair taken in 14-bit codes, a quarter of a 12-bit LSB apart. The dump
  now gives 6021, 6349, 6758, 7373 and 8069 for r0 = 1.47, 1.55, 1.65, 1.80 and 1.97, and the model's
  noiseless INL fell from 0.372 to 0.203 LSB at tt_1v80_27 and from 0.426 to 0.270 at ss_1v62_0
  (`model`).
- **Each search step waited 22 cycles with the analog idle** while the next pair was translated. Fix:
  both candidates' pairs are translated during the step's frames, on the same weight chain, and the
  next frames follow the decision (67 cycles a step instead of 80; 816 cycles a calibration). Its
  cost: the multiplier now runs through the frames, so the routed logic drew 26.3 uA while
  calibrating instead of 18.4, and the active current rose to 79.5 uA of its 80 (`active`, CI run of
  c130fb4); the logic grew to 5,187 cells and 50,312 um2 (`flow`). Clock gating of the translation
  registers while the engine waits is the next step.
- **Frame B kicked the comparator while it still auto-zeroed.** The second stage releases 1.4 to
  2.9 us after AZ falls, and frame B opened the output switches one cycle after AZ. Fix: frame B
  waits four cycles after AZ.
- **Wake took 30.08 us at the slow corners**, against the 30 us row, with the radix the macro
  calibrates to there (1.45 to 1.48, so M = 22) and PD released just after a rising clock edge
  (the new `wake` deck at ss_1v62_0 and ss_1v62_85 on the logic of commit 65e61f4). The synchroniser's two
  cycles, the three-cycle wake delay and the cycle that starts the frame put the wake frame's start
  6 us after such a release, its init and 22 bits end it at 29 us, and T_del and the settling from the
  tied outputs then need 1.08 us. The bench had loaded radix 1.65 (M = 18) at every corner and
  released PD 0.3 us before an edge, which took 4.7 us off. Fix: the bench calibrates as `cal` does,
  releases PD 5 ns after an edge for each full-scale code and once 10 ns before one, and the wake
  frame starts two cycles after PD is seen low instead of three. Wake is now 29.10 us at ss_1v62_0
  (CI run of commit 1f045bf) and 29.04 us at the crossing ff_1v62_85_rchigh (30.04 before), and the
  early release, which gives the amplifier 4 us where it had 5, left the summing nodes' margin as it
  was at every corner (0.23 to 0.28 V). The bench runs 1192 us instead of 410, which took its share
  of CI from 15 to 63 core-minutes (`ci_time`).

## Model

- **The relaxation fit missed the transistor run by 1.36 LSB at tt_1v80_27, 37 C** (0.79 LSB at
  ff_1v98_0), against 0.002 to 0.03 LSB at the other corners; the T_del map came out wrong (alpha
  0.884 where e^(-T_del/tau) gives 0.914) and the model's step error missed the transistor pair's by
  0.559 LSB. Cause: the relaxation deck linearized its output to 5 ns before the fit read it. Each
  frame's sample was interpolated at the reset's falling crossing between two grid points, and the
  flip, a few ns after the opening (the cap moves from 2.5 ns on at ff_1v98_0), swings the cap by up
  to 30 mV: at 0 C the point after the crossing came before the flip, at 37 C and at ff_1v98_0 it
  came after, so the sample carried part of the swing. T_del was measured on the same grid (190 or
  195 ns, never between). The charge injection at the opening itself was not the cause: on the
  simulator's own points, readings from 5 ns before to 2 ns after the opening give the same fit
  within 3e-4 LSB. Fix: the deck writes its own time points (0.02 to 0.12 ns apart at the edges),
  the fit reads the sample at the opening on them and refuses points coarser than 0.5 ns there, the
  bits are still fitted on an even 5 ns grid, and the fit fails the bench when the fitted halves
  miss the samples by more than 0.1 LSB. After the fix (bench `model`): relax_fit_error_lsb 0.0016
  at ff_1v98_0, 0.0023 at tt_1v80_27 and 0.0023 at tt_1v80_27 37 C (alpha 0.914 there), agreement
  0.076, 0.035 and 0.032 LSB; T_del 149.42, 192.72 and 191.89 ns. Reading the sample 2.5 us into the
  hold instead, which was tried first, left 0.08 LSB at ss_1v62_0 (a code-dependent part of the flip
  that the T_del map cannot hold) and agreed worse with the transistor pair at every corner run.

## Simulation

- **The CMFB phase generator's gap bench would have passed a missing edge.** A failed measure keeps
  its last value, so in the loop over the frame's cycles a cycle whose edge never came reused the one
  before it (seen with the clock held low: five cycles printed, one real). Fix: each measure starts at
  zero and a zero time sets the figure to -1000; the hold sequencer's bench does the same.
- **Held codes moved by up to 3.8 LSB with the simulator's default accuracy.** reltol = 1e-3 lets each
  Newton step stop within about 1 mV, and 50 ns steps added truncation error. Fix: reltol = 1e-4 for
  every bench and 20 ns steps in the long ones; a ramp at a fixed radix then agrees with 5 ns steps
  within 0.03 LSB (0.17 LSB INL at typical).
- **ngspice's d_cosim shim garbles output bits from 31 up** (a 32-bit mask). Fix: the build copies the
  shim with 64-bit masks under build/cosim before vlnggen runs.
- **`cal` ran 40 minutes and more a corner** (CI run on commit 2b3e597, and 31 minutes here with KLU
  and a 100 ns step bound, under load). The step bound was not what limited it: the run took 166
  timepoints a microsecond, set by the local truncation error at every gate's edge, and 95 % of the
  time went into evaluating the transistor models. Fix: `bypass=1` (a device whose terminals have not
  moved is not evaluated again, 2.5 times faster on the same timepoints), `chgtol=1e-13` (half the
  timepoints; the ramp's codes moved by 0.05 LSB at most against the default), only the vectors that
  the measures read are saved, the run stops at the stimulus's last mark, and the stimulus loads each
  code as the previous frame ends, since the logic translates for 14 or more cycles before the next
  frame opens the loads.
- **The extracted amplifier made every macro bench four times slower.** Magic's extraction lists each
  of the amplifier's 420 fingers as a device of its own (`settle` took 390 s instead of 94 s). Fix:
  the core's make step extracts the amplifier again with parallel fingers merged (`M=N`, and `mult=N`
  so that the kit's mismatch term sees the whole device), 36 devices, and the macro's configuration
  simulates that netlist (`ota_ac` at tt_1v80_27: 79.49 dB against 79.41 dB from signoff's own
  extraction).
- **The held-droop figure changed from run to run** (0.11, 0.24 and 0.40 LSB at ff_1v98_85 for the
  same commit; one CI run failed row `hold_droop` on 0.40). Cause: `bypass=1` in `droop`: a device
  whose terminals have barely moved is not evaluated again, and the charge it should have moved is
  lost or gained on the floating summing nodes at each timepoint, a random walk of a few tenths of an
  LSB over 896 us, larger with shorter steps (0.59 LSB with a 10 ns step bound). Without bypass the
  figure holds still: 0.2247 LSB with the default tolerances, 0.2285 LSB with reltol 1e-5, vntol
  1e-8, abstol 1e-15, chgtol 1e-16 (runs of the droop deck at ff_1v98_85, here). Fix: `droop` runs
  without bypass (184 s instead of 148 s); the benches that hold a node for a frame or less keep it.
- **Figures of the `bypass=1` benches moved between clean-clone runs of the same decks** (CI runs on
  commits 1e640b9 and f6127a7: step error 0.27 and 0.20 LSB at tt_1v80_27, ramps of 0.54 and 0.48 LSB
  at ss_1v62_0, held common modes of 5.3 and 5.0 mV in `vcm`, power-down currents of 0.62 and
  0.65 nA in `pd`). Cause: Magic lists the amplifier's 196 parasitic caps in another order at every
  extraction (four extractions of the same layout gave four files, with the same devices in the same
  order and the same caps once sorted), so each clean clone loads the matrix in another order and
  rounds differently. A run repeated on one extraction gives the same figures to the last digit,
  with or without bypass; with `bypass=1`, a rounding difference decides whether a device is
  evaluated again at a timepoint, and the run then takes a path that differs by far more than the
  rounding. Fix: `settle`, `vcm`, `pd` and `wake` run without bypass, at 1.1 to 1.3 times the CPU
  time. Over three extraction orders their judged figures then moved by 0.08 ns (settling), 2.5 ns
  and 6 uV (wake time, rail margin), not in seven digits (common mode) and by 3 ppm (power-down
  current), against 8 ns, 8 ns and 0.22 mV, 0.11 mV and 1.7 % with bypass (runs below). Figures
  that no row judges move on both settings: `settle`'s step and offset by up to 95 and 44 uV without
  bypass (44 and 16 uV with it), `wake`'s wake_0_us by 18 ns on both. `cal` keeps bypass
  (next note); `active` keeps it too, for the bench's owner to decide.
- **Open: `cal`'s step error moves by 0.05 LSB with the extraction order even without bypass.** With
  bypass it read 0.18, 0.25 and 0.20 LSB on three extraction orders, without it 0.26, 0.31 and
  0.26 LSB (runs below), at 1.4 times the CPU time; the ramp moved by 0.006 and 0.004 LSB. Without
  bypass the held codes still move by up to 53 uV (v_pair_a), the order of the accuracy found for
  `reltol=1e-4` (a ramp within 0.03 LSB, 47 uV, of one with 5 ns steps, in the note on held codes
  above), and the step error takes the difference of two of them; on each extraction, bypass read
  the step error 0.05 to 0.08 LSB lower than the run without it. Done since (commit 422c54d): the
  amplifier's caps are sorted and renumbered after extraction, so every clean clone simulates one
  netlist and repeats its figures; that picks one point of the spread and does not narrow it. Still
  open: a tighter tolerance at the calibration pair.

Runs for the two notes above, all `signoff sim CONFIG BENCH --corner tt_1v80_27 --samples 0 -j 1
--out ...` on the decks of commit 5afe4c5 (`--samples 0`: the mismatch rows of `cal` and `pd` were not
run, nor any other corner). bypass 0 is the same deck with `bypass=0`; E0 is the extraction that `make layouts` made, E1 and
E2 are `layout/extract.tcl` run again on the same layout, each given to signoff through a copy of
`signoff/yucca.toml` that differs only in the deck or extraction path. CPU is user time, from
`/usr/bin/time -v`; the runs went two at a time beside other work, the first two `cal` runs
without bypass spent half their time beside two more of these runs, and the E1 `cal` run without
bypass and the E2 runs of the short benches went beside a full CI run.

| bench | bypass | extraction | figures | CPU s (wall) |
|---|---|---|---|---|
| cal | 1 | E0, twice | step_error_lsb 0.18235, ramp_err_lsb 0.40283, radix 1.60718, v_pair_a/b -198.8072/-197.5186 mV | 430, 423 (7:11, 7:04) |
| cal | 1 | E1 | 0.25377, 0.40515, 1.60718, -198.8100/-197.6340 mV | 440 (7:21) |
| cal | 1 | E2 | 0.19824, 0.40833, 1.60718, -198.8249/-197.5614 mV | 455 (7:36) |
| cal | 0 | E0, twice | 0.25863, 0.41854, 1.60718, -198.7968/-197.6285 mV | 612, 607 (10:13, 10:08) |
| cal | 0 | E1 | 0.30800, 0.41476, 1.60718, -198.7436/-197.6531 mV | 632 (10:35) |
| cal | 0 | E2 | 0.26192, 0.41616, 1.60718, -198.7936/-197.6305 mV | 608 (10:10) |
| settle | 1 | E0, twice | settle_us 0.80125, sum_margin_v 0.273165, step_v 1.613198, offset_mv -0.0918 | 44, 43 |
| settle | 1 | E1 | 0.79450, 0.273165, 1.613242, -0.1074 | 43 |
| settle | 0 | E0, twice | 0.794541, 0.272969, 1.613109, -0.1527 | 52, 55 |
| settle | 0 | E1 | 0.794466, 0.272969, 1.613149, -0.1393 | 52 |
| settle | 1 | E2 | 0.79311, 0.273157, 1.613211, -0.0948 | 52 |
| settle | 0 | E2 | 0.794479, 0.272969, 1.613204, -0.1090 | 64 |
| vcm | 1 | E0, twice | cm_err_mv 3.2502 (cm_0 0.7467498, cm_1023 0.7472103 V) | 24, 25 |
| vcm | 1 | E1 | 3.1397 (0.7470899, 0.7468603 V) | 28 |
| vcm | 1 | E2 | 3.2261 (0.7473632, 0.7467739 V) | 25 |
| vcm | 0 | E0 twice, E1, E2 | 3.0178 (0.7469822, 0.7472883 V), all four | 32, 33, 34, 31 |
| pd | 1 | E0, twice | i_vdda_na 0.6256962 | 17, 20 |
| pd | 1 | E1 | 0.6361879 | 17 |
| pd | 0 | E0, twice | 0.6435063 | 21, 19 |
| pd | 0 | E1 | 0.6435044 | 18 |
| pd | 1 | E2 | 0.6268793 | 16 |
| pd | 0 | E2 | 0.6435062 | 19 |
| wake | 1 | E0, twice | wake_us 25.11064, wake_0_us 25.11053, sum_margin_v 0.253920, v_before_0 -0.8067783 V | 131, 126 |
| wake | 1 | E1 | 25.10373, 25.09239, 0.253700, -0.8067348 V | 138 |
| wake | 0 | E0, twice | 25.11083, 25.10949, 0.254175, -0.8067801 V | 175, 171 |
| wake | 0 | E1 | 25.11094, 25.09184, 0.254172, -0.8067815 V | 172 |
| wake | 1 | E2 | 25.10258, 25.10014, 0.253900, -0.8067332 V | 142 |
| wake | 0 | E2 | 25.11334, 25.09863, 0.254169, -0.8067715 V | 181 |

- **CI took 220 core-minutes, over the 200 it may take** (clean-clone run of commit 4c0cb1e: 48 min
  29 s on 8 cores). Cause: the model bench (about 6.6 minutes a corner) runs ten times, five for its
  rows and five for its planted fault, and its two decks spent most of their time on timepoints the
  fit does not need: the relaxation deck ran seven frames at a 5 ns step bound with idle gaps of 13
  and 3 us, and the transistor pair ran at the default chgtol; `offset`, `pd` and `wake` spent a
  third of their runs in idle time or at a step bound the figure does not use. Fix: the relaxation
  deck runs with a 10 ns bound, its first fitted frame at 24 us and frames 15 us apart, both model
  decks with chgtol = 1e-13 (as `cal`); the two held frames of `settle`, `vcm` and `offset` are 5 us
  apart instead of 17 (runs end at 54, 52 and 54 us); `pd` steps at 50 ns; `wake` releases power-down
  at 110 us and holds each code 20 us less. Runs of the changed decks at tt_1v80_27 against the
  decks before (`signoff sim signoff/yucca.toml BENCH --corner tt_1v80_27`, and the decks run alone in
  copies of their run folders; user CPU seconds from `/usr/bin/time`, beside other runs):

| bench or deck | before | after | CPU s before, after |
|---|---|---|---|
| model, relaxation deck | INL 0.3720, step error 0.2890 LSB | 0.3715, 0.2878 (with the pair below: agreement 0.0350) | 178, 85 |
| model, transistor pair | step error 0.25329 LSB | 0.24973 | 161, 92 |
| model, five corners | INL 0.304 to 0.428, agreement 0.074 worst (CI of 4c0cb1e) | 0.306 to 0.426, 0.086 worst | about 2000, 1001 |
| settle | settle_us 0.79446, sum_margin_v 0.27297 (CI of 4c0cb1e) | 0.79450, 0.27297 | |
| vcm | cm_err_mv 3.0002 (CI of 4c0cb1e) | 3.0399 | |
| offset, sample 1 | offset_mv -0.1276 | -0.1277 | 42, 41 (sigma of 30: 0.0724, 0.0720 mV) |
| pd | i_vdda_na 0.6534 | 0.6602 | 22, 13 |
| wake | wake_us 25.1024, sum_margin_v 0.25418 (CI of 4c0cb1e) | 25.1038, 0.25419 | |

  chgtol = 1e-13 was also tried on `offset` (default bypass): the offset moved from -0.128 to
  -0.682 mV, so `offset` keeps the default. bypass = 1 on the pair (121 s) moved its step error by
  0.007 LSB and was not taken: the note above found bypass reading the step error low.
  Result: the clean-clone CI run of commit 788b37d took 171 core-minutes (user 169.1, system 1.6)
  and 36 minutes 3 seconds, every configuration SIGNOFF PASS; the planted faults' phase took 613 s
  instead of 1118 s. Two more clean-clone runs of the same decks took 164 core-minutes (commit
  8baeada, 33 min 38 s) and 195 (commit 7179a35, 39 min 34 s, nothing beside it): the margin under
  200 is thin, and listed (`ci_time` in `signoff/pending`).
- **The hold-noise deck computed every figure around an amplifier at the rail.** In hold the CMFB
  node has no DC path, so gmin set it: OUTP = OUTN = 1.769 V on 1.80 V at tt_1v80_27, and the sampling
  copy likewise. Fix: a DC-only loop (an E source through 1e16 H) puts the output common mode on the
  references' mean, and a source behind 1e14 H across each cap gives it the held code's voltage; a
  resistor there lost to the junctions' gmin and let the solver land on a second solution at
  ff_1v98_85. The deck prints both copies' levels and gives no figure when a common mode is more than
  20 mV off. Midscale figures 69.8 to 85.3 uVrms over the five corners (58.0 to 82.3 before).
- **`settle` passed when nothing stepped** (t_last = 0 read -46 us). Fix: no figure unless the held
  step is 1.6 V within 0.05 V.
- **`ota_ac` failed its first transient step at tt_1v80_27 once the hold switch cell replaced its
  ideal resistors.** Fix: KLU for the transient (the AC analyses keep the default solver).
- **`cal` at a 100 ns step bound moved held codes by up to a quarter LSB.** Against a 5 ns run of the
  same deck (tt_1v80_27, commit 4a9f822, each run finding radix 6580), code by code in LSB:

| code | 0 | 146 | 292 | 438 | 585 | 731 | 877 | 1023 | pair A | pair B |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 ns | -0.049 | -0.034 | +0.006 | -0.044 | -0.012 | +0.000 | +0.005 | +0.034 | +0.001 | -0.030 |
| 100 ns | -0.056 | -0.138 | -0.044 | -0.030 | +0.021 | +0.245 | +0.074 | +0.047 | -0.024 | +0.033 |

  The step error read 0.023 LSB at 5 ns, 0.008 at 20 ns and 0.079 at 100 ns; the ramp's error 0.144,
  0.154 and 0.095. The runs took 758, 483 and 518 s beside other runs: the step bound is not what
  sets `cal`'s time. Fix: `cal` and the model's transistor pair at 20 ns.
