* arnbg_trimsw: trim switches, their gate drive and the open-pin pulls
.subckt arnbg_trimsw vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5

* Segment shorts, bits 0 to 2. 54 ohm each at tt, 27 C with the pins at
* 3.3 V (gate at 2.64 V, source at 0.57 V), 0.12 % of the 46.3k fixed leg.
* Over the locked corners, -40 to 105 C and 3.0 to 3.6 V on the pins, they
* span 35 to 83 ohm and stay under 0.2 % (pins bench).
xsw0 s0 g0 s1 vss sg13_hv_nmos w=56u l=0.6u
xsw1 s1 g1 s2 vss sg13_hv_nmos w=56u l=0.6u
xsw2 s2 g2 b2 vss sg13_hv_nmos w=56u l=0.6u

* Leg switches at the Q2 end, bits 3 to 5. 549, 310 and 156 ohm at the same
* point, 0.10 to 0.11 % of their legs, and under 0.2 % over the corners with
* pin 5 driven or open.
xsw3 l3 g3 b2 vss sg13_hv_nmos w=5.5u l=0.6u
xsw4 l4 g4 b2 vss sg13_hv_nmos w=9.7u l=0.6u
xsw5 l5 g5 b2 vss sg13_hv_nmos w=20.5u l=0.6u

* The gates are rated 3.3 V and a pin may sit at 3.6 V with vdd still at 0, so
* no gate is driven from a pin directly. Each pull-down (2.38 Mohm at tt,
* 27 C) is split to give its gate 4/5 of the pin, at most 2.88 V, whatever
* order pins and vdd come up in.
xpt0 trim0 g0 vss rhigh w=0.5u l=147u
xpd0 g0 vss vss rhigh w=0.5u l=588u
xpt1 trim1 g1 vss rhigh w=0.5u l=147u
xpd1 g1 vss vss rhigh w=0.5u l=588u
xpt2 trim2 g2 vss rhigh w=0.5u l=147u
xpd2 g2 vss vss rhigh w=0.5u l=588u
xpt3 trim3 g3 vss rhigh w=0.5u l=147u
xpd3 g3 vss vss rhigh w=0.5u l=588u
xpt4 trim4 g4 vss rhigh w=0.5u l=147u
xpd4 g4 vss vss rhigh w=0.5u l=588u

* Bit 5 is pulled up, so an open pin reads code 32, and a divider would load
* that pull. Its gate is fed through 1 Mohm instead and held by three
* diode-connected NMOS. From a 3.6 V pin it settles at 2.83 V at most
* (slow_cold, -40 C), and the core's start couples it up to 2.85 V through
* xsw5's gate (vgs_ramp bench). The clamp draws 0.26 to 1.77 uA from a pin
* at vdd.
xpu5 vdd trim5 vss rhigh w=0.5u l=735u
xps5 trim5 g5 vss rhigh w=0.5u l=309u
xcl5a g5 g5 c5a vss sg13_hv_nmos w=1u l=1u
xcl5b c5a c5a c5b vss sg13_hv_nmos w=1u l=1u
xcl5c c5b c5b vss vss sg13_hv_nmos w=1u l=1u

* With pin 5 low the clamp is off and c5a and c5b would hang on leakage, and
* without rshunt the start-up and dip benches lost their operating point at tt,
* 105 C, 3.6 V. A bleed across each lower diode (5 Mohm at tt, 27 C) gives
* them a DC path.
xbl5a c5a c5b vss rhigh w=0.5u l=1544u
xbl5b c5b vss vss rhigh w=0.5u l=1544u
.ends arnbg_trimsw
