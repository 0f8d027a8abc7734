Design failures
===============

Each failure met while building arnbg, with its cause and fix. The run named
in each entry is the one that showed it.

Loop unstable with the Miller capacitor on vg
---------------------------------------------

The first amplifier had its compensation capacitor from the first-stage
output o1 to the second stage's drain side. The loop bench at tt gave a phase
margin of -55 degrees. The capacitor fed o1 forward into vg, the node the loop
is broken at, so it added a right-half-plane path around the second stage
instead of a dominant pole.

Fix: the capacitor now runs from o1 to vss (cap_cmim, 66 um by 66 um) and
makes the dominant pole there. The NMOS cascode between the second stage and
vg stays, and nothing connects to vg but the mirror master and its own
capacitor to vdd. The loop bench at tt now gives 62 to 69 degrees and 17 to 21
dB of gain margin from -40 to 105 C.

Start-up stuck at part current
------------------------------

With R1A equal to R1B, the core could rest at a few percent of its current:
both bipolars off, VA - VB a few microvolts, below the amplifier's offset.
The first start-up bench at tt also showed a relaxation oscillation, because
the pulls were released at a small fraction of the target and the amplifier's
output o1, starting from zero on its large capacitor, slewed slowly. The old
bench took its final value from the end of the same transient, so a part
stuck at 0.3 V counted as settled.

Fix, in three parts:

- R1B is 5 % below R1A. With both bipolars off the nodes are plain
  resistors, so VB sits below VA at any current with the bipolars off, and
  the amplifier always drives the core up, whatever its offset.
- By design, the start-up pulls about 4 uA from the master through eight
  copies of a 0.5 uA bootstrap, steals from node b, and pushes current into
  o1 until release. The release is a 1:1 copy of the sense output, so the
  pulls fade as the core passes about half its current.
- The startup bench takes the final value from the same sample's operating
  point, solved with the bipolars conducting, and fails a run that never
  enters or leaves its 1 % band, or whose operating point has the bipolars off.

The startup bench at tt then settled in 6 to 10 us after the ramp. The leak
fix described below slowed it to 10 to 16 us.

Trim steps above 2.5 mV
-----------------------

Sized as 1, 2 and 4 units, the series segments of the fixed G2 leg gave
uneven steps. A short gains more conductance the more of the string is
already shorted, so the step from code 6 to 7 reached 2.56 mV and the step
from 7 to 8 fell to 1.39 mV (trim bench at tt).

Fix: the three segments and the three switched legs were sized together
against the VREF table of every code, with G2 at code 32 held. The largest
step is now 2.2 mV and both ends of the range stay above 10 % (trim bench at
every corner, signoff run).

Trim law without the core's own curvature
-----------------------------------------

The first trim model took the T^2 term of the squarer as the whole curvature
of VREF in g. The core adds its own, of the other sign, because VBE rises with
the current that G2 draws. Fitted to codes 0 and 32, that model missed code 63
by 2.5 mV (trim bench at tt).

Fix: the model's g^2 term is the simulated curvature of the code law at 27 C
(codes 0, 32 and 63 at tt), scaled as T^2. Fitted to codes 32 and 0, it now
misses none of the 64 codes by more than 0.052 mV (trim bench at tt, 27 C,
its fit line).

Start-up injection leaking into the amplifier at ss, 105 C, 3.6 V
------------------------------------------------------------------

The trim bench at slow_cold and 3.6 V gave a box TC of 32 ppm/C, with VREF
rising 3 mV above 90 C. At that corner the bootstrap current nearly equals the
sense copy, so the start-up's gate node rests near 0.3 V instead of near
zero, and the devices that push current into o1 leak. Into the first stage's
output that acts as an input offset, about 0.5 mV (the 3 mV at VREF over the
offset gain of 5.5), which grows with supply and temperature. A second
release copy pulled the gate node down but slowed the startup bench past
20 us.

Fix: an 8 Mohm rhigh across the diode of the injection mirror takes the leak
before the copies conduct, and a PMOS diode keeps the injection drains off the
rail, so their gate-drain voltage stays under 3.3 V. The trim bench at the same
corner now gives 7.6 ppm/C, and the startup bench stays under 17 us at every
corner (signoff run).

Gate-source voltage above 3.3 V at ff, 105 C
---------------------------------------------

After the 8 Mohm shunt went in, the vref bench at fast_hot read vgs_max 3.45 V:
with the injection mirror's diode shunted, the injection devices left
conducting pulled their drains to the rail, and their gate-drain voltage
rose past the project's 3.3 V row.

Fix: the PMOS diode xpn, in series with the injection drains, keeps them a
threshold below the rail. The vref bench at fast_hot now reads 3.18 V, the
largest of any corner (signoff run).

Loop bench calling a running core stuck
---------------------------------------

The loop and psrr benches first showed the core running by va above 0.5 V.
At fast_hot, where VBE is lowest, va sat below 0.5 V on a core that was
running, and the bench reported it stuck. It was the bench, not the circuit,
that was wrong: the check is now the drop across G2 above 20 mV, Q2's share of
which is VT ln 8 in a running core and none in a stuck one.

Squarer error above 1 % of 2IB at ff, 105 C
-------------------------------------------

The squarer bench at fast_hot gave 1.03 % of 2IB for Iin from 1.2IB to 3.2IB.
Most of it is a constant part. The 2IB sink runs with its drain at 0.3 V to
0.8 V against its diode's 0.7 V and came out under its ratio, and the bias
copy over.

Fix: loop devices at 3u by 24u bring it to 0.99 % (squarer bench at fast_hot,
signoff run). Longer sinks (l=80u) took it to 0.96 % on the same bench, but
their gate area slowed the startup bench to 24 us and cut the psrr bench at
slow_cold and 3.0 V to 44.6 dB, so they were taken out again. A cascode on
the i2b diode, tried first, left the diode in triode and made the error
worse.

Start-up that never fully let go, and a slow start with high-value resistors
-----------------------------------------------------------------------------

Two failures of the first start-up came from one cause. Its strength was a
bootstrap current through rhigh, which matches nothing in the core, and its
release was a 1:1 copy of the sense output against that current. Over the box
the bootstrap spread 3:1, so at ff, rppd and rhigh bcs, 105 C and 3.6 V it
nearly matched the sense copy and the gate node rested at 0.35 V. The pulls
then drew a few nA from node b, which moved VREF and cut PSRR at 10 kHz to
39.4 dB (psrr bench at fast_hot_crossed, 105 C, 3.6 V). At the weak end
(slow_cold_crossed, -40 C, 3.0 V) the pulls held the core at 27 % of its
current from 11 to 25 us while the amplifier's output o1 climbed from zero at
36 mV/us, and the startup bench settled in 26.2 us. The 8 Mohm shunt across
the injection mirror had hidden the first symptom and weakened the start.

Fix: the bootstrap is rppd, so it follows the core current over the rppd
corners (1.85 to 2.80 uA, 2.1 to 2.6 times the sense copy). The start now acts
mainly through o1, four times the bootstrap into the amplifier's second stage,
so o1 is near its operating point when the pulls let go. The release mirrors
the sense unit six times, which lets go at 30 to 50 % of the core current and
settles with 2.3 times the bootstrap available, so the gate node rests at 43
to 76 mV. The shunt is gone. An operating-point sweep of the box (every MOS
corner with both passive sets, -40 and 105 C, 3.0 and 3.6 V) gives at most
0.11 nA from the start-up into the core, and the startup bench settles in
12.4 us at worst (slow_cold_crossed, -40 C, 3.0 V). The project's row
startup_leak holds the settled current under 1 nA.

The same waveforms showed the last few microseconds of the start spent on the
squarer: its ib node then carried 4,480 um2 of gate (8,400 um2 after the
headroom fix below) and charges from one mirror unit, so the k Isq term
arrives after the core has settled.

Squarer out of headroom when slow and hot
-----------------------------------------

At ss, rppd bcs, 105 C and 3.0 V the squarer's n2 sits two PMOS drops below
vdd at 0.16 V. The IB sink was in triode there, IB followed the supply, and
PSRR at 10 kHz was 41.0 dB (psrr bench at slow_cold, 105 C, 3.0 V). The Q3
cascode and the mirror's xnvc were in triode at the same point.

The loop devices need their overdrive (0.72 V there) for the square law. With
ideal IB and 2IB sinks, the loop alone misses Iin^2/(8IB) by up to 0.89 % of
2IB at ff and 105 C at its present size, and by 1.28 % at 3u by 20u, which
would give n2 about 0.13 V more. The headroom therefore has to come from the
sinks. Four attempts at the IB sink, with the loop kept at 3u by 24u (squarer
bench at fast_hot, psrr bench at slow_cold, 105 C, 3.0 V):

.. list-table::
   :header-rows: 1

   * - IB sink unit
     - law_err_mid
     - PSRR at 10 kHz
   * - 16u by 40u (first cut)
     - 0.99 %
     - 41.0 dB
   * - 40u by 10u
     - 1.14 %
     - 48.9 dB
   * - 32u by 20u
     - 1.05 %
     - 46.6 dB
   * - 24u by 30u
     - 1.01 %
     - 43.8 dB
   * - 40u by 30u (kept)
     - 1.016 %
     - 45.8 dB

A wide sink saturates lower but loses its ratio as n2 swings from 0.16 V to
1.18 V with supply and corner, and that ratio error is the constant part of
the law error. The 2IB sink at l=60u changed the law error by less than
0.01 %. We kept 40u by 30u, which meets the specification's PSRR row, and
centred the law error instead: the loop itself bows up by about 0.8 % of 2IB
across Iin from 1.2IB to 3.2IB, and the 2IB sink units are now 0.19 % wider
than their diode's, which moves the error curve down by half its constant
part. The project's law_err_mid row then reads 0.87 % at worst (squarer bench
at slow_cold, signoff run, on the extracted squarer). Q3's cascode got a wider
upper bias diode, which lowers vcas and gives it 0.12 V of margin at the same
point. xnbias keeps 7 mV of margin at ss, rppd bcs, 105 C, 3.0 V
(``tools/op_box.py``), which is what sets PSRR there; its sizing comment
says so.

Gate voltage read before the circuit settled
--------------------------------------------

The vgs_max row read the vref bench's transient at 120 us, while the
injection node was still rising, and at sf, 27 C and 3.6 V the injection
device's gate-drain voltage reached 3.33 V at the operating point. The row now
reads the bench's own operating point, solved with the bipolars conducting and
written only where the core runs. The injection devices sit under an NMOS
cascode whose gate is the bootstrap's midpoint, so their drains stay at or
under 1.36 V. In an operating-point sweep of the box (every MOS corner with
both passive sets, -40, 27 and 105 C, 3.0 and 3.6 V) the largest gate voltage
is now the trim switch of bit 5, 3.18 V at 105 C and 3.6 V, where Q2's VBE
under its source is lowest. Of the start-up's devices the copy that
precharges ib comes highest, 2.95 V gate to drain at ff, rppd wcs, 105 C,
3.6 V (``tools/op_box.py`` on the final sizing).

Operating point at 27 C lost at slow_cold
-----------------------------------------

With the rppd bootstrap in the start-up, the trim bench at slow_cold stopped
in ngspice's transient operating point at 27 C. Started from zero, the
solver brought the start-up's gate node up with the core and did not find
the released state. It was the bench's starting point, not the circuit: the
startup bench, which starts from zero in a real transient, settled. Fix: the
benches that solve an operating point (vref, psrr, startup, trim, make sim)
nodeset a and b at 0.7 V and the start-up's gate node at 0.05 V, the
released state; the startup bench still takes only its final value from the
operating point. The trim bench also nodesets vg and o1 near their working
values, since in one mismatch sample of 30 at tt a sweep left the working
solution with a and b alone (trim bench, seeds 1 to 30).

Trim sweep stopping on the extracted array when cold
----------------------------------------------------

Once the binding rows simulated the extracted arnbg_qarray, the trim bench's
temperature sweep stopped at -20 C at slow_cold_crossed, and in two of the
30 mismatch samples at tt, with "timestep too small" on a Q1 instance after
singular-matrix warnings on the internal nodes of the dummy npn13G2 (signoff
run). The drawn ring has 40 dummies with collector, base, emitter and
substrate all on vss, so their internal nodes carry no current and, cold,
almost no conductance for the solver to pivot on. With the dummies taken out
of a copy of the extracted netlist the same sweep ran. The same runs showed
an operating point at fast_hot, 105 C, 3.0 V failing in the psrr and startup
benches, on two nodes of a switched-off G2 leg.

Fix: the project's simulation options carry rshunt=1e12, a 1e12 ohm
resistor from every node to ground, 0.6 pA at 0.6 V, far below any branch
current of the design; the dummies stay in the extracted netlist as drawn.
This is a simulator setting, not a change to the circuit. With rshunt=1e15
the sweeps at slow_cold_crossed ran, but the code table of two other
mismatch samples (seeds 15 and 23) no longer converged, one of them still
running after 13 minutes when it was stopped. At 1e12 those decks, the
slow_cold_crossed sweep and the two samples that had stopped without
rshunt all ran (the same decks run by hand), and so did every run of the
signoff run that followed.

Every bench with and without rshunt
-----------------------------------

Once po and the clamp nodes had DC paths of their own, every bench of
``signoff/arnbg.toml`` was run at tt, schematic, once with rshunt=1e12, once
with 1e13 and once without (``signoff sim`` of the same benches on copies of
the configuration that differ only in ``[spice]``). Every bench solved
without rshunt, and the rows moved as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18

   * - Row at tt
     - rshunt=1e12
     - rshunt=1e13
     - none
   * - vref_typical
     - 0.599857 V
     - 0.599841 V
     - 0.599840 V
   * - tc, worst supply
     - 0.885 ppm/C
     - 0.908 ppm/C
     - 0.908 ppm/C
   * - tc_typical
     - 0.793 ppm/C
     - 0.805 ppm/C
     - 0.816 ppm/C
   * - psrr_min, psrr_10k
     - 41.136 dB, 54.606 dB
     - 41.135 dB, 54.605 dB
     - 41.135 dB, 54.605 dB
   * - loop margins
     - 61.974 deg, 14.695 dB
     - 61.976 deg, 14.695 dB
     - 61.976 deg, 14.695 dB
   * - startup, dip_recovery
     - 10.890 us, 9.380 us
     - 10.889 us, 9.379 us
     - 10.889 us, 9.379 us
   * - noise_model_lf
     - not run
     - 0.11 %
     - 5.6e6 %

At 1e12 the shunt moved VREF by 17 uV, against the 10 uV that counts as
harmless, so the project's options now carry rshunt=1e13: 1 uV on VREF and
at most 0.011 ppm/C on the TC at tt, and 2 and 3 uV on VREF at slow_cold and
slow_cold_crossed, -40 C (vref bench; the trim bench at those corners was
stopped before it finished, so the cold TC was not compared). The shunt stays for the extracted ring of
dummy bipolars described above. Without any shunt the model's noise blew up:
its amplifier block runs open loop with fixed inputs, and o1 then rests on
femtoampere leakages of the hold switches. That node is inside the loop in
the reference itself, whose own noise run gave the same figure either way.

Trimmed TC over mismatch, and what the sizing for it broke
-----------------------------------------------------------

The TC after the production trim was held at nominal matching only. An
independent check at tt found four of ten mismatch samples above 30 ppm/C.
The cause is the single-temperature trim: it removes a PTAT error in value
and slope, but turns any flat error into slope, about 5.6 ppm/C for each
millivolt at VREF. The table in "Mismatch and the trimmed TC" (doc) shows
where the flat error came from: the amplifier's 2u by 10u loads and 200 um2
pair, and the mirror's unit outputs into b and vref.

Three sizings were run against the project's tc_mismatch row (TC after the
trim at 27 C and 3.3 V, tt, 30 samples, mean plus three sigma):

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Sizing
     - tc_mismatch
     - What else it did
   * - 1. Pair 200u by 10u with bodies on vdd, loads 4u by 40u, second
       stage four loads, a, b and vref outputs 6u by 30u, master four
       units, xpvc1 five units wide, compensation 125u by 125u
     - 23.8 ppm/C (28 of 30 samples; two trim sweeps did not converge)
     - PSRR at 10 kHz fell to 32.6 to 35.0 dB at every corner: the gate to
       well capacitance of the large pair couples the supply into a and b,
       whose impedances differ. startup_mismatch 23.1 us (tt, 105 C). IB
       came 3 % high from its 2u by 10u copy against the 6u by 30u core
       outputs, and the squarer's xnbias lost its margin (-12 mV at ss,
       105 C, 3.0 V). Signoff run on that sizing.
   * - 2. As 1, with the pair's bodies on the tail, loads and second stage
       16u by 40u, every mirror output 6u by 30u, four injection copies
     - not run
     - PSRR back to 45.8 dB and the pair 0.11 V in saturation, but the gate
       load on d1 left the loop 31.5 degrees and 6.4 dB at fast_hot, -40 C,
       and the start-up rang and settled in 27 us (loop and startup benches).
   * - 3. Pair 100u by 10u with bodies on the tail, loads and second stage
       12u by 40u, compensation 140u by 140u, every mirror output 6u by
       30u, four injection copies and one into ib (kept)
     - 44.8 ppm/C (30 samples; mean 13.7, sigma 10.4, two samples above
       30)
     - every locked row met at all five corners, with 49 degrees and
       10.9 dB at fast_hot, -40 C, 14.8 us to start, 45.9 dB at 10 kHz
       (signoff run on that sizing)

The second and third rows trade the first sizing's mismatch for the loop's
phase margin and the start-up time, which are the specification's rows:
every doubling of gate area on a, b, d1 or vg lowers a non-dominant pole,
the compensation capacitor then grows, and the start-up's last 1 % waits on
the loop's bandwidth at 105 C. The row stays in ``signoff/pending`` with the
kept sizing's figure.

A pull-up on the start-up's po node
-----------------------------------

In the released state the start-up's PMOS diode xpo carries only the
leakage of xno, so po sits a few hundred millivolts below vdd with
femtoamperes in it. In a temperature sweep of the nominal circuit from -40 C
(``tools/mismatch_groups.py``) ngspice accepted, from 0 C on, a point with
po 0.3 V lower, 21 pA in xpo against 1 pA in xnoc, and VREF 1.6 mV lower:
KCL at po was not met. A sweep started at -15 C stayed on the working
solution. A 1.44 Mohm rppd from vdd to po held po at vdd and the sweep clean,
but it took most of xno's current at -40 C and the startup bench settled in
60 us at fast_hot (startup bench, 3.0 V). It was taken out again; this is
not mended. The trim bench sweeps the same way, from -40 C in 5 C steps; a
jump to such a point shows as a step in its curve, and no trimmed curve of
the signoff run on the kept sizing (every corner and supply, and the 30
samples) bends by more than 0.2 mV from one step to the next.


Squarer sinks too far from a substrate tie
------------------------------------------

When the squarer's IB sinks went to 40u by 30u for headroom, the layout
script still gave each NMOS one tie, on the side away from its source, so
the far edge of a sink's N+ lay more than 20 um from any tie, against the
kit's LU.b, which the project's rule measurement (``python -m arnbg.rules``
in ``make layout``) reports. Fix: a device wider than long and over 17 um
long gets a second tie on its left. The measurement now gives at most
16.6 um in arnbg_squarer (make layout).

Model tables read at one temperature
------------------------------------

The first block runs of the model swept the array's voltage as the inner
variable and temperature as the outer one (``dc vsw ... temp -40 105 5``). In
that run, at tt on the schematic, the current at 0.3 V rose by 0.04 % from -40
to -35 C, where it should grow about 2.6 times, so the bipolars never saw the
new temperature. A loop of ``option temp`` runs instead stopped at 105 C.

Fix: every table sweeps temperature as the inner variable (``dc temp -40 105
5 vsw ...``), the form the trim bench has always used, and the tables read
-40 C to 105 C as the transistors do.

Extracted array stopped at a fresh 27 C operating point
-------------------------------------------------------

Through signoff, with the extracted arnbg_qarray and its ring of shorted
dummy npn13G2, the model's 27 C run of the array (``dc temp 27 27 1 vsw
...``) stopped at its first point: ngspice reported that the temperature
limiting function received NaN and then gave up on the operating point. The
same deck started at -40 C ran, and the schematic array ran at 27 C.

Not mended at its cause, which is in the kit's self-heating model of a
transistor whose terminals are all on vss. The 27 C points of every table are
reached from -40 C instead (``dc temp -40 27 67``, second point kept), and a
``reset`` starts each sweep from a fresh operating point.

Q3's base current below zero when cold
--------------------------------------

The curvature block's table of Q3's base current was first read on a log
scale, and the model stopped on a negative value: below about 0.5 V at
-40 C the current out of node a into the nine bases is a leakage of the other
sign. Fix: the base current is interpolated as a current, the collector
current still on a log scale. After the change ``python -m arnbg.model
--corner tt`` differed from ``tools/sim.py --sweep-tc`` at code 32, both on the
schematic, by 27 uV at worst (105 C).

The k mirror's table too short for Isq
---------------------------------------

The first model run at tt (``python -m arnbg.model --corner tt``) stopped with
the k mirror's table read outside its range: the table ran from 20 to 400 nA,
and Isq is 465 nA at tt, 0.28 to 0.79 uA over the box. Fix: the curvature
block's run feeds the k mirror from 0.1 to 2 uA, so that a squarer that
subtracts too little (the planted i2b fault) still reads inside the table.

Model noise compared at two temperatures
----------------------------------------

The first noise figures of the model were taken at 27 C at every corner,
while the whole reference's noise bench runs at the corner's own temperature.
At slow_cold_crossed (-40 C) the model read 25 % above the transistors from
10 Hz to 100 kHz. Fix: the block noise runs and the model's operating point
are at the corner's temperature. The model bench then gave -1.5 % to +1.4 %
from 0.1 to 10 Hz and -2.9 % to +15.5 % from 10 Hz to 100 kHz over the five
corners (signoff sim of the model bench).

Overshoot after a supply dip
----------------------------

The dip bench (the supply down to 1.5 V for 10 us) lifts VREF to 1.054 V at
slow_cold, 105 C, 3.3 V, 0.45 V above its final value, and above 1 V at 105 C
and every supply at slow_cold and fast_hot_crossed (six cases, dip bench in the
signoff run), against 0.875 V at tt for the first cut. In one ngspice run of
the dip deck at slow_cold, 105 C, 3.3 V with the inner nodes saved, the core
is out of balance during the dip (a at 0.485 V, b at 0.450 V) and the
amplifier's first-stage output o1 ramps on the compensation capacitor from
0.864 V to 0.963 V. On the return
edge the second stage therefore sinks too much from the mirror master,
vdd - vg rises from 1.358 V to 1.592 V, and VREF follows until o1 comes back.
Recovery within 1 % takes 15.2 us at worst (slow_cold_crossed, 105 C, 3.0 V),
inside the project's 20 us row. Mended later by the amplifier's hold (see
"Amplifier hold for supply dips"), once the vref_peak_dip row held it.

The 64-code sweep lost the core
-------------------------------

The first ``make sweep-tc`` swept each code from -40 C to 105 C in one run, at
tt on the schematic. At code 8 the core fell out at 0 C (VREF 0.423 V), and the
next code's 27 C point started from that state and read 0.80 V, so every later
code was stuck. Fix: each code is swept from its 27 C point down to -40 C and
then from 30 C up to 105 C, each leg starting from the running state, as the
offset bench does. It also halved the run time.

Supply rejection near 300 kHz
-----------------------------

``make plots`` showed PSRR falling to 36.8 dB at 355 kHz at tt, and the review
of the drawn core found 34.8 dB near 300 kHz at rppd wcs, -40 C, 3.0 V and
30.7 dB at code 63. There were two causes. The squarer's Pb (xpb) sat in
triode at code 63, with 0.15 V across it, because the k diodes it feeds
needed 0.70 V. Above the loop's crossover, k Isq and the mirror outputs then
carried supply ripple straight into R3, and only the 2 pF load filtered
that node. Holding Pb's drain at an ideal level took psrr_10k at ss, rppd
bcs, npn wcs, 105 C, 3.0 V, code 63 from 45.1 to 58.9 dB, which confirmed
the first cause.

Fix: the k diodes and xnkout are 10u by 10u, which takes Isq down to 0.55 V
(58.5 dB at that point), and the top cell has an 18 pF output filter in three
MIM units. With 10 pF the least PSRR was 37.8 to 40.9 dB, and with 20 pF it
was 42.0 dB, but 20 pF made the start-up too slow (see "Start-up lengthened
by the output filter"). Two other fixes were run and dropped: an RC filter on the k mirror's
gate (2 Mohm, 3 pF) slowed the start-up to 43 us, and a capacitor from vg to
vdd made the least PSRR worse. The psrr bench at the five locked corners,
3.0, 3.3 and 3.6 V, -40, 27 and 105 C, codes 0, 32 and 63, now gives a least
PSRR of 40.2 dB (fast_hot, -40 C, 3.3 V, code 63) and psrr_10k of 53.7 dB at
worst with a 15 pF filter (signoff sim, schematic). With the drawn squarer
extracted the same run gave 39.05 dB, so the filter grew to 18 pF: 40.13 dB
at fast_hot, -40 C, 3.0 V, code 63 (psrr bench at every locked corner, -40 C,
code 63, drawn cells extracted), and 40.10 dB at the crossing points where
15 pF had missed ("Crossings").

Start-up overshoot
------------------

In the start-up run of ``make plots`` at slow_cold_crossed, -40 C, 3.3 V the
output reached about 1.13 V 2 us after the supply ramp ended, and the review
found 1.88 V at fs, rppd bcs, npn wcs, -40 C, 3.6 V. The injection into o1
runs until the release, and by then o1 is above its operating point. With
the 18 pF filter and the hold the peak was 0.637 V at the locked corners but
0.676 V at x_fs_rw_nw_cb, -40 C, 3.6 V (``signoff sim tools/crossings.toml
startup``). Saved waveforms at that point show the cause: o1 reaches 1.07 V
at 8.5 us against its final 0.839 V, because the second stage cannot sink
through its cascode until vcn is up, so nothing stops the injection; once
vcn comes, vdd - vg reaches 1.75 V against 1.27 V and every mirror output
runs at about twice its current into R3.

A one-sided clamp, the injection's eight bootstrap currents steered by a
PMOS pair into o1 below a replica level vr and into vss above it, ends the
injection at o1's own level. The replica is a 12u by 40u-type NMOS diode
carrying two bootstrap currents. The level is a trade that the output filter
sets, because o1, on 29 pF, moves by only 10 to 15 mV/us once released:
left low, the core approaches from part current and R3 with the filter
settles late; left high, the mirror overshoots. Over all 160 crossing points
(schematic, ``signoff sim tools/crossings.toml startup``, with a full
bootstrap pulling vc and before xpvr and xpstu below), a 12u diode gave a
peak of 0.693 V and settling of 16.3 us, 24u gave 0.645 V and 21.5 us, and
36u gave 0.621 V and 24.6 us. The bootstrap, (vdd - VGS) over 1.44 Mohm,
is about a quarter larger at 3.6 V than at 3.0 V, which is why the high
peaks sit at 3.6 V and the slow starts at 3.0 V. A two-sided clamp (an NMOS
pair sinking from o1 above vr) left the core at part current (0.2 V) in
three of four sizings at the two points tried (x_fs_rb_nw_cb, 105 C, 3.6 V
and x_sf_rw_nb_cw, 105 C, 3.0 V) and was dropped.

A second cause of late starts came out of the same waveforms: the mirror's
cascode bias vc waits near vdd until the bias chain has current, so at
x_sf_rw_nb_cw, 105 C, 3.0 V the outputs started 1.5 us after the master.
The start-up now pulls vc with half a bootstrap current (xnvcp).

Fix: the steering pair, a 20u by 40u replica and the pull on vc (2u by
20u). Over the 160 crossing points VREF peaks at 0.655 V at most
(x_fs_rb_nw_cb, 105 C, 3.6 V; 0.676 V before), and settling takes 20.26 us
at x_sf_rw_nb_cw, 105 C, 3.0 V (20.47 us before), still over 20 us at two
points: three recorded attempts (doc/attempts, crossings_startup 1 to 3)
show the output filter trading the two, and the row stays open in
``signoff/pending``. At the locked corners the startup bench gives 18.6 us
and a peak of 0.637 V.

The steering pair: floating tail, supply coupling and a lost operating point
---------------------------------------------------------------------------

With the pair in place the vgs_ramp bench read 3.44 V gate to drain on the
tail copies at slow_cold, -40 C, 3.6 V: once the copies are off nothing set
st, and the sign-off's rshunt pulled it to 0.16 V. A PMOS from mid into st
(0.3u by 50u) fixed that but passed 110 nA at fast_hot, 105 C, and the
0.32 nA of it that reached o1 moved VREF by 153 uV. Taken from vg instead
(0.3u by 100u, with a sixth-unit copy from vg holding vr), it passed 15 to
23 nA, but the whole sign-off run then missed psrr_min, 39.78 dB at
fast_hot_crossed, code 0, -40 C, 3.0 V: the pair's 40 um2 of gate on o1
faced a well on vdd, and the two copies added gate on vg. The trim bench
also lost its operating point at slow_cold_crossed in three runs.

Fix: the pair's wells on st, and both holds from mid, xpstu (0.3u by 200u)
into st and xpvr (0.3u by 100u) into vr. At fast_hot and fast_hot_crossed,
-40 C, 3.0 V the least PSRR is then 42.7 dB at code 0 (39.8 dB with the
wells on vdd) and 40.4 dB at code 63 (40.1 dB on the design before the
pair). The trim bench at slow_cold_crossed, 3.0 V converges again, but the
model bench's trimmed sweep at slow_cold stopped at its -40 C operating point
("timestep too small" after singular-matrix warnings on the dummy ring's
bipolars) in the whole sign-off run. With st at 1.1 V and vr at 0.5 V,
their released levels, in every bench's nodeset the model bench ran at all
five corners (``signoff sim signoff/arnbg.toml model``), but in the next
whole run (``.ci/run`` on a clean clone) the trim bench's sweeps lost their
operating point at slow_cold_crossed and in two of the 30 mismatch samples.
So only the model bench's decks name st and vr; the trim bench's decks are
again those of the sign-off run in which every trim run converged. With and
without rshunt the startup and vref benches at the locked corners read the
same settling and peaks and VREF within 3 uV (run with the holds from vg).

Amplifier hold for supply dips
------------------------------

With the 15 pF filter the dip bench gave 0.768 V at fast_hot_crossed, 105 C,
3.0 V, and above 0.66 V at 12 of the 30 locked points, all at 105 C (signoff
sim, schematic). The cause is the windup described in "Overshoot after a
supply dip": o1 climbs by about 8 mV/us during the dip, and on the return
edge the mirror runs at about three times its current for 2 us.

Three attempts missed (doc/attempts, vref_peak_dip 1 to 3). Each held the
amplifier while a detector read the supply low, and each detector compared
a supply-dependent stack with a copy of the mirror, so at full supply a core
with vg pulled low could keep the hold on. The fourth compares two copies of
the mirror: a sixth-unit replica output into two stacked diodes, which loses
its compliance at 1.5 V to 1.95 V, above the point where the loop loses
a = b (1.41 V to 1.68 V in a dc sweep of the supply at the five locked
corners, -40 and 105 C), against a twelfth-unit pull-up. The ratio does not
depend on the core current. The hold shorts the amplifier's inputs through a
3u by 2u NMOS and ties o1 to the load's diode d1 through a 40u by 1u NMOS.
A 10u by 0.5u short alone removed the overshoot but lost the operating point
at three -40 C, 3.0 V points, and the o1 switch alone left 0.715 V at
slow_cold, 105 C.

Fix: the hold in arnbg_amp as above. The dip bench at the locked corners now
gives 0.643 V at worst (fast_hot_crossed, 105 C, 3.6 V), and recovers in
12.4 us at worst instead of 19.0 us (signoff sim, schematic).

The same hold does not reach the start-up's overshoot. Held also while the
start-up runs, with the injection into o1 taken out, the core stayed at part
current (VREF 0.18 V at 99 us, fast_hot, 105 C, 3.0 V), because the pulls
alone carry only the bootstrap current.

Start-up nodes floating once released
-------------------------------------

Without rshunt, po, the gate of the injection copies, drifted from 2.0 V to
2.4 V over 90 us after the release at slow_cold, -40 C, 3.0 V (startup bench
with rshunt taken out), because once xno is off no device sets it. At
fast_hot_crossed, 105 C, 3.6 V VREF crept from 0.611 V at 20 us to 0.607 V at
99 us as po rose and the copies let go of o1. Fix: xpopu, a 0.3u by 50u PMOS
from vdd with its gate on mid, holds po at vdd. It passes about 10 nA while
the start-up runs. The same bench then holds po at vdd from 20 us on, and
the settled leak into the core at fast_hot_crossed, 105 C, 3.6 V fell from
0.197 nA to 0.051 nA.

Start-up lengthened by the output filter
----------------------------------------

With the 20 pF filter and xpopu, the startup bench took 21.5 us at
slow_cold_crossed, 105 C, 3.0 V, against 20 us. The core and the squarer
had settled 2 us after the ramp, but VREF then rose with the time constant of
R3 and the filter, the longest at rppd wcs and 105 C, and 1 % takes 4.6 of
them. Before xpopu the released injection copies had kept pushing o1 and
ib for some microseconds, which charged the filter faster and hid this
(19.2 us at the same point). A follower sink in the squarer four times as
wide settled n2 6 us sooner but left the figure at 21.5 us, which ruled out
the squarer.

Fix: the filter is 18 pF, three MIM units. With 15 pF the startup bench at
the locked corners gave 18.0 us at that point, but the least PSRR with the
drawn squarer fell to 39.05 dB. At 18 pF the startup bench gives 18.7 us
there (drawn cells extracted), and the least PSRR 40.13 dB.

Loop margin at code 0
---------------------

At code 0 the loop bench gave 43.1 degrees and 9.31 dB at ff, rppd wcs, cap
bcs, npn wcs, -40 C, 3.6 V. Low G2 raises the core's gain at b, so the
crossover moves up into the poles of the mirror and the second stage.

Fix: a 23 kohm rppd zero (1u by 90u) in series with the 29 pF on o1, which
puts a zero near 230 kHz above the 80 kHz crossover. 20u gave 46.7 degrees,
90u gave 57.3 degrees and 13.2 dB, and 120u gave 60.9 degrees but 12.3 dB.
The loop bench over all 40 pairings of MOS, rppd, npn and capacitor corners,
-40 and 105 C, 3.0 and 3.6 V, codes 0, 32 and 63, gives at least 57.3 degrees
and 13.2 dB (crossings run before the squarer and k changes below).

Squarer bias sinks at the edge of saturation
--------------------------------------------

xnbias sank IB from n2, which hangs two PMOS drops under vdd, and kept only
7 mV of saturation margin at ss, rppd bcs, 105 C, 3.0 V. The supply then
reached IB through the sinks, psrr_10k was 45.8 dB there and 37.7 dB at
code 63.

Fix: xpd's drain moved to a new node nd, the sinks hang from nd, and an NMOS
follower (xnf, 40u by 2u, biased at 59 nA at tt by a quarter-unit sink)
drives n2 from nd. In the whole reference at codes 0, 32 and 63 over the box
(``tools/op_box.py``) the sinks keep 0.26 V of margin and xpd 42 mV. The 2IB
sink then moved the
law error, and its width was retuned from 8.015u to 8.045u: 0.656 % of 2IB
at worst over the locked corners, -40, 27 and 105 C, 3.0 and 3.6 V, against
1.17 % at 8.0u and 1.05 % at 8.075u.

Q3's cascode in triode at code 63
---------------------------------

The box check of every device's saturation margin ran at code 32 only. Run at
codes 0, 32 and 63 (``tools/op_box.py --codes 0 32 63``), it found xncas, the
cascode on Q3, 43 mV into triode at ss, rppd bcs, 105 C, 3.0 V, code 63.
The highest code raises Iin, the squarer's input falls to 0.85 V, and the
2u by 10u cascode needed 0.51 V to saturate. Widening it alone lowered its
saturation voltage and raised its source by the same amount, so the margin
fell to 6 mV. Fix: xncas at 8u by 10u and vcas lowered, with half a mirror
unit into a 64u by 10u diode. The margin is now 0.15 V there, and Q3's
collector stays at most 0.21 V under its base, as before. The same run found
xnfs, the squarer follower's bias, out of saturation where n2 falls to 45 mV
at that point, which the follower tolerates.

Gate oxides through the ramp
----------------------------

The vgs_max row read only the settled gate-source and gate-drain voltages.
Read over every hv gate oxide, settled and through a 10 us ramp with the
trim pins at 3.6 V before vdd (vgs_ramp bench), it found two faults. A trim
switch with its bit high saw 3.60 V from gate to body, and while vdd was
still low its gate-source voltage was the pin's. Fix: bits 0 to 4 drive their
gates through dividers that give four fifths of the pin, and bit 5, pulled
up so that an open pin reads code 32, feeds its gate through 1 Mohm into a
clamp of three diode-connected NMOS. The switches were widened to keep their
on-resistance under 0.2 % of their legs (pins bench). The switches now see
2.88 V at most.

With that mended, the squarer's follower xnf saw 3.60 V from gate to drain
at the end of every 3.6 V ramp, because its drain sat on vdd while nd was
still near 0 V. Fix: its drain hangs two 20u by 2u PMOS diodes under vdd.
vgs_max is now 3.16 V, on the start-up's xpib from gate to drain, settled,
at fast_hot, 105 C, 3.6 V (vgs_ramp bench at the locked corners, schematic).

Clamp nodes without a DC path
-----------------------------

Run without rshunt, the startup and dip benches at tt, 105 C, 3.6 V lost
their operating point. The two inner nodes of bit 5's diode clamp were held
only by leakage once the pin was low. Fix: a 5 Mohm rhigh across each of the
two lower diodes. Both benches then solve without rshunt.

Offset bench at the zero-current state
--------------------------------------

With rshunt at 1e13 the amp_offset bench gave no figure for 10 of its 30
mismatch samples (``signoff sim signoff/arnbg.toml amp_offset``). The bench
left the start-up out, and those samples solved to the core's zero-current
state, with a and b at 25 uV and vg 0.4 V under vdd. At 1e12 the shunt's own
current had been enough to leave that state. Fix: the bench now holds
arnbg_startup, as the reference does, and all 30 samples run.

Test and tool failures met on the way
-------------------------------------

- The plots test failed once the psrr deck took ``{code}``, because
  ``bench_text`` filled ngspice's own brace expressions too. It now leaves
  expressions and the deck's own parameters alone.
- An unwritable output folder gave a traceback, and the first fix printed
  ``write: None``. Each tool now names the folder and the error in one line.
- The unwritable-folder tests used a folder without write permission,
  which root writes to all the same, so they could not fail in CI. They now
  put a file where the output folder goes, which stops root too.
- Waveforms written as ``.raw`` are ignored by git, so test inputs of that
  form were lost. Committed test inputs are ASCII ``.txt``.
- ``signoff sim`` runs eight processes unless told otherwise, which starved
  the runs beside it. Every run here passes ``-j``.
- After the amplifier's hold went in, the psrr bench lost its operating
  point at slow_cold, code 32, 105 C, 3.3 V (signoff run), and the offset
  bench solved 12 of 30 samples to the core's zero state. Every bench's
  nodeset now starts hold at 0 V, its running value, which cured the psrr
  point; the offset bench also needed the start-up (above).
- Two tests of make's one-line errors failed under ``make test`` on a clean
  clone (``.ci/run``), because make prefixes its own lines with ``make[1]:``
  when it runs inside make. The tests now take both forms as make's own.

Sweep readings to 1 uV
----------------------

The sweeps print VREF with ngspice's ``echo $&``, which was seen to give six
significant digits whatever ``numdgt`` says, so every reading of the trim bench, the model
bench and ``make sweep-tc`` is rounded to 1 uV. Against a box of about 170 uV
(2 ppm/C at tt) that is about 1 %. Not mended; the figures are stated as
read.
