.subckt holdsw VDDA VSSA TOPP TOPN SUMP SUMN OAP OAN OUTP OUTN RST RSTB FLIP FLIPB OUTSW OUTB STRONG STRONGB PD PDB
* RESET SWITCHES
* each summing node to the opposite output; lvt, because at 1.62 V and 0 C a regular pair near 0.8 V
* adds a signal-dependent 200 kOhm to the relaxation; small, because their charge lands on the held node
XRSPN SUMN RST OAP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSPP SUMN RSTB OAP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNN SUMP RST OAN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNP SUMP RSTB OAN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLIP SWITCHES
* top plate to its own output; a few kOhm in series with 2 pF stays far above the loop's crossover.
* lvt, because a regular pair near 0.9 V has up to 950 kOhm at 1.62 V and 0 C, whose noise and the
* loop's lost feedback at high frequency land on the held output (doc/failures.md); off, both gates
* are reversed by 0.4 V or more against the 0.36..1.24 V the plates see
XFPN TOPP FLIP OAP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFPP TOPP FLIPB OAP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFNN TOPN FLIP OAN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNP TOPN FLIPB OAN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OUTPUT SWITCHES
* the loads join through 60 kOhm first, so the old load value can't drag the output (and the summing
* node behind the cap) towards a rail; the strong switch closes 0.2 to 0.3 us later on the remainder.
* lvt, because a regular pair barely conducts near 0.9 V at 1.62 V and 0 C; the strong switch is no
* wider than settling needs, because its channel charge lands on the loads at every frame's start
XWPN OAP OUTSW wp VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWPP OAP OUTB wp VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRWP wp OUTP VSSA sky130_fd_pr__res_high_po w=0.35 l=60
XWNN OAN OUTSW wn VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWNP OAN OUTB wn VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRWN wn OUTN VSSA sky130_fd_pr__res_high_po w=0.35 l=60
XOPN OAP STRONG OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP OAP STRONGB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONN OAN STRONG OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP OAN STRONGB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CHARGE-CANCELLING DUMMIES
* half-size devices on the load side, shorted, on opposite phase: each takes up the half of its switch's
* channel charge that would land on the 5 pF load when a frame opens the switch (0.38 LSB, ff_1v98_85).
* The weak nfet's own charge is a tenth of that and has no half-size device at minimum width
XDPN OUTP STRONGB OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDPP OUTP STRONG OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNN OUTN STRONGB OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDNP OUTN STRONG OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDWPP wp OUTSW wp VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDWNP wn OUTSW wn VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN TIE
* OUTP to OUTN only: zero across the cell and no path to a rail. lvt, because a regular pair has up
* to 1.3 MOhm near 0.9 V at 1.62 V and 0 C (switch_ron); off, both gates are reversed by 0.4 V or more
XTYN OUTP PD OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTYP OUTP PDB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
