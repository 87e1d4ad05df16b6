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
the bias and the driver: nine cells, 39,316 um2, `doc/core_layout.png`) and simulated from its
extraction.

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
a clean clone of commit 1f045bf with an empty HOME, on this project's 8-core machine, with one run of
`wake` at a crossing beside it for its first 10 minutes: exit 0, every configuration SIGNOFF PASS,
61 minutes 6 seconds and 341 core-minutes (user 20,339.7 s, system 107.5 s), over both the 30-minute
aim and the 200 core-minutes that CI may take (listed in `signoff/pending` as ci_time). Every analog
cell is simulated from its C-only extraction, joined by estimated wiring between the cells; "worst"
is over the five locked corners (tt_1v80_27, ss_1v62_85, ss_1v62_0, ff_1v98_85, ff_1v98_0). Every row
at every corner, with its margin, is in `doc/datasheet.md`.

| row (limit) | figure | bench |
|---|---|---|
| held output noise at midscale, 1 Hz to 1 MHz, estimate, at its held operating point (150 uVrms; stretch 100) | 86.4 uVrms worst (ff_1v98_85), 70.4 best | `hold_noise` |
| held noise at the worst of midscale and ten codes that put an output across 0.85 to 1.05 V (project row, 150 uVrms) | 89.0 uVrms worst (ss_1v62_85) | `hold_noise` |
| step error at the calibration pair (1 LSB) | 0.125 LSB worst (ss_1v62_0), 0.077 best | `cal` |
| eight-code ramp against its end line (1 LSB) | 0.477 LSB worst (ss_1v62_0), 0.185 at tt_1v80_27 | `cal` |
| settling to 0.5 LSB after a full-scale step (2 us) | 1.06 us worst (ss_1v62_0) | `settle` |
| wake-up to 0.5 LSB after the macro's own calibration, released just after a clock edge (30 us) | 29.1 us worst (ss_1v62_0, M = 22), 21.7 best | `wake` |
| power-down analog current (200 nA) | 6.5 nA worst (ff_1v98_85) | `pd` |
| active current, analog plus logic (80 uA, typical) | 79.5 uA at tt_1v80_27 while calibrating: analog 53.1, routed logic 26.3 (47.9 + 22.9 over the ramp) | `active` |
| INL over all 1024 codes, model, worst of the noiseless and 100 seeded noisy calibrations (1 LSB; stretch 0.5) | 0.56 LSB worst (ss_1v62_0, over the stretch), 0.20 best; noiseless 0.17 to 0.28 | `model` |
| model against transistors, signed pair step error (0.5 LSB) | 0.045 LSB worst (ss_1v62_0) | `model` |
| radix found against the model's best (reported) | 1 or 2 codes of 2^-12 above it at every corner | `model` |
| DNL, SNDR and noise estimate of the model (reported) | DNL 0.21 LSB worst; SNDR 61.8 to 61.9 dB; 68 to 84 uVrms | `model` |
| logic's self-checking bench (0 failures) | 0 | `logic` |
| logic's outputs unknown after reset, Icarus (0) | 0 | `reset` |
| routed logic: setup slack at the slow corner, hold slack at the fast corner, 5 % derate (0 ns) | 798.2 ns and 0.154 ns; 0 routing, antenna and rule violations; 5,142 cells, 50,486 um2 | `flow` |
| amplifier's DC gain over the swing (project row, 74 dB) | 75.2 dB worst (ss_1v62_85) | `ota_ac` |
| phase margins through the real hold switches: hold, reset, common mode, hold without loads (60 deg) | 90.7, 62.5, 90.0, 64.6 deg worst | `ota_ac` |
| flip switch's worst on-resistance over 0.40..1.20 V (project row, 10 kOhm) | 5.1 kOhm (ss_1v62_0) | `switch_ron` |
| held droop over a refresh period, one node alone (project row, 0.25 LSB) | 0.196 LSB at ff_1v98_85 over 512 us | `droop` |
| droop of each load over a frame (project row, 0.1 LSB) | 0.094 LSB at ff_1v98_85 | `droop` |
| refresh spur on the floating loads (project row, 0.25 LSB) | 0.214 LSB at ff_1v98_85, once every 512 us (1.95 kHz) | `droop` |
| held common mode against the references' mean (project row, 10 mV) | 5.3 mV worst (ss_1v62_85), references at 1.20 and 0.30 V | `vcm` |
| summing nodes from either rail (project rows, 0.1 V) | 0.23 V worst (`wake`, ff_1v98_85), 0.25 V (`settle`, ss_1v62_85) | `wake`, `settle` |
| step error, 4 mismatch samples (1 LSB) | 0.108 LSB worst | `cal` |
| comparator residual offset after auto-zero, 30 samples (0.25 mV) | -0.176 mV worst | `cmp_offset` |
| radix difference of the halves, 30 samples, 3 sigma (0.024) | 0.0036 | `rc_tau` |
| output offset before trim, 30 samples (reported) | sigma 0.061 mV | `offset` |
| power-down current, 30 samples (200 nA) | 0.69 nA worst | `pd` |
| planted faults | 3 of 3 caught: search_sign (logic bench), bias_startup (start-up, drawn cell redrawn), cmp_az_switch (model's INL, 1.69 to 9.31 LSB); the drawn RC pair's fault caught by its LVS | `signoff run` |

The radix found runs from 1.451 (ss_1v62_85, M = 22) to 1.846 (ff_1v98_0, M = 15), each found 1 or 2
codes above the model's best, where it landed 2 to 3 above with the search before this release. The
gain error runs from -1.21 to +0.52 %. The twelve search steps take 67 cycles each (816 for a
calibration), because both candidates' pairs are translated during each step's frames; that keeps the
logic's multiplier busy through calibration, and the logic's current rose from 18.4 to 26.3 uA there
(the active current from 71.9 to 79.5 uA). Each drawn block passes its own configuration (DRC, LVS
and one row, extracted). The model's long sweep over the corners and mismatch draws is in
`doc/sweep_inl.md`, and the crossings of the ranges beyond the locked corners in `doc/crossings.md`
(each names the commit it was run on). What is not met or not built is listed in `signoff/pending`;
design failures are in `doc/failures.md` and the review record in `doc/design_review.rst`.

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
| `make wake [CORNER=...]` | bench `wake`: power-up and calibration, then code 1023 and code 0 each held, powered down and released just after a clock edge, and the return timed |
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
run then ends `SIGNOFF OPEN`. In the run above every locked row was met and each configuration ended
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
