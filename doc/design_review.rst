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
     - vref_sigma (0.96 % over 30 samples at tt, signoff run), and the
       spread of VBE(Q1) - VBE(Q2) over 30 samples in the array's own
       configuration (signoff/arnbg_qarray.toml)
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
     - the project's tc_mismatch row, missed and pending with its best
       figure (see the third table)
   * - 5
     - The amplifier's offset reaches VREF with a gain of about 5.5, not 4.3.
     - degrades margin
     - Budgets use 5.5.
     - vref_sigma, the amplifier's offset bench (amp_offset) and the
       model's sensitivity of VREF to the offset (-5.46 V/V at tt, model
       bench)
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
     - "Crossings" (doc), from ``make crossings``
   * - 10
     - A model that trims itself can pick a code one step away from the
       transistors' code.
     - breaks model_agreement
     - The model is evaluated at the transistors' code.
     - model_agreement (model bench), which prints the model's own code
       beside the transistors' code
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

Corners, mismatch and the drawn core
------------------------------------

A review of the first cut read the netlists and ran the circuit over the whole
box: five MOS corners, both rppd and npn corners, -40, 27 and 105 C, 3.0 and
3.6 V. Its figures in the failing-case column are the review's own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, rppd and rhigh bcs, 105 C, 3.6 V the rhigh bootstrap nearly
       matched the 1:1 release, the gate node rested at 0.35 V and xnb drew
       6 nA from b: 18.7 ppm/C trimmed and 39.4 dB at 10 kHz. At
       slow_cold_crossed, -40 C, 3.0 V the start took 26.2 us.
     - breaks tc, psrr_10k and startup
     - rppd bootstrap that follows the core's resistors, release through six
       copies of the sense unit (2.3 times the bootstrap once settled), the
       start carried by injection into o1 under an NMOS cascode, the 8 Mohm
       shunt removed. A later resizing added two injection copies and one
       into ib.
     - startup, startup_mismatch, psrr_10k, tc, and the project's
       startup_leak row (settled current from the start-up into the core,
       at most 1 nA at every corner, -40 and 105 C, 3.0 and 3.6 V)
   * - 2
     - At ss, 105 C, 3.0 V n2 fell to 0.16 V, the squarer's IB sink and
       the Q3 cascode and xnvc were in triode: 41.0 dB at 10 kHz.
     - breaks psrr_10k
     - IB sinks 40u by 30u in weak inversion, 2IB sink centred 0.19 % wide,
       Q3's cascode bias lowered, mirror cascode bias xpvc1 five units wide.
       xnbias keeps 7 mV, stated in its comment.
     - psrr_10k at -40, 27 and 105 C, law_err_mid; ``tools/op_box.py``
       for every device's margin over the box (outside CI)
   * - 3
     - vgs_max read the transient at 120 us, before pn settled; at sf,
       27 C, 3.6 V xno's gate-drain voltage reached 3.33 V.
     - breaks the gate rating
     - The row reads the vref bench's settled operating point. The
       injection devices sit under a cascode, so their drains stay under
       1.4 V.
     - vgs_max (every corner), ``tools/op_box.py`` over the box
   * - 4
     - The trimmed TC over mismatch was never run: four of ten samples
       above 30 ppm/C, worst 63.9, from flat errors of the amplifier and
       the mirror.
     - breaks tc for production parts
     - Amplifier pair 1000 um2 with bodies on the tail, loads 12u by 40u,
       mirror outputs 6u by 30u; amplifier offset bench; mismatch
       contribution table in "Mismatch and the trimmed TC" (doc). Three
       sizings recorded in "Design failures"; the row is still missed.
     - the project's tc_mismatch row, pending with its best figure; the
       project's amp_offset_sigma row
   * - 5
     - Comments gave a sense to bootstrap ratio of two, k Isq of 0.08 uA
       and a 0.2 V floor for n2 that the corners do not hold.
     - misleads the next designer
     - Every sizing comment of the start-up, squarer, curvature block,
       amplifier and mirror rewritten from ``tools/op_box.py`` over the
       box and the benches named in it.
     - ``tools/op_box.py`` (outside CI)
   * - 6
     - Each block's shortest bench had never run with the passives crossed
       against the MOS corner.
     - a row passes in CI and fails on silicon
     - ``make crossings`` runs the squarer, loop, psrr, vref and startup
       benches at every MOS corner with both passive sets, -40 and 105 C,
       3.0 and 3.6 V. The two crossed corners are in the locked limits.
     - "Crossings" (doc), from ``make crossings``
   * - 7
     - The core was schematic only, with estimated wire loads.
     - rows judged on an unbuilt circuit
     - ``make layout`` draws arnbg_qarray, arnbg_rnet and arnbg_squarer
       from the kit's PCells, runs the kit's DRC, the project's LU.b and
       wide-line measurements, LVS and extraction; the three cells lose
       their wire loads and every binding row runs on their extracted
       netlists.
     - signoff/arnbg_qarray.toml, arnbg_rnet.toml, arnbg_squarer.toml
       (each SIGNOFF PASS), tests/test_rules.py
   * - 8
     - No planted fault guarded the loop's polarity or the drawn network.
     - a broken design passes unseen
     - Two [[fault]] patches: the amplifier's inputs swapped, caught by
       psrr_10k; a G2 leg left unconnected in the layout, caught by LVS.
     - the faults check of signoff/arnbg.toml and
       signoff/arnbg_rnet.toml


The model, its noise and the supply dip
---------------------------------------

The first-cut review also ran the output noise and a supply dip, which had no
row. These cases, and one about the model itself, are covered here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output noise 75.5 uV rms from 0.1 to 10 Hz and 168.6 uV rms from
       10 Hz to 100 kHz at tt, half of the low band from the amplifier's
       2u by 10u NMOS loads.
     - no row, a datasheet figure
     - The loads grew to 12u by 40u with the mismatch sizing. The model
       predicts the noise from .noise of every block, summed from the
       individual generators, with each block's noise referred to VREF by
       the model's own sensitivities.
     - the noise bench of the whole reference, and the project's
       noise_model_lf and noise_model_hf rows (model within 20 % of it at
       tt)
   * - 2
     - A dip of the supply to 1.5 V overshot VREF to 0.99 V at ff, 105 C,
       3.0 V before it recovered in 4 us.
     - no row, a datasheet figure
     - A dip bench (from the supply to 1.5 V for 10 us, 1 us edges) at
       every corner, -40 and 105 C, 3.0, 3.3 and 3.6 V. The overshoot is stated in the
       datasheet and not mended (see "Design failures").
     - the project's dip_recovery row (within 1 % in 20 us)
   * - 3
     - A slip that moves the model and the transistors together, such as the
       2IB subtraction mirror built at 1IB, leaves model_agreement met.
     - a broken design passes unseen
     - The model's own trimmed TC is a row at every corner, and the planted
       fault i2b_mirror_1ib names it.
     - the project's model_tc row; the faults check of signoff/arnbg.toml

The drawn core and the model
----------------------------

A review of what landed after the first cut ran the whole box again: five MOS
corners, all four pairings of rppd and npn corners, both capacitor corners,
-40, 27 and 105 C, 3.0 and 3.6 V, codes 0 to 63, three ramp times and three
dip depths. The lock now holds the loop and PSRR rows at codes 0, 32 and 63.
Figures in the failing-case column are the review's own runs; figures in the
covered-by column name ours.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - 43.1 degrees and 9.31 dB at code 0 (ff, rppd wcs, cap bcs, npn wcs,
       -40 C, 3.6 V). Lower G2 raises the gain at b.
     - breaks the loop rows at codes a part takes
     - A 23 kohm rppd zero in series with the 29 pF on o1, drawn as four
       MIM units.
     - loop_phase_margin and loop_gain_margin at codes 0, 32 and 63: 56.8
       degrees and 13.3 dB at worst over the locked corners (signoff run);
       56.8 degrees and 13.2 dB over the 40 crossings (``make crossings``)
   * - 20
     - VREF peaks at 1.88 V on a 10 us ramp and at 1.14 V after a dip to
       1.5 V. The injection leaves o1 above its operating point.
     - overstresses what the output feeds
     - For dips, a hold in the amplifier, driven by a replica mirror output
       that loses compliance before the loop does, shorts the inputs and ties
       o1 to its load's level. For the ramp, the injection is steered into o1
       only while o1 is below a replica of its operating level, and the
       start-up pulls the mirror's cascode bias so the outputs start with the
       master ("Start-up overshoot" in the design failures).
     - vref_peak and vref_peak_dip at the locked corners (startup and dip
       benches); at all 160 crossing points (``signoff sim
       tools/crossings.toml startup``) the peak is 0.655 V at worst, and
       settling misses 20 us at two points (20.26 us), open in
       ``signoff/pending`` with three recorded attempts: the 18 pF filter
       trades the two.
   * - 21
     - psrr_10k 45.8 dB at ss, rppd bcs, npn wcs, 105 C, 3.0 V, set by
       xnbias with 7 mV of saturation margin, and 37.7 dB at code 63.
     - breaks psrr_10k at other codes and for part of a lot
     - The bias sinks hang from a new node nd, and a follower drives n2 from
       it, so they keep 0.43 V of margin. The 2IB sink was retuned for the
       law error.
     - psrr_10k at codes 0, 32 and 63, 53.9 dB at worst; psrr_mismatch over
       30 samples at slow_cold, 105 C, 3.0 V, 60.4 dB at worst (signoff sim,
       drawn cells extracted)
   * - 22
     - 34.8 dB near 300 kHz at rppd wcs, -40 C, 3.0 V, and 30.7 dB at code
       63.
     - supply ripple reaches the output
     - Pb was in triode at code 63. The k diodes are 10u by 10u, and the top
       cell has an 18 pF output filter. Q3's cascode, in triode at code 63,
       was widened and its bias lowered.
     - psrr_min, the least PSRR from 10 Hz to 10 MHz, at codes 0, 32 and 63:
       40.1 dB at worst at the locked corners, and 40.1 dB at the 80
       crossing points (-40 C, code 63) where 15 pF had missed.
   * - 23
     - po and nc carry attoamperes once the start-up is released, so the
       cold operating point depends on the sweep that reached it.
     - an undefined state in silicon
     - xpopu holds po at vdd. nc sits where the off cascode follows mid.
       The start-up's later steering pair brought two more such nodes, its
       tail st and the replica vr; xpstu and xpvr hold them from mid.
     - every bench at tt with rshunt at 1e12, at 1e13 and without
       ("Design failures"); the project's rshunt is now 1e13
   * - 24
     - A trim switch sees 3.60 V from gate to body at 3.6 V, and the pin
       voltage from gate to source while the core is off.
     - breaks the part over its life
     - Bits 0 to 4 drive their switch gates through dividers, bit 5 through
       a diode clamp. The squarer follower's drain, which then read 3.60 V,
       hangs two PMOS diodes under vdd.
     - vgs_max over every hv gate oxide, settled and through a 10 us ramp
       with the pins at 3.6 V before vdd: 3.16 V at worst (vgs_ramp bench,
       locked corners, schematic)
   * - 25
     - Neither the locked corners nor the old crossings paired rppd wcs with
       npn wcs or bcs with bcs.
     - rows pass in CI and fail on silicon
     - tools/crossings.py writes all 40 pairings, and ``make crossings`` runs
       them outside CI.
     - "Crossings" (doc). After the start-up's repair its peak is met at
       every crossing point; its settling misses at two, open in
       ``signoff/pending``.
   * - 26
     - 39.8 uA at code 63 at ff, rppd bcs, npn wcs, 105 C, 3.6 V, and trim
       pins drawing 0.87 to 2.42 uA against their pulls.
     - budget
     - None for the edges. The datasheet gives the supply current over the
       box and the codes (31.9 uA typical), and each pin's current, from
       runs.
     - supply_current_box (printed, not gating); the datasheet's supply
       table
   * - 27
     - Of the records behind tc_mismatch, one met the row and one never ran
       the trim over mismatch; two of amp_offset_sigma's came from older
       runs.
     - the product's 30 ppm/C fails for some parts
     - Both rows ran again over 30 samples. tc_mismatch gave 34.1 ppm/C
       before the last repairs and 33.9 ppm/C after them, and those two
       records with the 44.8 ppm/C one are what the row now names; with the
       start-up's later repair it reads 30.8 ppm/C (sign-off run).
       amp_offset_sigma gave 0.234 mV.
     - tc_mismatch and amp_offset_sigma, open in ``signoff/pending`` with
       their records
   * - 28
     - The environment, the corner names, the settled reading, readings in
       millivolts, unwritable folders and the verdicts of ``make test``.
     - a user reads a wrong figure
     - Each case mended as the issue asks.
     - tests of each case (test_make, test_sim, test_trim, test_model)
   * - 29
     - False comments on the pair's inversion and margin, IB, xnbias, the
       trim pulls and k Isq, and an ABAB order that puts R1A's and R1B's
       centroids 2.4 um apart.
     - comments mislead the next designer
     - The comments were corrected against the box runs named beside them.
       The resistor row is common-centroid (R1A and R1B ABBA around R3 and
       the G2 legs).
     - the rnet configuration's rows on the new extraction
