.subckt yucca_dac VDDA VSSA VREFH VREFL OUTP OUTN PD CLK BITP BITN DRVEN CONV KEEP AZ LATCH BUSY CMP
* BIAS AND AMPLIFIER
XBIAS VDDA VSSA PD ibota ibcmp bias
XOTA VDDA VSSA sump sumn oap oan cmfb vbcm PD ibota ota
XCMPH VDDA VSSA CLK CONV DRVEN PD cm_refresh_b cm_refresh_late cm_share_b cm_share_late cm_preset cmfb_phase
XCMFB VDDA VSSA oap oan cmfb vbcm VREFH VREFL cm_refresh_b cm_refresh_late cm_share_b cm_share_late cm_preset cmfb

* RELAXATION HALVES
* p half: bottom plate on the amplifier's INN (sumn), top plate flips onto OAP
XDRVP VDDA VSSA VREFH VREFL BITP DRVEN tdel PD drvp driver
XDRVN VDDA VSSA VREFH VREFL BITN DRVEN tdel PD drvn driver
XRC VSSA drvp topp sumn drvn topn sump rc_pair

* HOLD SWITCHES AND SEQUENCER
XSEQ VDDA VSSA CONV DRVEN KEEP PD tdel rst rstb flip flipb outsw outb strong strongb pdb holdseq
XHSW VDDA VSSA topp topn sump sumn oap oan OUTP OUTN rst rstb flip flipb outsw outb strong strongb PD pdb holdsw

* CALIBRATION COMPARATOR
XCMP VDDA VSSA OUTP OUTN AZ LATCH BUSY PD ibcmp CMP comparator

* WIRE LOADS
* estimates of the wiring between the cells; each drawn cell's own wiring is in its extraction
CWSP sump VSSA 20f
CWSN sumn VSSA 20f
CWTP topp VSSA 30f
CWTN topn VSSA 30f
CWOP oap VSSA 50f
CWON oan VSSA 50f
CWUP OUTP VSSA 100f
CWUN OUTN VSSA 100f
.ends
