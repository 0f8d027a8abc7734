Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the specification and the plan, and a second reading later added four cases.
Each finding below is kept with the fix we made and the run that covers it.
Where the cover is not built yet, the item is in ``signoff/pending``. Figures in
the failing-case column are the reviewers' own estimates, not runs of ours;
figures in the covered-by column come from the signoff run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The kit gives every npn13G2 instance its own 10 % sigma of IS. A
       single-instance Q1 moves VREF by about 13 mV sigma against 12 mV for
       the whole output.
     - breaks vref_sigma
     - Every site of the array is nine parallel instances (Q1 9, Q2 72), Q3
       is nine. No ``m=`` on a matched device.
     - vref_sigma (1.41 % over 30 samples at tt, signoff run). The array's
       own VBE spread bench is not built yet (pending).
   * - 2
     - VREF goes as G2, and binary series segments make R2, not G2, linear
       in code. Code 32 then misses 0.600 V or the steps grow to 3.8 mV.
     - breaks vref_typical or the range
     - Bits 3 to 5 switch parallel legs, bits 0 to 2 short segments of the
       fixed leg. Segments and legs are sized together for even steps.
     - vref_typical, trim_range_down, trim_range_up, and the project's
       step_max row (trim bench)
   * - 3
     - Iin follows G2, so the trim moves the T^2 term, and a two-term trim
       law mispredicts by up to 3.5 mV.
     - breaks tc and vref_trimmed at large moves
     - Centred design (zero slope at code 32 at tt). The trim law carries a
       g^2 term, taken from the simulated code law.
     - tc and vref_trimmed at every corner and supply, the arnbg.trim tests
   * - 4
     - Non-PTAT mismatch is trimmed as slope, about 41 ppm/C at one sigma,
       and the tc row runs at nominal matching only.
     - breaks 30 ppm/C for production parts
     - Matching sized as in the plan. The TC after trim over 30 mismatch
       samples is a row of the project's own.
     - not built yet (pending)
   * - 5
     - The amplifier's offset reaches VREF with a gain of about 5.5, not 4.3.
     - degrades margin
     - Budgets use 5.5.
     - vref_sigma. The amplifier's own offset bench is not built yet
       (pending).
   * - 6
     - With vg held by a Miller stage, 45 dB at 10 kHz needs a 10 MHz
       crossing and leaves about 33 degrees of margin.
     - breaks psrr_10k or the phase margin
     - The second stage sinks from the mirror's diode master, so vg follows
       vdd, with a capacitor from vg to vdd.
     - psrr_10k, psrr_10m, loop_phase_margin, loop_gain_margin
   * - 7
     - Near zero current VA - VB is below the amplifier's offset, so zero
       current is stable for half the parts, and no VBE threshold works at
       both ends.
     - breaks start-up
     - Current-mode release from a sense copy of the mirror.
     - startup, startup_mismatch
   * - 8
     - At 3.6 V a rail-to-rail gate exceeds the 3.3 V gate rating.
     - breaks the part over its life
     - Trim pins drive the switch gates directly, and the start-up sinks a
       limited current.
     - the project's vgs_max row (vref bench, every corner)
   * - 9
     - HBT and resistor corners move only with the MOS corner, and some rows
       ran at one supply.
     - a row passes in CI and fails on silicon
     - psrr, startup and the trim rows run at 3.0, 3.3 and 3.6 V. The crossed
       corners are run outside CI before the corners close.
     - crossing runs, not made yet
   * - 10
     - A model that trims itself can pick a code one step away from the
       transistors' code.
     - breaks model_agreement
     - The model is evaluated at the transistors' code.
     - model_agreement, not built yet (pending)
   * - 11
     - squarer_law allows 5 % of 2IB, more than the TC margin, and k sized
       from an estimate over-corrects.
     - uses up the TC margin
     - A row of our own holds the error within 1 % of 2IB for Iin from 1.2IB
       to 3.2IB. k = 1/5 comes from the simulated curvature.
     - the project's law_err_mid row (squarer bench)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At ff and -40 C a core resting at half current has both bipolars off,
       and a part with the wrong offset sign stays at about 0.3 V. If the
       startup bench takes its final value from the end of the same run, the
       stuck part counts as settled.
     - breaks start-up unseen
     - R1B is 5 % below R1A, so VB is under VA at any current with the
       bipolars off. The final value comes from the sample's own operating
       point with the bipolars on, and a run that never settles, or whose
       operating point has them off, fails.
     - startup, startup_mismatch
   * - 2
     - Trimming again at each supply hides line regulation in vref_trimmed
       and tc.
     - breaks vref_trimmed unseen
     - The trim bench chooses the code once at 3.3 V and 27 C, and keeps it
       at 3.0, 3.3 and 3.6 V.
     - vref_trimmed, tc
   * - 3
     - A Miller capacitor from vg to the second stage couples supply ripple
       into the mirror current, 21 dB against 45 dB.
     - breaks psrr_10k
     - The compensation capacitor runs from o1 to vss, and nothing but the
       master and its capacitor to vdd sits on vg. The NMOS cascode between
       the second stage and vg is kept.
     - psrr_10k
   * - 4
     - A reading away from 27 C referred with the design's slope picks the
       wrong code for a part with a PTAT error.
     - breaks vref_trimmed for parts trimmed hot
     - arnbg.trim solves for the code at the measured temperature, with the
       PTAT term scaled as T and the g^2 term as T^2, against the design's
       own output there.
     - test of a part 24 mV high read at 85 C
