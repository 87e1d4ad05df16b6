# Crossings of the ranges

The five locked corners pair slow transistors with high passives and fast transistors with low ones.
We also ran each block's shortest bench once at the crossings that the specification's ranges allow,
outside CI, with `make crossings` (configuration `benches/crossings.toml`, `signoff sim` at each
corner). Every analog cell was simulated from its C-only extraction (runs of commit fc3f8e2, whose
circuits are those of the CI run of c130fb4).

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_1v62_0_rclow | ss | 1.62 V | 0 C | low (the fastest RC against the slowest transistors) |
| ff_1v62_85_rchigh | ff | 1.62 V | 85 C | high (fast and hot at low supply, against the slowest RC) |
| tt_1v80_27_rchigh | tt | 1.80 V | 27 C | high |
| tt_1v80_27_rclow | tt | 1.80 V | 27 C | low |

## Results

| block (bench) | figure | ss_1v62_0_rclow | ff_1v62_85_rchigh | tt_1v80_27_rchigh | tt_1v80_27_rclow | verdict |
|---|---|---|---|---|---|---|
| bias (`bias_start`) | start-up from PD release, us (5) | 0.45 | 0.34 | 0.29 | 0.29 | met |
| bias (`bias_start`) | start-up from a supply ramp, us (5) | 1.24 | 1.12 | 1.07 | 1.07 | met |
| driver (`driver_ron`) | worst on-resistance to VREFH / VREFL over each reference +-0.1 V, kOhm (2) | 1.39 / 1.02 | 0.58 / 0.84 | 0.94 / 0.63 | 0.94 / 0.63 | met |
| RC pair (`rc_tau`) | radix r0 of each half, extracted (1.44 to 1.99) | 1.955 | **1.426** | 1.461 | 1.897 | low at ff_1v62_85_rchigh, listed |
| RC pair (`rc_tau`) | r0 with the double-counted plate cap taken out | **2.021** | 1.446 | 1.483 | 1.959 | over 2 at ss_1v62_0_rclow, listed |
| RC pair (`rc_tau`) | r0p - r0n | 0.00051 | 0.00015 | 0.00016 | 0.00046 | met |
| hold sequencer (`holdsw_seq`) | T_del, ns (150 to 250) | 181 | 286 | 273 | 166 | tracks the RC, over the window at the slow RC (`tdel_window`) |
| hold sequencer (`holdsw_seq`) | least non-overlap gap, ns | 11.2 | 7.4 | 6.6 | 6.6 | met |
| OTA (`ota_ac`) | DC gain over the swing, dB (74) | 78.4 | 74.9 | 79.0 | 79.8 | met |
| OTA (`ota_ac`) | phase margin hold / no load / reset, deg (60) | 107 / 61.1 / **57.8** | 95.5 / 68.4 / 66.8 | 93.0 / 68.5 / 66.9 | 96.4 / 66.3 / 63.8 | reset low at ss_1v62_0_rclow, listed |
| OTA (`ota_ac`) | common-mode phase margin in hold, deg (60) | 96.9 | 89.6 | 89.2 | 91.1 | met |
| comparator (`cmp_tb`) | decisions at +-0.5 mV, current while calibrating, uA | right, 5.7 | right, 5.1 | right, 4.7 | right, 6.6 | met |
| macro (`settle`) | settling to 0.5 LSB, us (2) | 0.79 | 0.92 | 0.95 | 0.69 | met |
| macro (`settle`) | summing nodes from either rail, V (0.1) | 0.30 | 0.114 | 0.28 | 0.28 | met |

The limits in brackets are the specification's rows, the architecture's budgets or the project's
own rows. The macro's `cal` and `model` were not run at the crossings in this release, and `wake`
only at ff_1v62_85_rchigh (commit 1f045bf); the other macro figures of the first item below are from
commit 9968435.

## What the crossings showed

- **The radix range is wider than the corners suggest.** The RC's time constant moves with
  temperature (514 ppm/K) and with the process corner as well as with the passives, so the
  extracted r0 spans 1.426 to 1.955 over the crossings against 1.462 to 1.872 over the locked corners.
  The top end stays under 2, which is what the drawn tau was sized for. The bottom end, at fast
  transistors, 85 C and high passives, falls under the 1.44 of the RC pair's own row, and the
  calibration there finds 1.417. The logic's search frames and its M stop at 22 steps, whose least
  weight stays under half a 12-bit LSB only down to 1.453 (the chain's own test); at 1.417 it is 0.8
  of a 12-bit LSB (at the locked corner ss_1v62_85, where CI's calibration finds 1.451, it is 0.51,
  from the model's copy of the logic's chain). The macro still meets the specification there. In runs
  at ff_1v62_85_rchigh on commit 9968435 with `cal` and `model` under temporary entries in this
  configuration: step error 0.027 LSB, ramp 0.25 LSB, radix 1.4167 with M = 22 (`cal`); INL 0.42
  LSB over all codes, agreement 0.003 LSB (`model`). With `wake`, which calibrates on its own, on
  commit 1f045bf (its entry in this configuration): radix 1.4172 with M = 22, wake 29.04 us, summing
  nodes 0.106 V from the rails (the same margin on the logic of commit 65e61f4, whose three-cycle
  wake delay took the wake to 30.04 us).
  Tried: search frames and M run to 24 steps (a copy of the logic with 24 in place of 22, the same
  three runs on commit 9968435, whose wake bench loaded the radix): INL falls to 0.34 LSB, but each
  step adds a cycle to the wake frame, and the wake took 31.3 us with the radix 1.417 (M = 24) and
  30.3 us with 1.426 (M = 23), over the 30 us row;
  the calibration took 1.03 ms instead of 0.96. A smaller tau would lift the bottom end only by
  pushing the top one (1.955 at ss_1v62_0_rclow) past 2, where the weights leave gaps: a change of
  tau scales ln r0 at both ends alike, and over the crossings ln r0 runs from 0.349 to 0.670, a ratio
  of 1.92, while 22 steps and r0 under 2 allow 0.374 to 0.693, a ratio of 1.85.
  So the 22-step logic stays, and the case is listed in `signoff/pending` (`crossing_radix_low`)
  with these figures.
- **The reset loop's phase margin misses at ss_1v62_0_rclow**: 57.8 deg with the real reset
  switches (60.6 with the ideal 2 kOhm the bench used before), where the 0.6 pF MIM compensation caps
  are low. Widening the reset switches further raises the hold droop at ff_1v98_85 (their junctions);
  listed in `signoff/pending` (`crossing_reset_margin`).
- **The top end of the radix may cross 2 on silicon.** The extraction counts 22.7 fF between each MIM
  unit's plates that the kit's device already holds (`mim_plate_cap`); with it taken out, r0 at
  ss_1v62_0_rclow is 2.021, where a relaxation stream's weights leave gaps of about 2^N (r0-2)/r0, 1 %
  of the top weight. Listed in `signoff/pending` (`crossing_radix_high`).
- T_del follows the RC by design (it is timed by the same res_high_po and MIM), so its 286 ns at the
  slow RC crossing keeps T_del/tau where the corners have it.
