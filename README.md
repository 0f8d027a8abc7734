# arnbg

arnbg is a trimmed, curvature-corrected 0.600 V voltage reference for the 3.3 V analog
domain, built on IHP SG13G2 with sg13_hv MOS devices, npn13G2 bipolars and rppd resistors.
It runs from 3.0 to 3.6 V and -40 to 105 C and draws 31.3 uA at typical (vref bench, tt, signoff run).

A Banba core sums a VBE current and a PTAT current in R3, so the output can sit well below
the bandgap voltage. A two-stage amplifier forces the two core nodes equal and drives the
diode-connected master of a cascoded PMOS mirror, so the mirror gate follows vdd and supply
rejection comes from the cascodes, not from loop gain. A MOS translinear squarer takes a PTAT
copy of Q1's current and a copy of the core current, and returns a T^2 current that cancels
the curvature of VBE. A 6-bit trim sets the PTAT weight, so that one reading at 27 C fixes
both the output and its slope. A start-up circuit pulls the core up and lets go in current
mode once a mirror copy passes half its target.

```
 vdd ──┬───────────┬──────────────┬──────────┬────────┬────────┬──────────┐
   arnbg_mirror: diode master on vg, cascoded outputs a, b, vref, ib, i2b, tail, sense
       │a          │b             │vref      │ib      │i2b     │sense
   R1A ∥ Q1    R1B ∥ (G2 + Q2)    R3, 2 pF   arnbg_squarer ◄── iin ── arnbg_curv (Q3 on a)
   (arnbg_rnet, arnbg_qarray)     ▲           └── isq ──► arnbg_curv ── k Isq ──► vref
       │           │ trim[5:0] ── arnbg_trimsw                              │
       └──► arnbg_amp (a, b) ──► mirror master (vg) ◄── arnbg_startup ◄────┘
```

## Results

From `signoff run signoff/arnbg.toml` (its table is `build/signoff/arnbg/spec/table.md`).
Every row simulates the extracted netlists of the drawn cells arnbg_qarray, arnbg_rnet and
arnbg_squarer, and the schematic of the others (mirror, amplifier, start-up, curvature block,
trim switches), which are not drawn yet. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-40 C, rppd bcs, npn wcs), fast_hot (ff, 3.6 V, 105 C, rppd wcs, npn bcs), slow_cold_crossed
(ss, 3.0 V, -40 C, rppd wcs, npn bcs) and fast_hot_crossed (ff, 3.6 V, 105 C, rppd bcs, npn
wcs); the trim, supply rejection and start-up rows also run each corner at 3.0, 3.3 and 3.6 V,
and supply rejection and start-up at -40, 27 and 105 C.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Output at code 32, typical | 0.588 to 0.612 V | 0.5998 V | tt | extracted core cells |
| Output at code 32, every corner | 0.576 to 0.624 V | 0.6072 V | fast_hot_crossed | extracted core cells |
| Output sigma before trim, 30 samples | at most 2 % | 1.03 % | tt | extracted core cells |
| Supply current | at most 75 uA | 31.9 uA | tt | extracted core cells |
| Output error after trim at 27 C | ±0.5 % | -0.184 % | slow_cold_crossed, 3.0 V | extracted core cells |
| Box TC after trim, -40 to 105 C | at most 30 ppm/C | 10.2 ppm/C | fast_hot_crossed, 3.0 V | extracted core cells |
| Box TC after trim, typical (stretch) | at most 15 ppm/C | 0.7 ppm/C | tt | extracted core cells |
| Trim range below and above code 32 | at least 10 % | 10.96 %, 10.58 % | slow_cold | extracted core cells |
| Largest trim step (project row) | at most 2.5 mV | 2.23 mV | fast_hot_crossed | extracted core cells |
| PSRR at 10 kHz, codes 0, 32 and 63 | at least 45 dB | 54.2 dB | fast_hot, 105 C, 3.6 V, code 63 | extracted core cells |
| Least PSRR from 10 Hz to 10 MHz, codes 0, 32 and 63 (project row) | at least 40 dB | 40.4 dB | fast_hot, -40 C, 3.3 V, code 63 | extracted core cells |
| PSRR at 10 kHz, 30 mismatch samples (project row) | at least 45 dB | 59.2 dB | slow_cold, 105 C, 3.0 V | extracted core cells |
| Settling to 1 % after a 10 us ramp, counted from the end of the ramp | at most 20 us | 18.6 us | slow_cold_crossed, 105 C, 3.0 V | extracted core cells |
| Same, 30 mismatch samples, counted from the end of the ramp | at most 20 us | 12.0 us | tt, 105 C | extracted core cells |
| Highest VREF after the ramp (project row) | at most 0.66 V | 0.637 V | fast_hot_crossed, 105 C, 3.6 V | extracted core cells |
| Settled start-up current into the core (project row) | at most 1 nA | 0.167 nA | fast_hot_crossed, 105 C, 3.0 V | extracted core cells |
| Loop phase margin, codes 0, 32 and 63 | at least 45 deg | 56.8 deg | fast_hot_crossed, -40 C, code 0 | extracted core cells |
| Loop gain margin, codes 0, 32 and 63 | at least 10 dB | 13.3 dB | fast_hot, -40 C, code 0 | extracted core cells |
| Squarer law error, of 2IB | at most 5 % | 1.28 % | fast_hot | extracted squarer |
| Squarer error, Iin 1.2IB to 3.2IB (project row) | at most 1 % | 0.65 % | slow_cold | extracted squarer |
| Largest voltage across an hv gate oxide, settled and through a 10 us supply ramp with the pins at 3.6 V before vdd (project row; a ramp of 1 us or faster takes some oxides above their 3.3 V rating, see the datasheet's Operating conditions) | at most 3.3 V | 3.19 V | fast_hot_crossed, 105 C, 3.6 V (xpor, gate to drain) | extracted core cells |
| Box TC after trim, 30 samples, 3 sigma (project row) | at most 30 ppm/C | 30.8 ppm/C, missed | tt, 3.3 V | extracted core cells |
| Amplifier offset sigma, 30 samples (project row) | at most 0.18 mV | 0.234 mV, missed | tt, 27 C | schematic (amplifier, mirror, start-up) with extracted array and network |
| Model against transistors, after trim | at most 1 mV | 0.004 mV | tt | model on the extracted core cells' block runs, against the extracted core cells |
| Model's own box TC after its trim (project row) | at most 30 ppm/C | 10.2 ppm/C | slow_cold | model |
| Model noise against the whole reference's, 0.1 to 10 Hz (project row) | within 20 % | +0.1 % | tt | model, extracted core cells |
| Same, 10 Hz to 100 kHz (project row) | within 20 % | +7.4 % | tt | model, extracted core cells |
| Back within 1 % after a 10 us dip of the supply to 1.5 V (project row) | at most 20 us | 12.7 us | slow_cold_crossed, 105 C, 3.6 V | extracted core cells |
| Highest VREF after the dip (project row) | at most 0.66 V | 0.631 V | fast_hot_crossed, 105 C, 3.6 V | extracted core cells |

Every row comes from one `signoff run signoff/arnbg.toml` of the kept design (18 pF output
filter, start-up with the injection ended at o1's level), drawn cells extracted, except the
model's own box TC, whose slow_cold run lost its operating point at -40 C there; it comes from
`signoff sim signoff/arnbg.toml model` once the model bench's nodeset named the start-up's new nodes
(slow_cold, 10.15 ppm/C; its other rows read the same in both runs). `signoff/pending` lists what
is open, with the reason for each.

Each drawn cell also passes its own configuration (`signoff/arnbg_qarray.toml` and so on:
kit DRC, LVS, extraction and one row on the extracted cell), each with SIGNOFF PASS:

| Cell | Row | Limit | Worst | Area |
|---|---|---|---|---|
| arnbg_qarray | VBE(Q1) - VBE(Q2) against VT ln 8 | 0 to 5 % | 1.20 to 3.70 % | 7790 um2 |
| arnbg_qarray | spread of VBE(Q1) - VBE(Q2), 30 samples | at most 1.2 mV | 0.93 mV | |
| arnbg_rnet | R1B over R1A and R3 over R1A against their drawn values | at most 0.1 % | 0.0095 % | 24113 um2 |
| arnbg_squarer | squarer error, Iin 1.2IB to 3.2IB | at most 1 % | 0.66 % | 62872 um2 |

The output noise is 20.2 uV rms from 0.1 to 10 Hz and 84.5 uV rms from 10 Hz to 100 kHz at
tt with the 18 pF filter (the whole reference's noise bench, run by the model bench of the same
signoff run). The datasheet ("arnbg datasheet") has every row with its
conditions, and the plots.

Rows not met are listed in `signoff/pending`, which CI prints. The three sizings tried against
the TC over mismatch and the amplifier's offset are in "Design failures", section "Trimmed TC
over mismatch, and what the sizing for it broke"; each matched group's share of the output
spread is in "Mismatch and the trimmed TC".

![drawn core](doc/core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| vref | output | 0.600 V, drives 2 pF and no DC load |
| trim0 to trim5 | input | static 3.3 V CMOS trim code, trim0 the least significant; open pins read code 32 through 2.38 Mohm pulls |

Raising the code raises VREF by about 2.1 mV a step, with the output at 0.534 V at code 0
and 0.664 V at code 63 (trim bench, tt, 27 C). Each pin reaches its switch gate through a divider
to 4/5 of the pin, and trim5 through a clamp, so no switch gate sees more than 2.88 V even with the
pins at 3.6 V before vdd. A pin driven against its pull draws 1.39 uA at tt, 27 C and 3.3 V, and
0.87 to 2.42 uA at the five corners from -40 to 105 C and 3.0 to 3.6 V. Driven high, trim5 also
feeds its clamp, 0.76 uA at tt and 0.26 to 1.77 uA at the corners (pins bench,
`signoff sim signoff/arnbg.toml pins --at temp=-40,27,105 --at vdd=3.0,3.3,3.6`).

## Cells

| Cell | Contents | Ports |
|---|---|---|
| arnbg | top level, wiring only | vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 |
| arnbg_qarray | 3x3 sites of nine npn13G2 each: Q1 the centre (9), Q2 the eight around it (72) | a b2 vss |
| arnbg_rnet | R1A, R1B, the always-on G2 leg with three series segments, three switched legs, R3 | a b b2 s0 s1 s2 l3 l4 l5 vref vss |
| arnbg_trimsw | six hv NMOS switches driven from the pins, pulls to code 32 | vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 |
| arnbg_mirror | diode master, cascoded outputs, cascode biases, vg-to-vdd capacitor | vdd vss vg a b vref ib i2b tail sense vcn vc |
| arnbg_amp | PMOS input pair, second stage sinking the master through an NMOS cascode | vdd vss inp inn vg tail vcn o1 |
| arnbg_startup | bootstrap, pulls on vg, b and vc, injection into o1 ended at o1's level, precharge of ib, current-mode release | vdd vss vg sense b o1 ib vc |
| arnbg_squarer | four-transistor translinear loop, IB bias, 2IB subtraction | vdd vss ib iin i2b isq |
| arnbg_curv | Q3 (nine npn13G2) with its cascode, weight k = 1/5 into vref | vdd vss vg a iin isq vref |

The amplifier gained vcn (its cascode bias) and o1 (its first-stage output, where the
compensation capacitor sits and the start-up injects), the start-up gained b, o1, ib (the
squarer's bias node, which it precharges) and vc, and the mirror gained vc (its output
cascodes' gate bias, which the start-up pulls down while it runs).

## Set-up

The machine needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with its
venv module, a Python with the klayout module in `PYTHON_EXE` (default `/opt/eda/bin/python3`)
for the layout and the kit's DRC, and `signoff`, the sign-off command that this project needs
and does not contain. On a fresh machine these two commands do all the set-up:

```
make sim          # Python environment in build/venv, then the whole reference at tt, 27 C, 3.3 V, code 32
make test         # pytest, make layout, then signoff run on every configuration in signoff/
```

The `python -m` commands below need that environment. `make setup` builds it alone, and
activating it puts its Python first on the shell's PATH:

```
make setup
. build/venv/bin/activate
python -m arnbg.trim --vref 0.6127 --temp 27
```

`make test` runs every configuration, even after one has failed, and ends with the verdict of
each (the last line of its run, whose log stays in `build/verdicts/`). Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is in `signoff/pending`, and
`make test` passes with it. Any other verdict, or a run that ends without one, fails
`make test`.

## Use

```
make sim CORNER=ss TEMP=-40            # settled VREF and supply current (TRIM=32 by default)
make sim CORNER=fast_hot_crossed TRIM=40
make sweep-tc CORNER=tt               # every code from -40 to 105 C, table and PNG in build/sweep-tc/
make sweep-tc CORNER=ss RES=typ NETLIST=extracted
python -m arnbg.model --corner ff      # the model's TC and noise from block simulations
make plots                             # the datasheet's plots into doc/plots/
python -m arnbg.trim --vref 0.6127 --temp 27
python -m arnbg.trim --code 32 --vref 0.6127 --code 0 --vref 0.5445
```

`CORNER` (and the model's `--corner`) is a MOS corner or one of the sign-off's corners under
Results. A MOS corner runs at 27 C and 3.3 V with the passives that the sign-off pairs with
it, so ss takes those of slow_cold and ff those of fast_hot, while tt, sf and fs run typical
passives. A sign-off corner brings its own supply, temperature and passives. `TEMP`, `VDD`,
`RES`, `CAP`, `HBT` and `NETLIST` override what the corner brings, and each run prints where
its passives came from. For example (`make sim CORNER=ss`, schematic):

```
arnbg at ss (res bcs, cap wcs, hbt wcs), 3.3 V, schematic, code 32 (trim[5:0] = 100000)
passives of slow_cold in signoff/arnbg.limits.toml
temperature 27 C
VREF = 0.60555 V
IDD = 35.01 uA
operating point from the state at 120 us, -0.105 mV from the transient's end
```

`make sim` ramps the supply in 10 us and runs to 120 us, where VREF is still creeping by a
tenth of a millivolt, and then solves the operating point starting from every node's voltage
at the transient's end. VREF and IDD are read at that operating point. A core that is off there, or
an operating point more than 1 mV from the transient's end, stops the run with an error.

`arnbg.trim` fits VREF = Vc + Vp g + Vq g^2 to one or more readings taken at one
temperature, where g is G2 at the code relative to code 32 from the leg table in
`arnbg/legs.py`. Vp scales as T and Vq as T^2, so a reading taken away from 27 C is solved
at its own temperature. It prints the code in decimal and as trim[5:0] (bit 5 first), and
the residual it predicts. With one reading Vp keeps its design value; production takes codes
32 and 0 and checks the chosen code. The leg table is written by `tools/leg_table.py` from
ngspice. Readings are in volts. Readings that leave VREF more than one trim step from 0.600 V
at the nearest code (a part outside the trim range, or millivolts typed as volts) are refused
with an error and exit status 2.

`make layout` draws arnbg_qarray, arnbg_rnet and arnbg_squarer from the kit's PCells
(`layout/core.py`, klayout.db) into `build/gds/`, runs the kit's DRC on each on one thread,
measures LU.b and the wide-line spacing rules on the GDS with `python -m arnbg.rules`, and
runs LVS and extraction through `signoff extract` into `build/extracted/`, which the
configurations simulate. `make picture` redraws `doc/core.png`. The mirror, amplifier,
start-up, curvature block and trim switches are not drawn yet.

`make crossings` runs the squarer, loop, psrr, vref and startup benches at every MOS corner
against all four pairings of rppd and npn corners and both capacitor corners, -40 and 105 C,
3.0 and 3.6 V, the loop and psrr benches at codes 0, 32 and 63 too, outside CI, into
`build/crossings/` (`JOBS=4` ngspice runs at once by default); "Crossings" in doc/ keeps what
moved. `python3 tools/op_box.py --codes 0 32 63` prints every MOS device's least saturation
margin and largest gate voltage over the locked passive sets.

`python -m arnbg.model --corner ff` (with `--res`, `--cap`, `--hbt`, `--vdd`, `--temp` and
`--netlist` as needed) simulates each block alone at that corner: the array's VBE against current, the
resistor network and the G2 legs at every code, the amplifier's offset bench over temperature,
the mirror's ratios, the squarer's transfer and the curvature block. It solves the core's
equations at each temperature from those tables, trims itself as production does, and prints
the parameters it used, VREF against temperature, the box TC, and the output noise from 0.1 to
10 Hz and from 10 Hz to 100 kHz with each source's share, from `.noise` of every block. It uses the
schematic netlists unless `--netlist extracted` asks for the drawn cells' (after `make layout`),
and takes about 30 s. The model bench (`benches/model.py`) does the same
on the sign-off run's netlists, trims the transistors beside it, and compares the two at the
transistors' code. It trims both at the corner's own supply, where the trim bench trims at 3.3 V.

## Files

| Path | Contents |
|---|---|
| design/ | one subcircuit a file |
| benches/ | ngspice decks for vref, loop, psrr, startup, squarer, amp_offset, noise, dip, vgs_ramp, pins, qarray and rnet, and the trim and model bench scripts |
| signoff/ | `arnbg.toml`, the locked limits `arnbg.limits.toml`, the drawn cells' own configurations, and `pending` |
| layout/ | `core.py`, the klayout.db script that draws the three core cells, and `picture.py` |
| arnbg/ | trim module, leg table, the model (`model.py`) and its block simulations (`blocks.py`), the measurements that the benches use (noise, dip, start-up, gate voltage), and `rules.py` (LU.b and wide-line spacing on a GDS) |
| tools/ | `sim.py` behind `make sim` and `make sweep-tc`, `leg_table.py`, `op_box.py`, `mismatch_groups.py`, `crossings.toml` |
| tests/ | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | `datasheet.rst` with its plots in `plots/`, `design_review.rst`, `failures.rst`, `mismatch.rst`, `crossings.rst`, `core.png`, and `attempts/` with the records of the three sizings behind the tc_mismatch and amp_offset_sigma rows and of the missed attempts at the dip overshoot and at the least PSRR |
