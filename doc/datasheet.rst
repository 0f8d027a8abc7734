arnbg datasheet
===============

arnbg is a trimmed, curvature-corrected 0.600 V voltage reference for the
3.3 V analog domain, on IHP SG13G2 with sg13_hv MOS devices, npn13G2 bipolars
and rppd resistors. After one trim at 27 C its output holds within 30 ppm/C
from -40 to 105 C at every process and supply corner with nominal matching.

A Banba core sums a VBE current and a PTAT current in R3, so the output sits
well below the bandgap voltage. A two-stage amplifier holds the two core nodes
equal and drives the diode master of a cascoded PMOS mirror, so the mirror gate
follows vdd and supply rejection comes from the cascodes. A MOS translinear
squarer returns a T^2 current that cancels the curvature of VBE. A 6-bit trim
switches conductance in the PTAT leg, so that one reading at 27 C corrects both
the output and its slope. A start-up circuit pulls the core up and lets go once
a mirror copy passes half its target.

The output is the top of R3 (150.7 kohm at 27 C and tt, model bench) fed by
a current of 3.98 uA, so it must see a high-impedance input such as a buffer
or a comparator gate, and no DC load.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground, also the substrate of every device
   * - vref
     - output
     - 0.600 V after trim, for up to 2 pF and no DC load
   * - trim0 to trim5
     - input
     - static trim code, trim0 the least significant bit, driven to vss or to
       the 3.3 V domain's supply; open pins read code 32 through 2.38 Mohm pulls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 3.0 to 3.6 V
     - sg13_hv gates are rated for 3.3 V; no gate oxide sees more than
       3.19 V, settled or through a 10 us supply ramp with the trim pins at
       3.6 V before vdd (vgs_max, sign-off). A ramp of 1 us or faster takes
       some gate oxides above their 3.3 V rating (3.48 V from gate to drain
       of the mirror's tail copy on a 1 us ramp at slow_cold_crossed, -40 C,
       3.6 V, the vgs_ramp bench with its ramp shortened)
   * - Junction temperature
     - -40 to 105 C
     -
   * - Load on vref
     - at most 2 pF, no DC load
     - every figure below is taken with 2 pF
   * - Supply path
     - 1 ohm and 10 nH
     - as in every testbench
   * - Trim pins
     - static, 0 V or vdd
     - a pin driven against its pull draws 1.39 uA at tt, 27 C and 3.3 V,
       and 0.87 to 2.42 uA at the five corners from -40 to 105 C and 3.0 to
       3.6 V; trim5 driven high also feeds its gate clamp, 0.76 uA at tt and
       0.26 to 1.77 uA at the corners (pins bench)

Electrical characteristics
--------------------------

Every row of the specification is listed, met or not, with the project's own
rows after them. The source column says what was simulated. "Extracted core"
means the drawn cells arnbg_qarray, arnbg_rnet and arnbg_squarer from their
extracted netlists and every other block from its schematic, which is what
every row of ``signoff run signoff/arnbg.toml`` simulates. "Model" is
``arnbg.model``, built on block simulations at the same corner. The run
column names the command; "sign-off" is ``signoff run signoff/arnbg.toml``
as CI runs it, whose table is ``build/signoff/arnbg/spec/table.md``.

Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, rppd bcs, npn wcs),
fast_hot (ff, 3.6 V, 105 C, rppd wcs, npn bcs), slow_cold_crossed (ss, 3.0 V,
-40 C, rppd wcs, npn bcs) and fast_hot_crossed (ff, 3.6 V, 105 C, rppd bcs, npn
wcs). Where a row lists supplies or temperatures, each corner runs at each of
them.

.. list-table::
   :header-rows: 1
   :widths: 24 24 14 14 12 12

   * - Parameter
     - Conditions
     - Limit
     - Worst figure
     - Source
     - Run
   * - Output after trim, error from 0.600 V
     - 27 C, every corner, 3.0, 3.3 and 3.6 V, trimmed at 3.3 V
     - ±0.5 %
     - -0.184 % (slow_cold_crossed, 3.0 V)
     - extracted core
     - sign-off
   * - Box TC after trim
     - -40 to 105 C, every corner, 3.0, 3.3 and 3.6 V, nominal matching
     - at most 30 ppm/C
     - 10.2 ppm/C (fast_hot_crossed, 3.0 V)
     - extracted core
     - sign-off
   * - Box TC after trim, typical (stretch)
     - tt
     - at most 15 ppm/C
     - 0.7 ppm/C
     - extracted core
     - sign-off
   * - Output sigma before trim
     - code 32, tt, 30 mismatch samples
     - at most 2 %
     - 1.03 %
     - extracted core
     - sign-off
   * - PSRR at 10 kHz
     - every corner, -40, 27 and 105 C, 3.0, 3.3 and 3.6 V, codes 0, 32 and 63
     - at least 45 dB
     - 54.2 dB (fast_hot, 105 C, 3.6 V, code 63)
     - extracted core
     - sign-off
   * - PSRR at 10 MHz (stretch)
     - as above
     - at least 30 dB
     - 75.5 dB (fast_hot_crossed, 105 C, 3.0 V, code 63)
     - extracted core
     - sign-off
   * - Settling to 1 % after a 10 us supply ramp
     - every corner, -40 and 105 C, 3.0, 3.3 and 3.6 V, counted from the end
       of the ramp
     - at most 20 us
     - 18.6 us (slow_cold_crossed, 105 C, 3.0 V)
     - extracted core
     - sign-off
   * - Supply current
     - tt
     - at most 75 uA
     - 31.9 uA
     - extracted core
     - sign-off
   * - Model against transistors after trim
     - tt, every temperature point from -40 to 105 C, at the transistors'
       code
     - at most 1 mV
     - 0.011 mV
     - model and extracted core
     - sign-off
   * - Output at code 32, typical
     - tt
     - 0.588 to 0.612 V
     - 0.5998 V
     - extracted core
     - sign-off
   * - Output at code 32, every corner
     - every corner
     - 0.576 to 0.624 V
     - 0.5943 to 0.6072 V
     - extracted core
     - sign-off
   * - Trim range below and above code 32
     - 27 C, every corner
     - at least 10 %
     - 10.96 % below, 10.58 % above (slow_cold)
     - extracted core
     - sign-off
   * - Settling after a 10 us ramp, mismatch
     - tt, -40 and 105 C, 30 samples, counted from the end of the ramp
     - at most 20 us
     - 12.0 us (105 C)
     - extracted core
     - sign-off
   * - Loop phase margin
     - every corner, -40, 27 and 105 C, codes 0, 32 and 63
     - at least 45 deg
     - 56.8 deg (fast_hot_crossed, -40 C, code 0)
     - extracted core
     - sign-off
   * - Loop gain margin
     - every corner, -40, 27 and 105 C, codes 0, 32 and 63
     - at least 10 dB
     - 13.3 dB (fast_hot, -40 C, code 0)
     - extracted core
     - sign-off
   * - Squarer law error, of 2IB
     - \|Iin\| up to 4IB, every corner
     - at most 5 %
     - 1.28 % (fast_hot)
     - extracted squarer
     - sign-off
   * - Largest trim step (project)
     - 27 C, every corner
     - at most 2.5 mV
     - 2.23 mV (fast_hot_crossed)
     - extracted core
     - sign-off
   * - Squarer error, Iin 1.2IB to 3.2IB (project)
     - every corner
     - at most 1 %
     - 0.65 % (slow_cold)
     - extracted squarer
     - sign-off
   * - Largest gate voltage of an hv device (project)
     - settled and through a 10 us supply ramp with the trim pins at 3.6 V,
       every corner, -40 and 105 C, 3.0 and 3.6 V; a ramp of 1 us or faster
       exceeds the limit (Operating conditions)
     - at most 3.3 V
     - 3.19 V (xpor, gate to drain, settled, fast_hot_crossed, 105 C, 3.6 V)
     - extracted core
     - sign-off
   * - Settled start-up current into the core (project)
     - every corner, -40 and 105 C, 3.0 and 3.6 V
     - at most 1 nA
     - 0.167 nA (fast_hot_crossed, 105 C, 3.0 V)
     - extracted core
     - sign-off
   * - Amplifier offset sigma (project)
     - tt, 27 C, 30 samples
     - at most 0.18 mV
     - 0.234 mV, missed, ``signoff sim signoff/arnbg.toml amp_offset``
     - schematic amplifier, mirror and start-up, extracted array and network
     - sign-off
   * - Box TC after trim over mismatch (project)
     - tt, 3.3 V, 30 samples, mean plus 3 sigma
     - at most 30 ppm/C
     - 30.8 ppm/C, missed
     - extracted core
     - sign-off
   * - Model's own TC after its trim (project)
     - every corner
     - at most 30 ppm/C
     - 10.1 ppm/C (slow_cold)
     - model
     - sign-off
   * - Model noise against the transistors', 0.1 to 10 Hz (project)
     - tt
     - within 20 %
     - +0.1 %
     - model and extracted core
     - noise run (Further figures)
   * - Model noise against the transistors', 10 Hz to 100 kHz (project)
     - tt
     - within 20 %
     - +7.4 %
     - model and extracted core
     - noise run (Further figures)
   * - Recovery within 1 % after a dip to 1.5 V (project)
     - 10 us dip, 1 us edges, every corner, -40 and 105 C, 3.0, 3.3 and 3.6 V
     - at most 20 us
     - 12.7 us (slow_cold_crossed, 105 C, 3.6 V)
     - extracted core
     - sign-off
   * - Highest VREF after a dip to 1.5 V (project)
     - as above
     - at most 0.66 V
     - 0.631 V (fast_hot_crossed, 105 C, 3.6 V)
     - extracted core
     - sign-off
   * - Highest VREF after a 10 us supply ramp (project)
     - every corner, -40 and 105 C, 3.0, 3.3 and 3.6 V
     - at most 0.66 V
     - 0.637 V (fast_hot_crossed, 105 C, 3.6 V)
     - extracted core
     - sign-off
   * - Least PSRR from 10 Hz to 10 MHz (project)
     - every corner, -40, 27 and 105 C, 3.0, 3.3 and 3.6 V, codes 0, 32 and 63
     - at least 40 dB
     - 40.4 dB (fast_hot, -40 C, 3.3 V, code 63)
     - extracted core
     - sign-off
   * - PSRR at 10 kHz over mismatch (project)
     - slow_cold, 105 C, 3.0 V, code 32, 30 samples, every sample
     - at least 45 dB
     - 59.2 dB
     - extracted core
     - sign-off

Two of the project's own rows are not met, and both stand as unmet after three
recorded attempts (listed in ``signoff/pending``). The TC after trim over
mismatch is 30.8 ppm/C at 3 sigma (mean 9.4, sigma 7.1 ppm/C), so a production
part trimmed once at 27 C can leave the 30 ppm/C of the specification, which
its binding TC row holds with nominal matching only. The amplifier's offset,
0.234 mV sigma, is one part of that spread.

Further figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 36 30 14 20

   * - Parameter
     - Conditions
     - Figure
     - Source, run
   * - Output noise, 0.1 to 10 Hz
     - tt, 27 C, code 32
     - 20.2 uV rms
     - extracted core, noise run; the model gives 20.2 uV rms
   * - Output noise, 10 Hz to 100 kHz
     - tt, 27 C, code 32
     - 84.5 uV rms
     - extracted core, noise run; the model gives 90.8 uV rms
   * - Output noise density
     - tt, 27 C, at 10 Hz, 1 kHz, 100 kHz
     - 2.57 uV/rtHz, 408 nV/rtHz, 129 nV/rtHz
     - extracted core, noise run
   * - Lowest VREF during the dip
     - every corner, -40 and 105 C, 3.0, 3.3 and 3.6 V
     - 0.389 V (slow_cold, 105 C, 3.0 V)
     - extracted core, ``signoff sim signoff/arnbg.toml psrr dip vgs_ramp``
   * - Supply current over the box
     - every corner, -40, 27 and 105 C, 3.0 and 3.6 V, codes 0, 32 and 63
     - 25.0 to 39.6 uA, 27.9 to 35.3 uA at tt (table below)
     - extracted core, ``signoff sim signoff/arnbg.toml psrr dip vgs_ramp idd``
   * - VREF sensitivity to the amplifier's offset
     - tt, 27 C
     - -5.46 V/V
     - model, sign-off (model bench)

Every noise figure in this datasheet comes from one run of the noise and
model benches side by side, ``signoff sim signoff/arnbg.toml model noise
--corner tt --out build/noise_tt``, with the drawn cells extracted (the noise
run). The noise bench there gives the whole reference's noise and each
block's share, the model bench the model's noise and its error against the
same deck, and the noise plot is drawn from the noise bench's table. The
sign-off run's model bench gives the same two errors. In the noise run the
amplifier gives 48 % of the noise power from 0.1 to 10 Hz and 61 % from
10 Hz to 100 kHz, mostly from its input pair. The mirror gives another 48 %
of the low band, most of it from its b outputs, and the rppd network 14 % of
the high band. The density falls above 10 kHz, because R3 and the 20 pF on
vref (the 18 pF output filter and the load) form a pole near 53 kHz.

Supply current
--------------

The supply current grows with the code, because a higher code switches more
of the PTAT leg's conductance in and the core runs at more current. Over the
box it runs from 25.0 to 39.6 uA, against a budget of about 37 uA that the
typical part keeps (31.9 uA at code 32, tt, 27 C, 3.3 V in the supply current
row, whose bench ties trim5 to the supply, so that its clamp current is
counted). The table gives
the range over -40, 27 and 105 C and 3.0 and 3.6 V at each locked corner
(idd bench, ``signoff sim signoff/arnbg.toml psrr dip vgs_ramp idd``, drawn
cells extracted). The trim pins' own currents are in "Operating conditions".

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Code 0, uA
     - Code 32, uA
     - Code 63, uA
   * - tt
     - 27.9 to 30.0
     - 30.7 to 31.4
     - 33.4 to 35.3
   * - slow_cold
     - 31.7 to 33.9
     - 34.5 to 35.1
     - 37.4 to 39.6
   * - fast_hot
     - 25.0 to 27.0
     - 27.7 to 28.4
     - 30.3 to 31.9
   * - slow_cold_crossed
     - 25.0 to 27.0
     - 27.7 to 28.4
     - 30.2 to 31.9
   * - fast_hot_crossed
     - 31.7 to 33.9
     - 34.5 to 35.1
     - 37.4 to 39.6

Trim
----

VREF rises with the code by about 2.1 mV a step, from 0.534 V at code 0 to
0.664 V at code 63 at tt. Production reads VREF at code 32 and at code 0 at
27 C and 3.3 V, lets ``arnbg.trim`` choose the code, and checks the output at
that code::

    $ python -m arnbg.trim --code 32 --vref 0.6127 --code 0 --vref 0.5445
    code = 26
    trim = 011010
    residual_mv = 0.00

The code is given in decimal and as trim[5:0], bit 5 first. One reading is
enough for a first estimate (``python -m arnbg.trim --vref 0.6127 --temp 27``
gives code 26 with a predicted residual of 0.32 mV), and a reading at another
temperature is solved at that temperature. The trim bench does exactly this
at every corner of the sign-off run.

Model
-----

``python -m arnbg.model --corner ff`` simulates every block alone at the
corner (the array's VBE against current, the resistor network and the G2 legs
at every code, the amplifier's offset bench, the mirror's ratios, the
squarer's transfer and the curvature block), solves the core's equations at
each temperature, trims itself as production does, and prints the TC it
predicts and the output noise, with each block's share. It simulates the
schematic netlists, or the drawn cells' extracted ones with ``--netlist
extracted``; the sign-off run's model bench uses the extracted cells and
compares the model with the trimmed transistors at every temperature.

Plots
-----

.. figure:: plots/vref_trimmed.png

   Trimmed VREF against temperature at the five corners, 3.3 V.

.. figure:: plots/trim_law.png

   VREF against trim code at 27 C and 3.3 V.

.. figure:: plots/psrr.png

   Supply rejection against frequency.

.. figure:: plots/startup.png

   Start-up on a 10 us ramp at slow_cold_crossed, -40 C, 3.3 V (make plots).

.. figure:: plots/noise.png

   Output noise density at tt, 27 C, code 32, from the noise run's table
   (``make plots PLOTS=noise NOISE=build/noise_tt/spec/noise/tt/noise_density.csv``).

.. figure:: core.png

   The drawn core: the npn13G2 array, the rppd network and the squarer.

Each plot names its run on the figure. ``make plots`` makes all but the last
(``make picture``).

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - arnbg_qarray
     - 7790 um2
   * - arnbg_rnet
     - 24113 um2
   * - arnbg_squarer
     - 62872 um2

These are the drawn cells' boxes (signoff run of each cell's own
configuration). The mirror, amplifier, start-up, curvature block and trim
switches are not drawn, so the whole block's area is not known.

Not characterised
-----------------

- The blocks that are not drawn run as schematics with estimated wire loads.
- Mismatch is sampled at typical alone (30 samples), for the output spread,
  the start-up, the amplifier's offset and the trimmed TC.
- The whole reference's noise is simulated at code 32 alone, and the model's
  at the code that the trim chose (32 at tt).
- Line and load regulation are not given as figures; the trimmed output at
  3.0 and 3.6 V is inside the trimmed-accuracy row.
- A trimmed bias-current output and a trim at a second temperature are not
  provided.
