.subckt rc_pair VSSA DRVP TOPP BOTP DRVN TOPN BOTN
* P HALF: RESISTOR, 8 SERIES SEGMENTS
* w = 0.35 um keeps the length, and so the parasitic, down; l sets tau (about 2 us at typical) so
* that r0 stays under 2 at ff_1v98_0, the fastest RC, with room for mismatch
* separate instances, so that each segment draws its own mismatch; drawn interdigitated with the n half
XRP1 DRVP np1 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP2 np1 np2 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP3 np2 np3 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP4 np3 np4 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP5 np4 np5 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP6 np5 np6 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP7 np6 np7 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRP8 np7 TOPP VSSA sky130_fd_pr__res_high_po w=0.35 l=118

* P HALF: CAPACITOR, 4 MIM UNITS
* 4 x 0.5 pF so that the two halves interleave in common centroid; top plate on TOPP
XCP1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCP2 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCP3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCP4 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* N HALF: RESISTOR, 8 SERIES SEGMENTS
* the same sizes as the p half, so that r0p and r0n match
XRN1 DRVN nn1 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN2 nn1 nn2 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN3 nn2 nn3 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN4 nn3 nn4 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN5 nn4 nn5 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN6 nn5 nn6 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN7 nn6 nn7 VSSA sky130_fd_pr__res_high_po w=0.35 l=118
XRN8 nn7 TOPN VSSA sky130_fd_pr__res_high_po w=0.35 l=118

* N HALF: CAPACITOR, 4 MIM UNITS
XCN1 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCN2 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCN3 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCN4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* no wire loads: the cell is drawn, and extraction supplies them
.ends
