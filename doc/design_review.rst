Design review record
====================

The plan was reviewed before any circuit was drawn, and the first circuit again once it calibrated
and held codes at every corner. Each finding below gives its failing case, its severity, the fix or
the reason for none, and the test or run that now covers it. Rows named here are rows of
``signoff/yucca.toml`` or of the locked limits it includes; benches are under ``benches/``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - every frame at typical: the hold sequence put each cap across the amplifier's shorted input
       and output, so every code held the offset
     - serious
     - bottom plates stay on the summing nodes through the frame; the sample is the reset opening,
       after T_del; only then do the top plates join the outputs
     - rows ``main_typical`` and ``main`` (a flat ramp fails both) and ``step_error``;
       ``holdsw_seq`` prints the reset-to-flip gap
   * - R2
     - wake at code 1023 and a full-scale held step kicked the summing nodes below ground
     - serious
     - summing nodes at VCM; power-down ties OUTP to OUTN; the wake frame keeps the output switches
       closed through its bits; the loads join through 60 kOhm before the strong switch
     - rows ``settle_summing_margin`` and ``wake_summing_margin`` (at least 0.1 V from either rail
       over the whole run after release)
   * - R3
     - off switches leak nA at ff_1v98_85 against a droop budget of pA
     - serious
     - reverse gate drive on every switch of a held node, no switch from a held node to a rail
     - rows ``hold_droop`` and ``load_droop`` at ff_1v98_85 (bench ``droop``)
   * - R4
     - reset released under PD, or PD raised mid-search, kept a radix of 1.0002 or 2.9998
     - serious
     - calibration runs only with PD low and the bias up; PD aborts it and restores the radix
     - row ``logic_bench`` (cases: reset under PD, PD mid-calibration, a new code during it);
       planted fault ``search_sign``
   * - R5
     - T_del sized against a resistor time constant three times too small
     - serious
     - T_del 150 to 250 ns, tracking the RC; the resistor as 8 series segments a half, drawn
     - ``holdsw_seq`` prints T_del at each corner; rows ``step_error`` and ``main``
   * - R6
     - the fastest RC corner (ff, res and cap low, 0 C) was not a sign-off corner
     - serious
     - ff_1v98_0 is a locked corner; tau sized so that r0 stays below 2 there
     - row ``rc_radix`` of ``signoff/rc_pair.toml`` (extracted r0 between 1.44 and 1.99);
       ``cal`` prints the radix found

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ``cal`` ran past its 40-minute time-out at every corner on a busy machine of the CI kind
     - serious
     - model evaluation bypassed where a device's terminals have not moved, charge tolerance 1e-13 C,
       KLU, a 100 ns step bound, only the measured vectors saved, the run stopped at the last mark,
       and each code loaded as the previous frame ends; the faults aim at short benches
       (``bias_startup`` at the start-up row)
     - the ramp's codes agree with the former settings (20 ns, neither bypass nor KLU) within
       0.044 LSB at tt_1v80_27, 3.1 times faster (``cal``, both runs side by side on this machine);
       ``cal``'s time in CI is in the README
   * - F2
     - the hold-droop row read exactly 0 at ff_1v98_85, because both halves leak alike
     - serious
     - ``droop`` reads each summing node's held charge as the voltage across its cap, each alone,
       and bounds the differential droop by the worse of the two; it also prints the CMFB node's
       own droop and the output common mode's drift
     - row ``hold_droop`` at ff_1v98_85
   * - F3
     - every refresh (64 us) floated the loads for a frame and kicked them by 0.26 to 0.38 LSB: a
       15.6 kHz spur on the sensor cell
     - serious
     - half-size charge-cancelling dummies on the load side of the output switches; the refresh
       period a parameter of the logic, set to 896 cycles (it was 64), from the worst single-node
       droop of the extracted macro at ff_1v98_85 with the first drawing of the hold switches (0.263
       LSB over 1024 cycles); with today's drawing it is 0.150 LSB over 896 cycles
     - rows ``refresh_spur`` (``droop`` prints the spur's size and its rate, 1.12 kHz) and
       ``open_kick`` of ``signoff/holdsw.toml`` (the switch cell's kick at every corner)
   * - F4
     - the summing nodes reached -0.31 V at ss_1v62_85 after power-down release
     - moderate
     - in power-down the flip and reset switches close and the drivers hold VREFL on the top plates,
       so each cap keeps no charge and the summing nodes sit at VREFL; the wake frame waits three
       cycles more, until the amplifier's common-mode loop is up (the sinks start after the sources)
     - row ``wake_summing_margin``, now over the whole run after each release
   * - F5
     - the review table was kept elsewhere and without severity
     - minor
     - this file
     - \-
   * - F6
     - the amplifier's DC gain was 69.7 dB at ss_1v62_85, under the 74 dB budgeted for INL
     - serious
     - the pfet cascodes left 0.19 V at the 1.2 V output when slow and hot: they now run in weak
       inversion, the sources and the other cascodes are resized, 0.6 pF compensation on each output
     - row ``ota_gain`` at every corner (75.3 dB least, ss_1v62_85); row ``ota_gain`` of
       ``signoff/ota.toml`` on the extracted amplifier. The model shows a bow of the same kind
       (0.53 LSB at tt_1v80_27 and ss_1v62_85 before the driver's mend, against 0.48 and 0.78 LSB in
       that run over a sample of codes on an older commit); its fitted gain over the swing moves INL
       by under 0.02 LSB (``inl_without_amplifier_gain_lsb``), and its cause was a last-bit residue
       at the hand-over to T_del, mended in the driver (``doc/failures.md``, Driver); row ``inl``
       (``model``) at every corner
   * - F7
     - the model's search must carry the comparator's fitted residual offset, or it judges INL at
       another r than the transistors find
     - serious
     - ``benches/model/comparator.spice`` bisects the residual offset after auto-zero over
       +-8 mV and fails outside it; the model's search decides on V_B - V_A against that offset
     - planted fault ``cmp_az_switch`` (a 2.3 mV offset after auto-zero), caught by row ``inl``

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - P1
     - nothing generates VCM, so a bench would add an ideal third reference
     - serious if true
     - the case does not hold for this circuit: ``cmfb`` refreshes its capacitors from VREFH and
       VREFL, one half of each side on each, so the output common mode is their mean; no bench has
       a VCM source
     - row ``vcm_from_references`` (bench ``vcm``: references moved to 0.30 and 1.20 V)
   * - P2
     - the active-current bench cannot see the logic's current
     - serious
     - ``active`` is a command bench (``benches/active.sh``): the analog deck's current over
       calibration and over the ramp, plus the routed logic's power at 1 MHz from OpenSTA on the
       routed netlist with a VCD of a gate-level simulation through a whole calibration and the ramp
     - row ``active_current`` (``active.i_total_ua``, tt_1v80_27)

Review of the drawn core and the model
--------------------------------------

The third review read every netlist, bench, layout script and configuration at the point where the
core was drawn and the model fitted, and ran the noise deck's operating point, the flip switch alone,
the linearity code's tests under mutation and a bare MIM unit's extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - G1
     - ``hold_noise`` took every figure around an amplifier at the rail: the CMFB node has no DC
       path in hold, so OUTP = OUTN = 1.769 V on 1.80 V at tt_1v80_27 (58.0 to 82.3 uVrms signed off)
     - serious
     - a DC-only loop (E source through 1e16 H) puts the output common mode of the held copy and
       the sampling copy on the references' mean, and a source behind 1e14 H gives each cap the held
       code's voltage; the deck prints both copies' levels and gives no figure when a common mode is
       more than 20 mV off or the held difference misses its code by 20 mV. The other noise decks
       were read for the same trap: ``ota_noise`` and ``cmp_noise`` were in no configuration (their
       work had moved into the model's decks) and fixed the summing nodes through 1e15 Ohm, below
       the junctions' gmin, so both were removed; the model's OTA deck fixes its summing nodes
       through inductors and its common mode through a source from the sensed outputs, and its
       comparator deck gives the open auto-zero nodes noiseless resistors
     - rows ``hold_noise`` (midscale) and ``hold_noise_worst_code``; midscale 70.4 to 86.4 uVrms
       over the five corners (clean-clone CI run of commit c130fb4)
   * - G2
     - the flip switch (regular Vt) has 145 kOhm to 950 kOhm near 0.85 to 0.95 V at ss_1v62_0; its
       noise reached 352 uVrms at code 704 there
     - serious
     - lvt flip switches of the same size (5.1 kOhm at worst) and an lvt power-down tie (1.3 MOhm
       before); ``ota_ac`` runs through the hold switch cell itself, where the reset switches' 12 kOhm
       at 0.8 V took the reset loop's phase margin to 54 deg at ss_1v62_0, so they were widened to
       nfet 2, pfet 4 (62.1 deg); bench ``switch_ron`` prints every switch over its range
     - rows ``hold_noise_worst_code`` (midscale and ten codes that put OUTP or OUTN across 0.85 to
       1.05 V, every corner; 89.0 uVrms worst, at ss_1v62_85, CI run of c130fb4) and
       ``flip_switch_resistance`` (ss_1v62_0); the comparator's auto-zero input switches, 1.06 MOhm
       at their level, got lvt nfets (40 kOhm), ``switch_ron``
   * - G3
     - ``settle`` passed when nothing stepped (-46 us)
     - moderate
     - no figure unless the held step is 1.6 V within 0.05 V
     - row ``settling`` (a missing step now fails it)
   * - G4
     - the search returned only odd radices and landed 1.9 to 2.6 codes above r0 x 4096 on an ideal
       DAC, the largest term of INL
     - serious
     - successive approximation over [1, 2) from 1.5 in the same twelve frames, and the pair taken
       in 14-bit codes: the bias came from deciding at V_B = V_A, where the right radix leaves one
       step of the pair. Logic and model changed together
     - ``make bits-dump`` and ``tests/test_bits.py``: 6021, 6349, 6758, 7373, 8069 for r0 = 1.47,
       1.55, 1.65, 1.80, 1.97; ``model`` prints the radix found against the best one
       (1 or 2 codes above the best at every corner, CI run of c130fb4)
   * - G5
     - INL was judged on one noiseless search
     - moderate
     - ``inl_lsb`` is the worst over the noiseless search and 100 seeded noisy calibrations;
       ``inl_noiseless_lsb`` is printed beside it
     - row ``inl``: 0.20 to 0.56 LSB over the corners (CI run of c130fb4), against 0.755 at
       ss_1v62_0 over the same 100 calibrations before the search's mend; 0.56 at ss_1v62_0 misses
       the stretch row (``inl_stretch_drawn`` in ``signoff/pending``)
   * - G6
     - ``agree_lsb`` compared magnitudes
     - minor
     - signed step errors on both sides, the transistor's from the pair's levels
     - row ``agreement``
   * - G7
     - the merged OTA extraction repeated one finger's junction areas M times (OUTP 51.0, OUTN
       36.0 um2)
     - moderate
     - ``layout/junctions.py`` sums them over each device's fingers from an unmerged extraction and
       fails unless every net's totals match (27.8 um2 on each output)
     - ``make layouts``; configuration ``signoff/ota.toml``
   * - G8
     - Magic counts 22.7 fF between a MIM unit's plates beside the device (4.5 % of tau)
     - moderate
     - confirmed on a bare unit; signoff's own extraction carries it, so it is listed as a
       ``tool:`` row and ``rc_tau`` prints r0 both ways (1.6229 and 1.6575 at tt_1v80_27)
     - ``make mim-unit`` in ``make test``; ``mim_plate_cap`` in ``signoff/pending``
   * - G9
     - the OTA's output tracks are not mirrored, and BOTP and BOTN couple across the inputs
     - minor
     - the OTA's output tracks in mirrored order with a VSSA line between INP and INN (OUTP 135.6,
       OUTN 134.5 fF extracted); VSSA m4 shields between the RC pair's bottom-plate tracks (BOTN-BOTP
       14.1 to 4.6 fF; the rest is neighbouring MIM units' bottom plates, 1.2 um apart, where the
       kit's rules leave no room for a shield)
     - configurations ``signoff/ota.toml`` and ``signoff/rc_pair.toml`` (DRC, LVS, their rows)
   * - G10
     - the comparator's second stage still auto-zeroed when frame B opened the output switches
     - minor
     - frame B waits four cycles after AZ, past the 1.4 to 2.9 us release
     - the logic's bench (its step schedule check)
   * - G11
     - the 896-cycle refresh left 9 % of the droop budget
     - minor
     - a shorter refresh period
     - row ``hold_droop``: 0.196 LSB at ff_1v98_85 (CI run of c130fb4); the period is now 512
       cycles, because the wider reset switches (G2) took the droop over 768 cycles to 0.263 LSB
   * - G12
     - the DNL code was not tested on a non-ideal transfer
     - minor
     - the bowed case's DNL is asserted code by code with its sign
     - ``tests/test_linearity.py`` (``test_dnl_with_its_sign``)
   * - G13
     - wake at the slow corners' own radix (M = 22), released after an edge: 30.08 us
     - minor
     - the bench calibrates; the wake frame starts a cycle sooner
     - row ``wake`` (29.10 us worst, CI run of 1f045bf); the logic's bench
