.subckt ota VDDA VSSA INP INN OUTP OUTN CMFB VBCM PD IBIAS

* POWER-DOWN INVERTER
Xpd_p enable PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ hvt: off in power-down
Xpd_n enable PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ L=1: leaks little while enabled

* REFERENCE
* each mirror family keeps one finger width, because the kit's width bins move Vth by tens of mV
Xreference IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64   $ lvt: IBIAS sits 0.9 to 1.5 V over the corners; 0.25 uA a finger
Xmirror_n bias_n IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ eight reference fingers: 2 uA, so the tail's gate charges in about 1.5 us after power-down
Xdiode_n bias_n bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ eight tail-family units: weak inversion at 0.25 uA a finger
Xsink_diode_p bias_p bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ eight tail fingers: 2 uA pulls the sources' 5 pF gate down within 2 us of power-down
Xdiode_p bias_p bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=4 ad=6.96 as=6.96 pd=26.32 ps=26.32   $ four source-family units (6 um fingers, L=1.5): 2 uA; regular Vt: a quarter of the lvt gds at 0.2 V

* CASCODE BIASES
* the long device under each replica drops about 0.2 V, which sets the drain voltage of the sources
* and sinks of the folded cascode
Xsink_cascode_p cascode_p bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32   $ four tail fingers: 1 uA
Xdrop_p drop_p cascode_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=4 nf=4 ad=0.48 as=0.48 pd=5.68 ps=5.68   $ L=4: 0.15 to 0.23 V over the corners; shares the 0.42 V above a 1.2 V output at 1.62 V with the cascode
Xreplica_p cascode_p cascode_p drop_p VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=15.48 ps=15.48   $ six cascode fingers: 1 uA at the cascodes' density
Xsource_cascode_n cascode_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16   $ two source fingers: 1 uA
Xreplica_n cascode_n cascode_n drop_n VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16   $ two bottom-cascode fingers
Xdrop_n drop_n cascode_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=10 nf=4 ad=0.48 as=0.48 pd=5.68 ps=5.68   $ 0.17 to 0.23 V over the corners

* COMMON-MODE REPLICA
* one finger of each output-branch device at the branch's current density: VBCM is the CMFB level
* at which the sinks carry the branch current, so the output common mode sits at the refresh level
Xreplica_source VBCM bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16   $ two source fingers: 1 uA charges the CMFB node through the wake preset
Xreplica_cascode VBCM cascode_n replica_mid VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16   $ two bottom-cascode fingers
Xreplica_sink replica_mid VBCM VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16   $ two sink fingers, at the branch's current density

* INPUT PAIR
Xtail tail bias_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=148 l=2 nf=74 ad=42.92 as=42.92 pd=190.92 ps=190.92   $ 18 uA: half of it slews each output
Xinput_p fold_n INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=8 ad=8.7 as=8.7 pd=34.64 ps=34.64   $ lvt leaves the tail 0.25 V at VCM; gm/Id near 20; 45 um2 for flicker; eight fingers for the common centroid
Xinput_n fold_p INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=8 ad=8.7 as=8.7 pd=34.64 ps=34.64   $ as Xinput_p; the two in common centroid

* FOLDED CASCODE
Xsource_p fold_p bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=216 l=1.5 nf=36 ad=62.64 as=62.64 pd=236.88 ps=236.88   $ 18 uA: the tail's half plus the branch; 6 um fingers at L=1.5: lower inversion, saturated at 0.2 V
Xsource_n fold_n bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=216 l=1.5 nf=36 ad=62.64 as=62.64 pd=236.88 ps=236.88   $ as Xsource_p
Xcascode_top_p OUTP cascode_p fold_p VDDA sky130_fd_pr__pfet_01v8 w=104 l=1 nf=52 ad=30.16 as=30.16 pd=134.16 ps=134.16   $ weak inversion: saturated with 0.2 V at a 1.2 V output at 1.62 V, 85 C; its Cgs sets the folded-node pole
Xcascode_top_n OUTN cascode_p fold_n VDDA sky130_fd_pr__pfet_01v8 w=104 l=1 nf=52 ad=30.16 as=30.16 pd=134.16 ps=134.16   $ as Xcascode_top_p
Xcascode_bottom_p OUTP cascode_n sink_p VSSA sky130_fd_pr__nfet_01v8 w=72 l=4 nf=18 ad=20.88 as=20.88 pd=82.44 ps=82.44   $ L=4: output resistance with 0.2 V at a 0.4 V output; 72 um: a small gate to charge at wake
Xcascode_bottom_n OUTN cascode_n sink_n VSSA sky130_fd_pr__nfet_01v8 w=72 l=4 nf=18 ad=20.88 as=20.88 pd=82.44 ps=82.44   $ as Xcascode_bottom_p
Xsink_p sink_p CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=72 l=3 nf=18 ad=20.88 as=20.88 pd=82.44 ps=82.44   $ 8.75 uA, all under common-mode control; L=3: output resistance at 0.2 V
Xsink_n sink_n CMFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=72 l=3 nf=18 ad=20.88 as=20.88 pd=82.44 ps=82.44   $ as Xsink_p

* COMPENSATION
Xcompensate_p OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ 0.6 pF: phase margin in reset, with the wider cascodes on the folded node
Xcompensate_n OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ as Xcompensate_p

* POWER-DOWN CLAMPS
* minimum devices: each only holds a gate node at a rail
Xoff_reference IBIAS enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_bias_p bias_p enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_cascode_p cascode_p enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_bias_n bias_n PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_cascode_n cascode_n PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_replica VBCM PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
