# yucca-relaxation-dac

A 10-bit differential relaxation DAC hard macro in SKY130 (sky130A). It biases the cell of an
implantable non-enzymatic glucose sensor with cyclic-voltammetry ramps: 1.6 V differential full scale
(1 LSB = 1.56 mV) across two 5 pF loads, from 1.62 to 1.98 V and 0 to 85 C, with a 1 MHz clock and two
references from outside.

Each half is a tri-state driver charging a res_high_po and cap_mim_m3_1 network, one bit a clock
cycle, least significant first. The radix r = e^(T/tau) of the network is not 2, so codes are
translated into radix r by the logic, and r is found by a twelve-step dichotomous search on the
comparator's sign of V_A - V_B at the calibration pair, followed by gain correction. In hold, both
capacitors flip around a fully differential folded-cascode amplifier with switched-capacitor
common-mode feedback, whose level is the mean of the two references. The search and correction are SystemVerilog, simulated in ngspice through
d_cosim with Verilator.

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

RESULTS_TABLE

## Commands

Two commands set up and run everything on a fresh machine with ngspice, Verilator, Magic and
`signoff` on the PATH:

    make typ      # the main job: the whole macro at typical (power-up, bias start-up, calibration, ramp)
    make test     # the tests: draws the core, builds the logic's cosim libraries, then signoff run on each configuration

`.ci/run` installs the Debian packages the build uses and calls `make test`.

## Make targets

| target | what it does |
|---|---|
| `make typ` | bench `cal` at tt_1v80_27: calibration, the eight-code ramp and the calibration pair |
| `make hold-noise CORNER=ss_1v62_85` | bench `hold_noise` at one corner on the extracted core: .noise of the hold configuration plus each sampled term, an estimate |
| `make wake [CORNER=...]` | bench `wake`: hold code 1023 and then code 0, power down, release, and time the return |
| `make core` | draws the OTA, CMFB, hold switches and RC pair with Magic, runs each block's configuration (DRC, LVS, C-only extraction, its own row), then `hold_noise` and `settle` on the extracted core at `CORNER` |
| `make layouts` | only draws the core's cells (build/layout) and the merged-finger extraction of the OTA (build/extracted) |
| `make crossings` | each block's shortest bench at the four crossings of the ranges (`doc/crossings.md`), outside CI |
| `make test` | what CI runs: `signoff run` on every configuration in `signoff/` |
| `make cosim` | builds build/cosim/*.so for d_cosim with ngspice's vlnggen |
| `make logic-bench` | the logic's self-checking Verilator bench |
| `make model`, `make sweep-inl` | not built yet; they stop with a message (listed in `signoff/pending`) |

## Sign-off

`signoff` is a tool this project needs: it runs the benches at the five locked corners, holds each
figure to the specification's table and to the project's own rows, checks each drawn block's DRC and
LVS, and plants the faults. Only its last line `SIGNOFF PASS` signs a configuration off. While rows
of the specification remain unmet or unbuilt, they stand in `signoff/pending` with their reasons, and
the macro's run ends `SIGNOFF OPEN`.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/yucca.toml` | models | the locked rows, the project's rows and the mismatch rows on the whole macro, with the drawn blocks extracted |
| `signoff/ota.toml` | analog | the OTA's DRC, LVS and its gain over the swing, extracted |
| `signoff/cmfb.toml` | analog | the CMFB's DRC, LVS and its common-mode offset after a refresh |
| `signoff/holdsw.toml` | analog | the hold switches' DRC, LVS and the kick that opening the output switches leaves |
| `signoff/rc_pair.toml` | analog | the RC pair's DRC, LVS, its radix at each corner, and the planted layout fault |

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block (bias, driver, rc_pair, ota, cmfb and cmfb_phase, holdsw and holdseq, comparator) and the analog top `yucca_dac.spice` |
| `layout/` | one Magic Tcl script a drawn block, and the OTA's merged-finger extraction |
| `rtl/` | the logic and its cosim top |
| `benches/` | ngspice decks, the logic's bench, the cosim stimulus tops and the crossings' configuration |
| `signoff/` | configurations, the locked limits and `pending` |
| `tests/faults/` | planted faults (each a patch that says so in its first lines) |
| `doc/` | `design_review.rst` (the review record), `failures.md` (design failures met), `crossings.md`, the core's picture and the scripts that make the figures of these notes |
