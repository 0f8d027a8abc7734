Crossings
=========

The locked corners pair each MOS corner with one fixed set of passives, so
neither rppd wcs with npn wcs nor rppd bcs with npn bcs is ever run, and cap
bcs meets rppd wcs only at ff. ``tools/crossings.py`` writes all 40 pairings
into ``tools/crossings.toml``: every MOS corner (tt, ss, ff, sf, fs) against
both rppd corners, both npn corners and both capacitor corners. Corner names
read ``x_<MOS>_r<rppd>_n<npn>_c<cap>``, with b for bcs and w for wcs, so
x_ff_rw_nw_cb is ff MOS, rppd wcs, npn wcs and cap bcs.

``make crossings`` (outside CI) runs the squarer, loop, psrr, vref and
startup benches at every pairing, at -40 and 105 C and 3.0 and 3.6 V, and the
loop and psrr benches at codes 0, 32 and 63 too, with the drawn qarray, rnet
and squarer extracted. The squarer, loop, psrr and vref benches ran with the
15 pF output filter. The kept design has 18 pF, which raises the least PSRR
and lengthens the start-up (see "Design failures"), so the startup bench ran
with 18 pF, and so did the psrr bench again at the points where 15 pF had
missed.

Each cell gives the worst over the eight pairings of passives and the four
temperature and supply points (and the three codes where they apply).

.. list-table::
   :header-rows: 1
   :widths: 10 16 20 14 14 26

   * - MOS
     - law_err_mid, %
     - Loop margin, deg and dB
     - PSRR at 10 kHz, dB
     - Least PSRR, dB
     - VREF at code 32, V, and supply, uA
   * - tt
     - 0.55
     - 58.1, 13.6
     - 54.4
     - 39.4
     - 0.5940 to 0.6071, 28.3 to 36.5
   * - ss
     - 0.65
     - 59.4, 14.0
     - 54.8
     - 39.6
     - 0.5939 to 0.6071, 28.2 to 36.3
   * - ff
     - 0.59
     - 56.8, 13.2
     - 53.9
     - 39.0
     - 0.5940 to 0.6072, 28.4 to 36.7
   * - sf
     - 0.56
     - 58.2, 13.6
     - 54.5
     - 39.4
     - 0.5940 to 0.6071, 28.3 to 36.4
   * - fs
     - 0.59
     - 58.1, 13.5
     - 54.3
     - 39.3
     - 0.5940 to 0.6071, 28.4 to 36.6

Every row these benches hold is met at every pairing but one. With the
15 pF filter the least PSRR from 10 Hz to 10 MHz fell under 40 dB at 38 of
the 480 points, all at -40 C and code 63, the lowest 39.02 dB at
x_ff_rw_nw_cb, 3.0 V. With the kept 18 pF the psrr bench was run again at
all 40 pairings, -40 C, 3.0 and 3.6 V, code 63 (``signoff sim
tools/crossings.toml psrr``, drawn cells extracted): the least PSRR there is
40.10 dB at x_ff_rw_nw_cb, 3.0 V, so the row is met at the crossings too,
with 0.1 dB of margin. The other 400 points were not run again with 18 pF.
They gave at least 40 dB with 15 pF, and a larger filter from vref to vss
takes ripple out of the output at every frequency above its pole.
The loop's least margins sit at code 0, -40 C and 3.6 V with npn wcs and cap
bcs (56.8 degrees at x_ff_rb_nw_cb, 13.2 dB at x_ff_rw_nw_cb), where the
compensation zero keeps them well above 45 degrees and 10 dB.

The startup bench at all 40 pairings, -40 and 105 C, 3.0 and 3.6 V, with
18 pF (``signoff sim tools/crossings.toml startup``) first missed two rows
that the locked corners held: settling took 20.47 us at x_sf_rw_nb_cw,
105 C, 3.0 V, and VREF peaked at 0.676 V at x_fs_rw_nw_cb, -40 C, 3.6 V.
With the start-up's injection ended at o1's level and the pull on the
mirror's cascode bias ("Start-up overshoot" in the design failures) the same
run gives a peak of at most 0.655 V (x_fs_rb_nw_cb, 105 C, 3.6 V) at all 160
points and a settled start-up leak under 0.17 nA, but settling still takes
20.26 us at x_sf_rw_nb_cw and 20.20 us at x_sf_rw_nw_cw, 105 C, 3.0 V. The
slowest points have cap wcs and the highest peaks cap bcs, so the output
filter sets both; the settling row stays open in ``signoff/pending`` with
three recorded attempts.
