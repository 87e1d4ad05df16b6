.subckt cmfb_phase VDDA VSSA CLK CONV DRVEN PD REFRESH_B REFRESH_LATE SHARE_B SHARE_LATE PRESET

* logic devices: pfet hvt L = 0.35 and nfet L = 0.5, minimum width, so idle leakage stays in pA

* CLOCK GATE
* CLK enters a NOR whose other input is high while idle, so a running clock draws nothing from VDDA
Xconv_p conv_b CONV VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xconv_n conv_b CONV VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_p1 run_mid conv_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_p2 run PD run_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_n1 run conv_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_n2 run PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* share runs while CLK is low: CONV rises on CLK's rising edge, and a share at once would kick the loads
* through the output switches before they open
Xrun_b_p run_b run VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_b_n run_b run VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclock_p1 clock_mid CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclock_p2 clock run_b clock_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclock_n1 clock CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclock_n2 clock run_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclock_b_p clock_b clock VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclock_b_n clock_b clock VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NON-OVERLAPPING PHASES
* refresh puts the refresh capacitors on the references and holds while idle; share puts them across
* the sense capacitors. Each phase's late copy ends the other, which gives two gate delays of gap
Xrefresh_p1 refresh_mid clock VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_p2 refresh share_late refresh_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_n1 refresh clock VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_n2 refresh share_late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_p1 share_mid clock_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_p2 share refresh_late share_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_n1 share clock_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_n2 share refresh_late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_b_p refresh_b refresh VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_b_n refresh_b refresh VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_late_p refresh_late refresh_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrefresh_late_n refresh_late refresh_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_b_p share_b share VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_b_n share_b share VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_late_p share_late share_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_late_n share_late share_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WAKE PRESET
* preset is high from power-down to the first bit cycle: it closes the preset switch in cmfb
Xpreset_b_p1 preset_b_mid PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_b_p2 preset_b preset preset_b_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_b_n1 preset_b PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_b_n2 preset_b preset VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_p1 preset_mid DRVEN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_p2 preset preset_b preset_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_n1 preset DRVEN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpreset_n2 preset preset_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cmfb_phase
