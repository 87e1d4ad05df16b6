.subckt cmfb VDDA VSSA OUTP OUTN CMFB VBCM VREFH VREFL REFRESH_B REFRESH_LATE SHARE_B SHARE_LATE PRESET

* switch gates from cmfb_phase: REFRESH_B, REFRESH_LATE put the refresh capacitors on the references,
* SHARE_B, SHARE_LATE put them across the sense capacitors; PRESET holds CMFB on VBCM through wake

* WAKE PRESET
* from power-down to the first bit cycle, CMFB sits on the replica level: the control node drifts to
* VSSA in power-down, and released there it sends the output common mode (and the summing nodes) to
* VDDA. The replica alone leaves the common mode tens of mV low, so the refresh takes over for the
* frame's bits
Xpreset CMFB preset VBCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: opens once, at the first bit cycle

* SENSE CAPACITORS
Xsense_p OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF: small against the 5 pF loads
Xsense_n OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ matches Xsense_p

* REFRESH CAPACITORS
* each side has one half on VREFH and one on VREFL, so the pair carries VCM with no differential kick
Xstore_p_high top_p_high bottom sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12   $ 75 fF: a side's two halves equal its sense cap, so each cycle halves the error
Xstore_p_low top_p_low bottom sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12   $ 75 fF
Xstore_n_high top_n_high bottom sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12   $ 75 fF
Xstore_n_low top_n_low bottom sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12   $ 75 fF

* REFRESH SWITCHES
Xto_high_p top_p_high refresh_b VREFH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ pfet alone: 1.24 V leaves an nfet no overdrive
Xto_high_n top_n_high refresh_b VREFH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 20 kOhm into 75 fF
Xto_low_p top_p_low refresh_late VREFL VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: 5 kOhm at 0.36 V
Xto_low_n top_n_low refresh_late VREFL VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ as Xto_low_p
Xto_replica bottom refresh_late VBCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: the four bottom plates are one node

* SHARE SWITCHES
* lvt pfet in the gates: at 0.8 V and 1.62 V an nfet or a regular pfet alone is near off at ss, 0 C
Xshare_high_p_n top_p_high share_late OUTP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
Xshare_high_p_p top_p_high share_b OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ about 55 kOhm at 0.8 V, ss, 0 C: 4 ns into 75 fF
Xshare_low_p_n top_p_low share_late OUTP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_low_p_p top_p_low share_b OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xshare_high_n_n top_n_high share_late OUTN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_high_n_p top_n_high share_b OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xshare_low_n_n top_n_low share_late OUTN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshare_low_n_p top_n_low share_b OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xto_sense bottom share_late CMFB VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: its injection shifts the output CM by about 1 mV

.ends cmfb
