.subckt comparator VDDA VSSA INP INN AZ LATCH EN PD IBIAS OUT

* CONTROL
* enable
Xpd_p pd_b PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ logic: hvt PMOS for leakage
Xpd_n pd_b PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ logic: L=0.5 for leakage
Xenable_b_p1 enable_b EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xenable_b_p2 enable_b pd_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xenable_b_n1 enable_b EN enable_stack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xenable_b_n2 enable_stack pd_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xenable_p enable enable_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xenable_n enable enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* auto-zero
Xzero_b_p1 zero_b AZ VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_b_p2 zero_b enable VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_b_n1 zero_b AZ zero_stack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_b_n2 zero_stack enable VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_p zero zero_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_n zero zero_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input switches: also closed while disabled, so the input nodes can't float above VDDA (the input
* caps would carry a rise of OUTP past the rail) and leak, which moves the floating loads in a frame
Xinput_b_p1 input_mid AZ VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinput_b_p2 input_zero_b enable_b input_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinput_b_n1 input_zero_b AZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinput_b_n2 input_zero_b enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinput_zero_p input_zero input_zero_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinput_zero_n input_zero input_zero_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch clock
Xfire_b_p1 fire_b LATCH VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfire_b_p2 fire_b enable VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfire_b_n1 fire_b LATCH fire_stack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfire_b_n2 fire_stack enable VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfire_p fire fire_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives the latch clock
Xfire_n fire fire_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIAS
Xreference_switch reference_source enable_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ source side: full drive at 1.62 V
Xreference_diode IBIAS IBIAS reference_source VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt keeps IBIAS near 1 V
Xmirror_switch mirror_source enable_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same drop as the reference switch
Xmirror nbias IBIAS mirror_source VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1
Xtail_diode nbias nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, weak inversion
Xtail_clamp nbias enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ disabled: tails off

* PREAMP FIRST STAGE
Xtail1_a tail1 nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two units: 2 uA
Xtail1_b tail1 nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* each input device drawn as two halves in common centroid (A B B A), so the halves are instances here
Xpair1_p_a first_n input_p tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ weak inversion for gm and noise: 4/1 in all
Xpair1_p_b first_n input_p tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpair1_n_a first_p input_n tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpair1_n_b first_p input_n tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload1_p first_n first_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ strong inversion: output near VDDA-0.8
Xload1_n first_p first_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xcross1_p first_n first_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.63 l=4 ad=0.18 as=0.18 pd=1.84 ps=1.84   $ 3/4 of the diode: load conductance down 4x
Xcross1_n first_p first_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.63 l=4 ad=0.18 as=0.18 pd=1.84 ps=1.84
Xidle1_p first_n enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ disabled: the stage's outputs, and through the closed input switches the input nodes, sit hard on VDDA
Xidle1_n first_p enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbandwidth first_p first_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 450 fF: about 200 kHz, sets the noise bandwidth

* INPUT CAPACITORS AND AUTO-ZERO SWITCHES
* lvt nfets in the first stage's switches: a regular pair has 1 MOhm at the 0.79 V the stage's outputs
* sit at, 1.62 V and 0 C, and 56 kOhm with them; lvt pfets as well spread the offset after auto-zero
* wider (30 samples: -0.160..+0.223 mV against -0.168..+0.145)
Xinput_cap_p INP input_p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2   $ 250 fF: about 8x the gate it drives
Xinput_cap_n INN input_n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
Xswitch1_np input_p input_zero first_n VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: least charge injected
Xswitch1_pp input_p input_zero_b first_n VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ L = 0.35: a minimum-length pfet leaks nA onto the input node when disabled, which moves the loads through the input cap
Xswitch1_nn input_n input_zero first_p VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch1_pn input_n input_zero_b first_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PREAMP SECOND STAGE
Xcoupling_cap_p first_p coupled_p sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1   $ 100 fF: its kT/C is divided by the first gain
Xcoupling_cap_n first_n coupled_n sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
Xtail2 tail2 nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one unit: 1 uA
Xpair2_p_a second_n coupled_p tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the first stage at half the current: 2/1 in all, halves as above
Xpair2_p_b second_n coupled_p tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpair2_n_a second_p coupled_n tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpair2_n_b second_p coupled_n tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload2_p second_n second_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ L doubled for half the current: same levels
Xload2_n second_p second_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xcross2_p second_n second_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.63 l=8 ad=0.18 as=0.18 pd=1.84 ps=1.84
Xcross2_n second_p second_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.63 l=8 ad=0.18 as=0.18 pd=1.84 ps=1.84
Xswitch2_np coupled_p zero_late second_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: least charge injected
Xswitch2_pp coupled_p zero_late_b second_n VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch2_nn coupled_n zero_late second_p VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch2_pn coupled_n zero_late_b second_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATE RELEASE OF THE SECOND STAGE
* The second stage keeps auto-zeroing for about 2 us after AZ falls, so it also stores the
* first stage's residual offset and the kT/C frozen on the input capacitors.
Xrelease_up release zero_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ recharges within AZ
Xrelease_gate release zero_b release_stack1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrelease_sink1 release_stack1 nbias release_stack2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two units stacked: about 0.5 uA
Xrelease_sink2 release_stack2 nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrelease_clamp release enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrelease_cap release VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF: 1.4..2.9 us with the sink
Xzero_late_b_p zero_late_b release VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long L: slow input ramp
Xzero_late_b_n zero_late_b release VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_late_p zero_late zero_late_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_late_n zero_late zero_late_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STRONGARM LATCH
Xstrongarm_tail strongarm_tail fire VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small: the preamp gain of about 250 covers its offset
Xstrongarm_pair_p strongarm_drain_p second_p strongarm_tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ L=0.5 limits kickback and offset
Xstrongarm_pair_n strongarm_drain_n second_n strongarm_tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstrongarm_cross_np decide_p decide_n strongarm_drain_p VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xstrongarm_cross_nn decide_n decide_p strongarm_drain_n VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xstrongarm_cross_pp decide_p decide_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xstrongarm_cross_pn decide_n decide_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xstrongarm_reset_p decide_p fire VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ precharge while LATCH is low
Xstrongarm_reset_n decide_n fire VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xstrongarm_reset_drain_p strongarm_drain_p fire VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xstrongarm_reset_drain_n strongarm_drain_n fire VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECISION BUFFERS
Xset_p set decide_p VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ equal loads on both latch outputs
Xset_n set decide_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclear_p clear decide_n VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclear_n clear decide_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
Xresult_p1 result_stack1 clear VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ NOR: wider PMOS for the stack
Xresult_p2 result_stack2 result_b result_stack1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresult_p3 result enable_b result_stack2 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresult_n1 result clear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xresult_n2 result result_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xresult_n3 result enable_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ disabled: OUT = 0
Xresult_b_p1 result_b_stack set VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresult_b_p2 result_b result result_b_stack VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresult_b_n1 result_b set VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xresult_b_n2 result_b result VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
Xout_p OUT result_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives the logic input
Xout_n OUT result_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends comparator
