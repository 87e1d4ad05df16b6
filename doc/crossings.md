# Crossings of the ranges

The five locked corners pair slow transistors with high passives and fast transistors with low ones.
We also ran each block's shortest bench once at the crossings that the specification's ranges allow,
outside CI, with `make crossings` (configuration `benches/crossings.toml`, `signoff sim` at each
corner). The drawn blocks (OTA, CMFB, hold switches, RC pair) were simulated from their C-only
extraction, the rest from schematics.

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
| RC pair (`rc_tau`) | radix r0 of each half (1.44 to 1.99) | 1.955 | **1.426** | 1.461 | 1.897 | low at ff_1v62_85_rchigh, listed |
| RC pair (`rc_tau`) | r0p - r0n | 0.00049 | 0.00015 | 0.00017 | 0.00046 | met |
| hold sequencer (`holdsw_seq`) | T_del, ns (150 to 250) | 155 | 261 | 249 | 148 | tracks the RC, as intended |
| hold sequencer (`holdsw_seq`) | reset-to-flip gap, ns | 6.1 | 4.3 | 3.7 | 3.7 | met |
| OTA (`ota_ac`) | DC gain over the swing, dB (74) | 78.4 | 75.1 | 79.1 | 79.8 | met |
| OTA (`ota_ac`) | phase margin hold / no load / reset, deg (60) | 101 / 63.5 / 60.6 | 97 / 67.2 / 65.4 | 97 / 66.9 / 65.2 | 102 / 64.7 / 61.9 | met |
| OTA (`ota_ac`) | common-mode phase margin in hold, deg (60) | 92.4 | 90.0 | 90.0 | 92.1 | met |
| comparator (`cmp_tb`) | decisions at +-0.5 mV, current while calibrating, uA | right, 5.8 | right, 5.2 | right, 4.7 | right, 6.7 | met |
| macro (`settle`) | settling to 0.5 LSB, us (2) | 0.76 | 0.90 | 0.92 | see below | met |
| macro (`settle`) | summing nodes from either rail, V (0.1) | 0.29 | 0.33 | 0.27 | see below | met |

The limits in brackets are the specification's rows, the architecture's budgets or the project's
own rows. The bias and driver rows are from runs of commit 509a8cf, with both cells drawn and
simulated from their C-only extraction; the driver's bench now sweeps each reference 0.1 V either side
of its nominal level and reports the worst (the earlier table read one point, 0.65 / 0.56 kOhm at
tt_1v80_27). The tt_1v80_27_rclow `settle` run had not finished when this table was written.

## What the crossings showed

- **The radix range is wider than the corners suggest.** The RC's time constant moves with
  temperature (514 ppm/K) and with the process corner as well as with the passives, so the
  extracted r0 spans 1.426 to 1.955 over the crossings against 1.462 to 1.872 over the locked corners.
  The top end stays under 2, which is what the drawn tau was sized for. The bottom end, at fast
  transistors, 85 C and high passives, falls under the 1.44 of the RC pair's own row, and the
  calibration there finds 1.417. The logic's search frames and its M stop at 22 steps, whose least
  weight stays under half a 12-bit LSB only down to 1.453 (the chain's own test); at 1.417 it is 0.8
  of a 12-bit LSB (at the locked corner ss_1v62_85, where CI's calibration finds 1.451, it is 0.51,
  from the model's copy of the logic's chain). The macro still meets the specification there, in runs at ff_1v62_85_rchigh on
  commit 9968435 with `cal`, `wake` and `model` under temporary entries in this configuration (the
  `wake` stimulus loading radix 1.426 in place of 1.65): step error 0.027 LSB, ramp 0.25 LSB, radix
  1.4167 with M = 22 (`cal`); wake 29.3 us, summing nodes 0.225 V from the rails (`wake`); INL 0.42
  LSB over all codes, agreement 0.003 LSB (`model`).
  Tried: search frames and M run to 24 steps (a copy of the logic with 24 in place of 22, the same
  three runs): INL falls to 0.34 LSB, but each step adds a cycle to the wake frame, and the wake
  takes 31.3 us with the radix 1.417 (M = 24) and 30.3 us with 1.426 (M = 23), over the 30 us row;
  the calibration took 1.03 ms instead of 0.96. A smaller tau would lift the bottom end only by
  pushing the top one (1.955 at ss_1v62_0_rclow) past 2, where the weights leave gaps: a change of
  tau scales ln r0 at both ends alike, and over the crossings ln r0 runs from 0.349 to 0.670, a ratio
  of 1.92, while 22 steps and r0 under 2 allow 0.374 to 0.693, a ratio of 1.85.
  So the 22-step logic stays, and the case is listed in `signoff/pending` (`crossing_radix_low`)
  with these figures.
- **The reset loop's phase margin is smallest with low passives**, where the 0.6 pF MIM compensation
  caps are low: 60.6 deg at ss_1v62_0_rclow. It is met, with little to spare.
- T_del follows the RC by design (it is timed by the same res_high_po and MIM), so its 261 ns at the
  slow RC crossing keeps T_del/tau where the corners have it.
