.subckt holdseq VDDA VSSA CONV DRVEN KEEP PD TDEL RST RSTB FLIP FLIPB OUTSW OUTB STRONG STRONGB PDB
* logic devices: nfet L = 0.15, pfet hvt L = 0.35 (a minimum-length pfet leaks tens of nA at ff, 85 C)
* junctions as drawn: each device has its own diffusion, 0.29 um each side of the gate

* INPUT INVERTERS
XI1P convb CONV VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N convb CONV VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P drvenb DRVEN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N drvenb DRVEN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* T_DEL DELAY
* x rises at once with CONV and falls through RD into CD when CONV falls; RD CD tracks the DAC's own
* res_high_po and MIM, so T_del / tau holds over corners. about 0.19 us at typical, 0.15 to 0.25 us over corners
XDP x convb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN xr convb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD x xr VSSA sky130_fd_pr__res_high_po w=0.35 l=210
XCD1 x VSSA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD2 x VSSA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* threshold near VDDA / 2 on the slow ramp
XX1P xb x VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XX1N xb x VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XX2P convd xb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XX2N convd xb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TDEL = CONVD & !CONV
XT1P td0 convd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2P td0 convb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1N td0 convd t1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2N t1 convb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3P TDEL td0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3N TDEL td0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NON-OVERLAP
* phr = NOR(xb, phhd), phh = NOR(convd, phrd); each delay is two long inverters (a few ns)
XR1P r1 xb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2P phr phhd r1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1N phr xb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2N phr phhd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1P h1 convd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2P phh phrd h1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH1N phh convd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2N phh phrd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR1P phra phr VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR1N phra phr VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR2P phrd phra VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR2N phrd phra VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH1P phha phh VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH1N phha phh VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH2P phhd phha VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDH2N phhd phha VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ARMED LATCH
* set by a frame's reset phase, cleared by PD: after power-down nothing flips before the wake frame
XA1P a1 PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2P armed armedb a1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA1N armed PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2N armed armedb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3P a2 phr VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA4P armedb armed a2 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA3N armedb phr VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA4N armedb armed VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE DECODE
* hold = phh & armed
XHD1P holdb phh VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHD2P holdb armed VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHD1N holdb phh hd1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHD2N hd1 armed VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* init = CONV & !DRVEN, as initb
XIN1P initb CONV VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2P initb drvenb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1N initb CONV in1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2N in1 drvenb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip = hold | init | PD: in power-down each cap has both plates on one node, so it keeps no charge
* that could kick its summing node past a rail at the wake frame
XF1P hi holdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2P hi initb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1N hi holdb f1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2N f1 initb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF3P f2 hi VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF4P FLIPB PD f2 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF3N FLIPB hi VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF4N FLIPB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF5P FLIP FLIPB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF5N FLIP FLIPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output switch = (hold | KEEP) & pdb
XK1P keepb KEEP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK1N keepb KEEP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P hk holdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2P hk keepb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1N hk holdb o1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2N o1 keepb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3P OUTB hk VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO4P OUTB PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3N OUTB hk o2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO4N o2 PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO5P OUTSW OUTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO5N OUTSW OUTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* strong output switch = (hold & late | KEEP) & pdb; late comes 0.2 to 0.3 us into the hold from RL CL
XYP yr holdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRL yr y VSSA sky130_fd_pr__res_high_po w=0.35 l=400
XYN y holdb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL1 y VSSA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCL2 y VSSA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XY1P yb y VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XY1N yb y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLH1P lh1 yb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLH2P late holdb lh1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLH1N late yb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLH2N late holdb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK1P sk1 late VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSK2P skb KEEP sk1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSK1N skb late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK2N skb KEEP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST1P st1 skb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XST2P STRONG PD st1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XST1N STRONG skb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST2N STRONG PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST3P STRONGB STRONG VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XST3N STRONGB STRONG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset = phr | PD
XS1P s1 phr VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2P RSTB PD s1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N RSTB phr VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N RSTB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3P RST RSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS3N RST RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
