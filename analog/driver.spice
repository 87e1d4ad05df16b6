.subckt driver VDDA VSSA VREFH VREFL BIT DRV_EN TDEL PD OUT
* INPUT INVERTERS
* logic devices: nfet L = 0.15, pfet hvt L = 0.35 (a minimum-length pfet leaks tens of nA at ff, 85 C)
* junction areas as drawn: one finger each, its own 0.29 um of diffusion on either side
XIB1P bitb BIT VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB1N bitb BIT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P tdelb TDEL VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT1N tdelb TDEL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1P pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP1N pdb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE DELAY
* the logic drops DRV_EN and BIT on the edge that starts T_del, and TDEL reaches the low select seven
* gates after that edge: a late enable lets the falling BIT hand a last bit at VREFH over to VREFL
* through the bit's own path (as at any edge inside the frame), and keeps VREFL on for a last bit at
* VREFL until TDEL holds it; without it VREFL came 0.4 to 0.55 ns late after a last bit at VREFH, and
* left it about 0.2 mV high (doc/failures.md). Two L = 2 inverters, as the sequencer's non-overlap
* delays: TDEL leads the late enable by 2 to 5 ns over corners (benches/handover.spice)
XIE1P enlb DRV_EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE1N enlb DRV_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE2P enl enlb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE2N enl enlb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HIGH SELECT
* hselb = !(pdb & tdelb & enl & BIT), a four-input nand (enl: DRV_EN made late)
XH1P hselb pdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2P hselb tdelb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH3P hselb enl VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH4P hselb BIT VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH1N hselb pdb h1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2N h1 tdelb h2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH3N h2 enl h3 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH4N h3 BIT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LOW SELECT
* lsel = PD | TDEL | enl & !BIT: in power-down VREFL holds the top plates, and through the closed
* flip and reset switches the summing nodes, at a level well inside the rails
XL1P lx enl VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2P lx bitb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL1N lx enl l1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2N l1 bitb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3P lt tdelb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4P lt lx VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3N lt tdelb l2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4N l2 lx VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL5P ltb lt VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL5N ltb lt VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6P lsel pdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL7P lsel ltb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL6N lsel pdb l3 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL7N l3 ltb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SWITCHES
* VREFH through a pfet (1.24 V leaves the nfet no overdrive at 1.62 V); widths set so both paths are
* near 0.5 kOhm, because a bit-dependent on-resistance would make tau depend on the code; XSH is drawn
* as two halves of w = 6 mirrored about OUT, so its junction figures are the halves' sums
XSH OUT hselb VREFH VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XSL OUT lsel VREFL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
