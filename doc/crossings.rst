Crossings
=========

The locked corners hold the passives at two fixed sets against the MOS
corner, plus two crossed corners. Before the corners counted as closed, each
block's shortest bench ran once at every MOS corner (tt, ss, ff, sf, fs) with
both passive sets, at -40 and 105 C and at 3.0 and 3.6 V: 40 points a bench.
The passive sets are

- lowr: rppd bcs (lowest resistance, most core current), cap bcs, npn wcs;
- highr: rppd wcs, cap wcs, npn bcs.

Figures come from ``make crossings`` (``tools/crossings.toml``, outside CI) on
the circuit of the kept sizing, with the drawn qarray, rnet and squarer
extracted. Each cell gives the range over the four temperature and supply
points of that corner.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 14 22

   * - Corner
     - law_err_mid, %
     - Loop margin, deg and dB
     - PSRR at 10 kHz, dB
     - Start-up, us
     - VREF at code 32, V, and supply, uA
   * - tt lowr
     - 0.24 to 0.78
     - 51.5 to 61.8, 11.5 to 14.4
     - 61.7 to 65.8
     - 11.7 to 12.8
     - 0.6042 to 0.6074, 34.7 to 35.2
   * - tt highr
     - 0.24 to 0.78
     - 55.5 to 65.4, 12.7 to 15.8
     - 62.8 to 67.5
     - 11.5 to 15.2
     - 0.5943 to 0.5964, 27.9 to 28.5
   * - ss lowr
     - 0.35 to 0.87
     - 52.8 to 62.8, 11.9 to 14.7
     - 45.8 to 65.7
     - 12.0 to 12.9
     - 0.6041 to 0.6073, 34.7 to 35.2
   * - ss highr
     - 0.35 to 0.87
     - 56.7 to 66.3, 13.1 to 16.1
     - 61.5 to 66.7
     - 10.2 to 14.7
     - 0.5942 to 0.5963, 27.9 to 28.5
   * - ff lowr
     - 0.17 to 0.82
     - 50.1 to 60.7, 11.1 to 14.1
     - 63.2 to 66.9
     - 11.4 to 12.5
     - 0.6043 to 0.6075, 34.7 to 35.3
   * - ff highr
     - 0.17 to 0.82
     - 54.2 to 64.4, 12.3 to 15.4
     - 63.6 to 67.7
     - 10.5 to 15.0
     - 0.5944 to 0.5965, 27.9 to 28.5
   * - sf lowr
     - 0.23 to 0.79
     - 51.5 to 61.8, 11.5 to 14.4
     - 62.5 to 66.6
     - 11.5 to 12.4
     - 0.6042 to 0.6074, 34.7 to 35.2
   * - sf highr
     - 0.23 to 0.79
     - 55.5 to 65.4, 12.7 to 15.8
     - 63.2 to 67.6
     - 10.3 to 13.2
     - 0.5943 to 0.5964, 27.9 to 28.5
   * - fs lowr
     - 0.26 to 0.77
     - 51.5 to 61.7, 11.5 to 14.4
     - 60.6 to 65.4
     - 12.2 to 12.9
     - 0.6042 to 0.6074, 34.7 to 35.2
   * - fs highr
     - 0.26 to 0.77
     - 55.5 to 65.3, 12.7 to 15.7
     - 62.3 to 67.3
     - 14.7 to 15.6
     - 0.5943 to 0.5964, 27.9 to 28.5

What moved
----------

Nothing failed a row. Against the five locked corners of the signoff run:

- The slowest start moved from 14.8 us (slow_cold_crossed, -40 C, 3.3 V) to
  15.6 us at fs (slow PMOS) with the high-resistance set (least core
  current), -40 C, 3.0 V.
- The least phase margin is 50.1 degrees at ff with the low-resistance set,
  -40 C, a little above the 49.2 of the locked fast_hot (ff, rppd wcs, cap
  bcs, npn bcs), a set that no crossing repeats. Both have cap bcs, and in
  every MOS corner the low-resistance set, with cap bcs, has the lower
  margin.
- PSRR at 10 kHz is set by the squarer's xnbias at ss with the
  low-resistance set, 105 C, 3.0 V (45.8 dB, as at slow_cold); sf and fs
  stay above 60 dB.
- The squarer's law error does not depend on the passives; its worst is at
  ss, -40 C, 3.0 V (0.87 %), as at slow_cold.
- VREF at code 32 and the supply current follow the rppd corner, not the
  MOS corner: 0.5942 to 0.6075 V and 27.9 to 35.3 uA.
- The largest gate voltage is 3.18 V (trim switch of bit 5, 105 C, 3.6 V)
  with the high-resistance set at every MOS corner, and the settled
  start-up current into the core at most 0.32 nA (ff, low-resistance set,
  105 C, 3.6 V).

No new row was needed. The crossed corners slow_cold_crossed and
fast_hot_crossed of the locked limits already run in CI.
