# yucca-relaxation-dac

A 10-bit differential relaxation DAC hard macro in SKY130 (sky130A). It biases the cell of an
implantable non-enzymatic glucose sensor with cyclic-voltammetry ramps: 1.6 V differential full scale
(1 LSB = 1.56 mV) across two 5 pF loads, from 1.62 to 1.98 V and 0 to 85 C, with a 1 MHz clock and two
references from outside.

Each half is a tri-state driver charging a res_high_po and cap_mim_m3_1 network, one bit a clock
cycle, least significant first. The radix r = e^(T/tau) of the network is not 2, so codes are
translated into radix r by the logic, and r is found by a twelve-step dichotomous search (successive
approximation over [1, 2) to 2^-12) on the comparator's sign of V_A - V_B at the calibration pair,
taken in 14-bit codes, followed by gain correction. In hold, both
capacitors flip around a fully differential folded-cascode amplifier with switched-capacitor
common-mode feedback, whose level is the mean of the two references. The held code is converted again
every 512 cycles. The search and correction are SystemVerilog, simulated in ngspice through d_cosim
with Verilator. Every analog block is drawn in Magic (the OTA, its common-mode feedback and that
feedback's phase generator, the hold switches and their sequencer, both RC halves, the comparator,
the bias and the driver: nine cells, `doc/core_layout.png`) and simulated from its extraction.

```
  VREFH VREFL
      |  |
      v  v                 rc p                 holdsw: reset, flip,
  +----------+    +------------------+        output (weak, strong)     +------> OUTP  (5 pF)
  | driver p |--->| R 1 M  ->  C 2 pF|---+    and PD-tie switches,      |
  +----------+    +------------------+   +--> T_del / sample / flip --->+ ota (folded cascode)
  +----------+    +------------------+   |    sequencer                 |  + cmfb (switched cap)
  | driver n |--->| R 1 M  ->  C 2 pF|---+                              +------> OUTN  (5 pF)
  +----------+    +------------------+                                          |
      ^ bit_p, bit_n, drv_en            bias (constant gm) --> ota, comparator  |
      |                                                                          v
  +-------------------------------------------+   cmp   +--------------------------------+
  | logic (rtl/): radix translation, search,  |<--------| comparator: auto-zeroed preamp, |
  | gain correction, frames, refresh, PD/wake |  az,    | StrongARM latch, SR latch       |
  +-------------------------------------------+  latch  +--------------------------------+
```

## Results

All figures below come from one run: `.ci/run` (`make test`: `signoff run` on every configuration) on
a clean clone of commit 788b37d with an empty HOME, on this project's 8-core machine: exit 0, every
configuration SIGNOFF PASS, 36 minutes 3 seconds and 171 core-minutes (user 169.1, system 1.6), within
the 200 core-minutes that CI may take and over its 30-minute aim (listed in `signoff/pending` as
ci_time; two later clean-clone runs of the same decks took 164 and 195 core-minutes). The OTA, CMFB, hold switches and
RC pair are simulated from their C-only extraction, the other blocks from schematics; "worst" is over
the five locked corners (tt_1v80_27, ss_1v62_85, ss_1v62_0, ff_1v98_85, ff_1v98_0). Every row at
every corner, with its margin, is in `doc/datasheet.md`.

| row (limit) | figure | bench |
|---|---|---|
| held output noise, 1 Hz to 1 MHz, estimate, extracted (150 uVrms; stretch 100) | 82.3 uVrms worst (ff_1v98_85), 58.0 best | `hold_noise` |
| step error at the calibration pair (1 LSB) | 0.26 LSB worst (tt_1v80_27), 0.056 best | `cal` |
| eight-code ramp against its end line (1 LSB) | 0.32 LSB worst (tt_1v80_27) | `cal` |
| settling to 0.5 LSB after a full-scale step, extracted (2 us) | 1.02 us worst (ss_1v62_0) | `settle` |
| wake-up to 0.5 LSB (30 us) | 25.3 us worst (ss_1v62_0), with radix 1.65 loaded (M = 18) | `wake` |
| power-down analog current (200 nA) | 6.5 nA worst (ff_1v98_85) | `pd` |
| active current, analog plus logic (80 uA, typical) | 71.9 uA at tt_1v80_27 while calibrating: analog 53.5, routed logic 18.4 (48.2 + 19.8 over the ramp) | `active` |
| INL over all 1024 codes, model (1 LSB; stretch 0.5) | 0.43 LSB worst (ss_1v62_0), 0.31 best; over 100 calibrations with drawn decision noise 0.76 worst | `model` |
| model against transistors, pair step error (0.5 LSB) | 0.086 LSB worst (ff_1v98_0) | `model` |
| DNL, SNDR and noise estimate of the model (reported) | DNL 0.29 LSB worst; SNDR 61.3 to 61.7 dB (127 cycles over 4096 samples); 68 to 84 uVrms | `model` |
| logic's self-checking bench (0 failures) | 0 | `logic` |
| logic's outputs unknown after reset, Icarus (0) | 0 of 28 output bits | `reset` |
| routed logic: setup slack at the slow corner, hold slack at the fast corner, 5 % derate (0 ns) | 791.4 ns and 0.157 ns; 0 routing, antenna and rule violations; 4,335 cells, 42,717 um2 | `flow` |
| amplifier's DC gain over the swing (project row, 74 dB) | 75.2 dB worst (ss_1v62_85) | `ota_ac` |
| phase margins: hold, reset, common mode, hold without loads (60 deg) | 96.2, 62.2, 90.3, 65.0 deg worst | `ota_ac` |
| held droop over a refresh period, one node alone (project row, 0.25 LSB) | 0.23 LSB at ff_1v98_85 over 896 us | `droop` |
| droop of each load over a frame (project row, 0.1 LSB) | 0.094 LSB at ff_1v98_85 | `droop` |
| refresh spur on the floating loads (project row, 0.25 LSB) | 0.23 LSB at ff_1v98_85, once every 896 us (1.12 kHz) | `droop` |
| held common mode against the references' mean (project row, 10 mV) | 4.9 mV worst (ss_1v62_85), references at 1.20 and 0.30 V | `vcm` |
| summing nodes from either rail (project rows, 0.1 V) | 0.22 V worst (`wake`, ff_1v98_85), 0.25 V (`settle`, ss_1v62_85) | `wake`, `settle` |
| step error, 4 mismatch samples (1 LSB) | 0.32 LSB worst | `cal` |
| comparator residual offset after auto-zero, 30 samples (0.25 mV) | 0.066 mV worst | `cmp_offset` |
| radix difference of the halves, 30 samples, 3 sigma (0.024) | 0.0036 | `rc_tau` |
| output offset before trim, 30 samples (reported) | sigma 0.072 mV | `offset` |
| power-down current, 30 samples (200 nA) | 0.67 nA worst | `pd` |
| planted faults | 3 of 3 caught: search_sign (logic bench), bias_startup (start-up), cmp_az_switch (model's INL); the drawn RC pair's fault caught by its LVS | `signoff run` |

The radix found runs from 1.451 (ss_1v62_85, M = 22) to 1.846 (ff_1v98_0, M = 15) and the gain error
from +0.14 to +1.45 %. The model's long sweep over the corners and mismatch draws is in
`doc/sweep_inl.md` (run on commit 0a033aa, before the comparator deck's wider bisection, which does not
change the nominal figures); INL drifts by 2.2 LSB at 37 C after a calibration at 27 C
(`doc/datasheet.md`). Each drawn block passes its own configuration (DRC, LVS and one row, extracted).
Crossings of the ranges beyond the locked corners are in `doc/crossings.md`: at the fast, hot,
low-supply one with high passives the radix falls to 1.417, where 22-step frames leave a least weight
of 0.8 of a 12-bit LSB; the macro's rows still hold there (INL 0.42 LSB, wake 29.3 us), and the case
is listed. What is not met or not
built is listed in `signoff/pending`; design failures are in `doc/failures.md` and the review record
in `doc/design_review.rst`.

The bias and the drivers' cell were drawn after that run (`layout/bias.tcl`, `layout/driver.tcl`), and
the macro now simulates them extracted. Each passes its own configuration at the five corners (DRC,
LVS and its row: start-up 0.47 us worst, at ss_1v62_85; on-resistance 1.39 kOhm worst, at ss_1v62_0
with VREFH at 1.14 V). The macro's rows have not all run again with them: at tt_1v80_27 on commit
4baa791, extracted (in brackets the schematics': `settle` and `wake` from the run above, the others
from the same decks run on the schematics), `bias_start` gives a start-up of 0.29 us (0.21) and 1.98 uA to
the OTA (2.00), `pd` 0.66 nA (0.66), `settle` 0.80 us (0.79), `wake` 25.1 us (25.1), and `model` an
INL of 0.372 LSB (0.370) with agreement 0.046 LSB (0.050); at ss_1v62_0 `model` gives 0.411 LSB
(0.426) and agreement 0.118 LSB (0.007).

## Commands

Two commands set up and run everything on a fresh machine with ngspice, Verilator, Icarus, Yosys,
OpenROAD (its stock flow under `FLOW_HOME`), Magic and `signoff` on the PATH:

    make typ      # the main job: the whole macro at typical (power-up, bias start-up, calibration, ramp)
    make test     # the tests: draws the core, builds the logic's cosim libraries and its flow, then signoff run on each configuration

`.ci/run` installs the Debian packages the build uses and calls `make test`.

## Make targets

| target | what it does |
|---|---|
| `make typ` | bench `cal` at tt_1v80_27, the nominal case alone: power-up, calibration, the eight-code ramp and the calibration pair, then its figures as a short table |
| `make hold-noise CORNER=ss_1v62_85` | bench `hold_noise` at one corner on the extracted core: .noise of the hold configuration plus each sampled term, an estimate |
| `make wake [CORNER=...]` | bench `wake`: hold code 1023 and then code 0, power down, release, and time the return |
| `make core` | draws every analog block with Magic, runs each block's configuration (DRC, LVS, C-only extraction, its own row), then `hold_noise` and `settle` on the extracted core at `CORNER` |
| `make layouts` | only draws the core's cells (build/layout) and the merged-finger extraction of the OTA (build/extracted) |
| `make crossings` | each block's shortest bench at the four crossings of the ranges (`doc/crossings.md`), outside CI |
| `make test` | what CI runs: the model's code tests, the logic's flow, then `signoff run` on every configuration in `signoff/` |
| `make cosim` | builds build/cosim/*.so for d_cosim with ngspice's vlnggen |
| `make logic-bench` | the logic's self-checking Verilator bench |
| `make reset-bench` | the logic's reset test in Icarus: output bits left at x or z after reset |
| `make flow` | the logic through the kit's stock OpenROAD flow (sky130hd), RTL to the routed database under build/flow |
| `make flow-check` | bench `flow`: setup slack at the slow corner, hold slack at the fast corner (5% derate), violations, cells and area of the routed logic |
| `make model CORNER=...` | bench `model` at one corner: fits the Python model from that corner's block runs, calibrates it with the logic's search, holds the calibration pair in transistors at the radix found, and prints INL, DNL, SNDR, noise and agreement; fails when the fitted halves miss the transistor run's samples by more than 0.1 LSB |
| `make sweep-inl` | the long linearity sweep: the model at all five corners and over mismatch draws, into `doc/sweep_inl.md` and `doc/sweep_inl.png` |
| `make mim-unit` | a bare MIM unit extracted by Magic: the cap it counts between the plates beside the kit's device (`mim_plate_cap` in `signoff/pending`) |
| `make model-test` | the INL, DNL and SNDR code against `tests/cases/` (ideal, bowed in both orders, truncated, garbled) and the model's bits and search against the logic's own (`make bits-dump`) |
| `make bits-dump` | each code's frame at five loaded radices and the logic's search against an ideal DAC, in build/logic/bits.txt (Icarus) |
| `make plots` | the datasheet's transistor curves at typical (`doc/cal_ramp.png`, `doc/wake.png`, `doc/hold_noise.png`) |

## Sign-off

`signoff` is a tool this project needs: it runs the benches at the five locked corners, holds each
figure to the specification's table and to the project's own rows, checks each drawn block's DRC and
LVS, and plants the faults. Only its last line `SIGNOFF PASS` signs a configuration off. A row of the
specification that is unmet or unbuilt stands in `signoff/pending` with its reason, and the macro's
run then ends `SIGNOFF OPEN`. In the run above every row was met and each configuration ended
`SIGNOFF PASS`; `signoff/pending` holds only the project's own open items (keys without a colon).

| configuration | kind | what it holds |
|---|---|---|
| `signoff/yucca.toml` | models | the locked rows, the project's rows and the mismatch rows on the whole macro, with the drawn blocks extracted |
| `signoff/ota.toml` | analog | the OTA's DRC, LVS and its gain over the swing, extracted |
| `signoff/cmfb.toml` | analog | the CMFB's DRC, LVS and its common-mode offset after a refresh |
| `signoff/holdsw.toml` | analog | the hold switches' DRC, LVS and the kick that opening the output switches leaves |
| `signoff/holdseq.toml` | analog | the hold sequencer's DRC, LVS and the least non-overlap gap of its phases while it drives the hold switches, extracted |
| `signoff/cmfb_phase.toml` | analog | the CMFB phase generator's DRC, LVS and the least non-overlap gap between its refresh and share phases, extracted |
| `signoff/rc_pair.toml` | analog | the RC pair's DRC, LVS, its radix at each corner, and the planted layout fault |
| `signoff/comparator.toml` | analog | the comparator's DRC, LVS and its threshold after auto-zero, held through a frame, extracted |
| `signoff/bias.toml` | analog | the bias's DRC, LVS and its start-up time from power-down release, extracted |
| `signoff/driver.toml` | analog | the driver's DRC, LVS and its worst on-resistance over each reference's range, extracted |

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block (bias, driver, rc_pair, ota, cmfb and cmfb_phase, holdsw and holdseq, comparator) and the analog top `yucca_dac.spice` |
| `layout/` | one Magic Tcl script a drawn block, the shared drawing helpers, the extraction script with its junction-area sum (`junctions.py`) and the bare MIM unit |
| `rtl/` | the logic and its cosim top |
| `flow/` | the logic's flow configuration, constraints, the script that runs the stock flow and the one that checks its result |
| `benches/` | ngspice decks, the logic's bench, the cosim stimulus tops and the crossings' configuration |
| `signoff/` | configurations, the locked limits and `pending` |
| `model/` | the Python model: parameters, the logic's fixed-point arithmetic, both relaxation halves, the fit, the calibration and the INL, DNL and SNDR code |
| `tests/` | planted faults (`faults/`), the model's test transfers (`cases/`) and its tests |
| `doc/` | `datasheet.md`, `design_review.rst` (the review record), `failures.md` (design failures met), `crossings.md`, the core's picture and the scripts that make the figures of these notes |
