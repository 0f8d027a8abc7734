# arnbg

arnbg is a trimmed, curvature-corrected 0.600 V voltage reference for the 3.3 V analog
domain, built on IHP SG13G2 with sg13_hv MOS devices, npn13G2 bipolars and rppd resistors.
It runs from 3.0 to 3.6 V and -40 to 105 C and draws 27.5 uA at typical (vref bench, tt, signoff run).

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

Schematic transistors with estimated wire loads, from `signoff run signoff/arnbg.toml`
(its table is `build/signoff/arnbg/spec/table.md`). Corners are tt (3.3 V, 27 C), slow_cold
(ss, 3.0 V, -40 C, rppd bcs, npn wcs) and fast_hot (ff, 3.6 V, 105 C, rppd wcs, npn bcs);
the trim, supply rejection and start-up rows also run each corner at 3.0, 3.3 and 3.6 V.
Nothing is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output at code 32, typical | 0.588 to 0.612 V | 0.600 V | tt |
| Output at code 32, every corner | 0.576 to 0.624 V | 0.5946 V | fast_hot |
| Output sigma before trim, 30 samples | at most 2 % | 1.41 % | tt |
| Supply current | at most 75 uA | 27.5 uA | tt |
| Output error after trim at 27 C | ±0.5 % | -0.138 % | slow_cold, 3.0 V |
| Box TC after trim, -40 to 105 C | at most 30 ppm/C | 11.7 ppm/C | slow_cold, 3.0 V |
| Box TC after trim, typical (stretch) | at most 15 ppm/C | 2.3 ppm/C | tt |
| Trim range below and above code 32 | at least 10 % | 10.95 %, 10.58 % | slow_cold |
| Largest trim step (project row) | at most 2.5 mV | 2.21 mV | fast_hot |
| PSRR at 10 kHz | at least 45 dB | 53.5 dB | slow_cold, 3.0 V |
| PSRR at 10 MHz (stretch) | at least 30 dB | 60.0 dB | slow_cold, 3.0 V |
| Settling to 1 % after a 10 us ramp | at most 20 us | 16.9 us | fast_hot, -40 C, 3.0 V |
| Same, 30 mismatch samples | at most 20 us | 15.0 us | tt, -40 C |
| Loop phase margin | at least 45 deg | 58 deg | fast_hot, -40 C |
| Loop gain margin | at least 10 dB | 15.8 dB | fast_hot, -40 C |
| Squarer law error, of 2IB | at most 5 % | 1.09 % | fast_hot |
| Squarer error, Iin 1.2IB to 3.2IB (project row) | at most 1 % | 0.99 % | fast_hot |
| Largest gate voltage on an hv device (project row) | at most 3.3 V | 3.18 V | fast_hot |
| Model against transistors | at most 1 mV | not built | |

Rows not met or not built are listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| vref | output | 0.600 V, drives 2 pF and no DC load |
| trim0 to trim5 | input | static 3.3 V CMOS trim code, trim0 the least significant; open pins read code 32 through 2 Mohm pulls |

Raising the code raises VREF by about 2.1 mV a step, with the output at 0.534 V at code 0
and 0.664 V at code 63 (trim bench, tt, 27 C). The trim pins drive the switch gates directly, so a pin
driven against its pull draws 3.3 V over 2 Mohm, 1.65 uA (calculated, not simulated).

## Cells

| Cell | Contents | Ports |
|---|---|---|
| arnbg | top level, wiring only | vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 |
| arnbg_qarray | 3x3 sites of nine npn13G2 each: Q1 the centre (9), Q2 the eight around it (72) | a b2 vss |
| arnbg_rnet | R1A, R1B, the always-on G2 leg with three series segments, three switched legs, R3 | a b b2 s0 s1 s2 l3 l4 l5 vref vss |
| arnbg_trimsw | six hv NMOS switches driven from the pins, pulls to code 32 | vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 |
| arnbg_mirror | diode master, cascoded outputs, cascode biases, vg-to-vdd capacitor | vdd vss vg a b vref ib i2b tail sense vcn |
| arnbg_amp | PMOS input pair, second stage sinking the master through an NMOS cascode | vdd vss inp inn vg tail vcn o1 |
| arnbg_startup | bootstrap, pulls on vg and b, injection into o1, current-mode release | vdd vss vg sense b o1 |
| arnbg_squarer | four-transistor translinear loop, IB bias, 2IB subtraction | vdd vss ib iin i2b isq |
| arnbg_curv | Q3 (nine npn13G2) with its cascode, weight k = 1/5 into vref | vdd vss vg a iin isq vref |

The amplifier gained vcn (its cascode bias) and o1 (its first-stage output, where the
compensation capacitor sits and the start-up injects), and the start-up gained b and o1.

## Set-up

The machine needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and
`signoff`, the sign-off command that this project needs and does not contain. On a fresh
machine these two commands do all the set-up:

```
make sim          # Python environment, then the whole reference at tt, 27 C, 3.3 V, code 32
make test         # pytest, then signoff run on every configuration in signoff/
```

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that
everything that failed is in `signoff/pending`, and `SIGNOFF FAIL` means that something
else failed.

## Use

```
make sim CORNER=ss TEMP=-40            # settled VREF and supply current (VDD=3.3 TRIM=32 by default)
make sim CORNER=ff TEMP=105 VDD=3.6 TRIM=40
make sweep-tc CORNER=tt TRIM=32        # VREF from -40 to 105 C and its box TC
python -m arnbg.trim --vref 0.6127 --temp 27
python -m arnbg.trim --code 32 --vref 0.6127 --code 0 --vref 0.5445
```

`arnbg.trim` fits VREF = Vc + Vp g + Vq g^2 to one or more readings taken at one
temperature, where g is G2 at the code relative to code 32 from the leg table in
`arnbg/legs.py`. Vp scales as T and Vq as T^2, so a reading taken away from 27 C is solved
at its own temperature. It prints the code in decimal and as trim[5:0] (bit 5 first), and
the residual it predicts. With one reading Vp keeps its design value; production takes codes
32 and 0 and checks the chosen code. The leg table is written by `tools/leg_table.py` from
ngspice.

`python -m arnbg.model` and `make layout` belong to the model and the drawn core, which are
not built yet (see `signoff/pending`); `make layout` says so and fails.

## Files

| Path | Contents |
|---|---|
| design/ | one subcircuit a file |
| benches/ | ngspice decks for vref, loop, psrr, startup and squarer, and the trim bench script |
| signoff/ | `arnbg.toml`, the locked limits `arnbg.limits.toml`, and `pending` |
| arnbg/ | trim module, leg table and the measurements that the benches use |
| tools/ | `sim.py` behind `make sim` and `make sweep-tc`, `leg_table.py` |
| tests/ | pytest tests, with their inputs in `tests/cases/` |
| doc/ | `design_review.rst` and `failures.rst` |
