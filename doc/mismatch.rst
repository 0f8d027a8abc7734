Mismatch and the trimmed TC
===========================

The production trim sets the PTAT weight at one temperature (codes 32 and 0
read at 3.3 V and 27 C, as the trim bench does). A mismatch error that is PTAT,
such as a VBE shift from the IS spread of Q1 and Q2, is removed in value and
slope together. An error that is flat with temperature is removed at 27 C only,
and the PTAT correction leaves it as a slope of about 5.6 ppm/C for every
millivolt at VREF (0.48 of the error over the 145 C box, on 0.600 V). The
untrimmed output spread is therefore not what sets the trimmed TC. What sets it
is the flat part, and that comes mostly from the MOS devices in the amplifier
and the core mirror.

How the kit applies mismatch
----------------------------

For a sample run, signoff loads the ``_mismatch`` sections of the kit's corner
libraries (``mos_tt_mismatch``, ``res_typ_mismatch``, ``hbt_typ_mismatch`` and
so on) and sets ``.option seed=N`` for sample N. Every device then draws its
own values when the netlist is read:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Device
     - What is drawn
     - Kit file
   * - sg13_hv_nmos
     - ``delvto`` with sigma 7 mV um over sqrt(W L), ``factuo`` with sigma
       0.5 % um over sqrt(W L), and W and L with sigma 3 nm
     - ``sg13g2_moshv_mismatch.lib``, ``sg13g2_moshv_mod_mismatch.lib``
   * - sg13_hv_pmos
     - the same with 4.5 mV um and 0.4 % um
     - the same files
   * - npn13G2
     - area factor ``agauss(1, 0.1)`` for each instance, whatever its Nx
     - ``sg13g2_hbt_mod_mismatch.lib``
   * - rppd
     - sheet resistance (``smm_rsh`` 1.5 %), W and L (``smm_w``,
       ``smm_l`` 0.01 um) through the r3_cmc model's own scaling
     - ``resistors_mod_mismatch.lib``

Every one of these subcircuits takes ``mm_ok``. With ``mm_ok=0`` the device
keeps its nominal values in a mismatch run, which is how one group is
mismatched at a time. Copies made with ``m=`` would share one draw, which is
why matched devices are repeated instances.

Contribution of each group
--------------------------

``tools/mismatch_groups.py`` writes the whole reference at tt, 3.3 V and code
32 with ``mm_ok=0`` on every device outside the chosen group, runs 30 seeds,
and reads VREF at 27 C and from -40 to 105 C in 5 C steps. For each sample the
change from the nominal run is fitted as ``a T/T0 + b`` over -40, 27 and
105 C (T0 = 300.15 K), so ``a`` is the PTAT part and ``b`` the flat part. The
last column is what the trim leaves: the change less its 27 C value scaled as
T/T0, as a slope from -40 to 105 C. A group whose sample jumps to another DC
solution during the sweep loses that sample, and the count is printed.

The table gives one sigma over 30 samples, on the first cut and on the
first resizing (sizing 1 in "Design failures"). Both come from
``python3 tools/mismatch_groups.py --samples 30``, the second with the groups
of the amplifier and mirror alone, plus ``all``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 12 12 12

   * - Group
     - sigma at 27 C, mV
     - PTAT, mV
     - flat, mV
     - slope after trim, ppm/C
     - after resizing, sigma at 27 C, mV
     - after resizing, slope, ppm/C
   * - Q1 (9)
     - 5.56
     - 7.03
     - 1.42
     - 8.10
     -
     -
   * - Q2 (72)
     - 1.47
     - 1.71
     - 0.24
     - 1.34
     -
     -
   * - Q3 (9)
     - 0.93
     - 1.71
     - 0.74
     - 4.27
     -
     -
   * - Amplifier pair
     - 2.94
     - 0.42
     - 2.59
     - 14.39
     - 0.77
     - 3.71
   * - Amplifier loads
     - 9.18
     - 2.54
     - 6.69
     - 37.61
     - 1.19
     - 4.40
   * - Second stage and its cascode
     - 0.01
     - 0.01
     - 0.00
     - 0.01
     -
     -
   * - Mirror, a units
     - 0.67
     - 0.17
     - 0.76
     - 4.25
     - 0.22
     - 1.36
   * - Mirror, b units
     - 1.67
     - 0.73
     - 2.34
     - 12.97
     - 0.55
     - 4.20
   * - Mirror, vref units
     - 1.02
     - 0.57
     - 1.57
     - 8.67
     - 0.34
     - 2.83
   * - Mirror, master, ib, 2IB, tail, sense and bias units
     - 0.19
     - 0.20
     - 0.38
     - 2.12
     - 0.23
     - 2.49
   * - Cascodes and their bias
     - 0.00
     - 0.00
     - 0.00
     - 0.01
     -
     -
   * - Squarer and Q3's cascode bias
     - 0.13
     - 0.21
     - 0.29
     - 1.63
     -
     -
   * - 2IB sink
     - 0.13
     - 0.07
     - 0.20
     - 1.09
     -
     -
   * - k mirror
     - 0.41
     - 0.24
     - 0.18
     - 1.04
     -
     -
   * - Resistors (arnbg_rnet)
     - 0.61
     - 0.30
     - 0.73
     - 4.08
     -
     -
   * - Start-up and trim switches
     - 0.00
     - 0.00
     - 0.00
     - 0.01
     -
     -
   * - Everything
     - 8.48
     - 7.06
     - 7.10
     - 39.86
     - 5.73
     - 13.39

The amplifier's loads were the largest term by far. A 2 um by 10 um NMOS has
1.6 mV of threshold sigma, and at 5.6 uS against the old pair's 8.9 uS that
was about 1 mV at the input for each load. The b units come next, because extra
current into node b runs through G2 and moves VB, while extra current into node
a mostly changes Q1's current. The bipolar lines are the squarer's: an IS error
of Q1 or Q3 changes Iin and so the T^2 term, which is not PTAT. Those lines,
about 9.5 ppm/C together with the resistors, are outside the amplifier and the
mirror and set a floor for the trimmed TC.

Sizing from the table
---------------------

The first resizing (the "after resizing" columns above) met the trimmed TC
over mismatch but broke supply rejection, the start-up time and a squarer
margin; "Design failures" records it and the two sizings after it. The
circuit as kept:

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 32

   * - Device
     - First cut
     - Kept
     - Reason
   * - Input pair
     - 20u by 10u, bodies on tail
     - 100u by 10u (5 fingers), bodies on tail
     - five times the area, weak inversion (gm 15.5 uS at tt); at 200u the
       gate load on a and b cost loop phase, and with bodies on vdd the
       gate-to-well capacitance cut PSRR at 10 kHz to 33 dB
   * - Loads
     - 2u by 10u
     - 12u by 40u
     - long for matching; W/L 0.3, so their VGS leaves the pair in
       saturation with bodies on the tail (0.10 V at worst)
   * - Second stage
     - two 2u by 10u
     - four 12u by 40u
     - o1 rests at the load's VGS at four times the load current
   * - Master
     - two units
     - four units
     - keeps the pole on vg up with the larger outputs
   * - a, b, vref, ib, i2b, tail, sense and cascode-bias outputs
     - units, 2u by 10u
     - 6u by 30u
     - nine times the area at the same overdrive, one length for every
       output so IB and 2IB keep their ratio to the core current
   * - xpvc1
     - one unit
     - 10u by 10u
     - xnvc had no saturation margin at ss, 105 C, 3.0 V
   * - Compensation
     - 66u by 66u
     - 140u by 140u
     - 49 degrees at fast_hot, -40 C with the larger devices

Saturation margins and gate voltages come from ``python3 tools/op_box.py``,
which solves the settled operating point at every MOS corner with both
passive sets, at -40, 27 and 105 C and at 3.0 and 3.6 V, and prints the least
|vds| - |vdsat| of every device meant to saturate and the largest gate-source
or gate-drain voltage. It is a design aid, run outside CI.

The group table was not rerun on the kept sizing: ``tools/mismatch_groups.py``
sweeps the nominal circuit from -40 C, and on the kept sizing that sweep left
the working solution at 0 C (see "A pull-up on the start-up's po node" in
"Design failures"), so the script stops on its nominal run. The kept sizing's
figure is the tc_mismatch row of the signoff run.

Amplifier offset
----------------

The ``amp_offset`` bench runs the amplifier with the mirror it drives and the
core it senses (array, resistor network and trim switches at code 32), without
the squarer and the start-up. It prints the offset, v(inp) - v(inn) at the
settled point, at 27 C and at the ends of two temperature sweeps that start
at 25 C, -40 and 105 C, and the drift between them. Over 30 samples at tt
(``signoff sim signoff/arnbg.toml amp_offset --corner tt --samples 30``, kept
sizing) the offset is 0.294 mV sigma at 27 C, 0.282 mV at -40 C and 0.304 mV
at 105 C, and the drift 0.25 uV/C sigma: it is flat, so the trim turns all of
it into slope, about 9 ppm/C for each sigma. The project's amp_offset_sigma
row holds it to 0.18 mV, the amplifier's share (1 mV at VREF) of the flat
budget, and is missed.

Trimmed TC over mismatch
------------------------

The project row ``tc_mismatch`` takes ``trim.tc_ppm`` over 30 samples at tt
and 3.3 V and holds the mean plus three sigma to 30 ppm/C. On the kept sizing
it reads 44.8 ppm/C: mean 13.7, sigma 10.4, two samples of 30 above 30 ppm/C
(signoff run). The first resizing read 23.8 ppm/C over 28 samples but broke
the supply rejection and start-up rows; "Design failures" has the three
sizings.
