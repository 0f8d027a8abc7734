* arnbg_rnet: matched rppd network of the core
.subckt arnbg_rnet a b b2 s0 s1 s2 l3 l4 l5 vref vss

* R1A, node a to vss, four 1u x 270u units
xr1a_1 a r1a_1 vss rppd w=1u l=270u
xr1a_2 r1a_1 r1a_2 vss rppd w=1u l=270u
xr1a_3 r1a_2 r1a_3 vss rppd w=1u l=270u
xr1a_4 r1a_3 vss vss rppd w=1u l=270u

* R1B, node b to vss, 5 % below R1A. With the bipolars off both nodes are
* plain resistors, so this puts vb under va at any current and the amplifier
* always drives the core up from there, whatever its offset. The sign holds
* down to about 0.3 uA a branch, where 5 % of I R1 falls to 4 mV.
xr1b_1 b r1b_1 vss rppd w=1u l=256.5u
xr1b_2 r1b_1 r1b_2 vss rppd w=1u l=256.5u
xr1b_3 r1b_2 r1b_3 vss rppd w=1u l=256.5u
xr1b_4 r1b_3 vss vss rppd w=1u l=256.5u

* G2 always-on leg, about 88 units of conductance at code 0
xr2f b s0 vss rppd w=1u l=179.92u

* Series segments shorted by bits 0 to 2. A short gains more conductance the
* more of the string is already shorted, so the segments and legs were sized
* together for even VREF steps (largest 2.2 mV at tt) rather than as 1, 2, 4.
xr2s0 s0 s1 vss rppd w=1u l=1.86u
xr2s1 s1 s2 vss rppd w=1u l=3.84u
xr2s2 s2 b2 vss rppd w=1u l=7.81u

* switched legs of bits 3 to 5, 8, 16 and 32 units
xr2l3 b l3 vss rppd w=1u l=2234.78u
xr2l4 b l4 vss rppd w=1u l=1116.98u
xr2l5 b l5 vss rppd w=1u l=561.5u

* R3 sets 0.600 V at code 32, where the G2 legs give zero slope
xr3_1 vref r3_1 vss rppd w=1u l=293.05u
xr3_2 r3_1 vss vss rppd w=1u l=293.05u

* wire loads
xwa a vss cparasitic c=10f
xwb b vss cparasitic c=10f
xwv vref vss cparasitic c=10f
.ends arnbg_rnet
