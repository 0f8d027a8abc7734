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

* Switched legs of bits 3 to 5, 8, 16 and 32 units. They are drawn as series
* units about as tall as R1 and R3, so the row stays square. Each added unit
* brings two more 35 ohm contact ends, so the units are shortened to keep the
* totals of l = 2234.78u, 1116.98u and 561.5u within 0.01 % at tt, 27 C.
xr2l3_1 b r2l3_1 vss rppd w=1u l=279.11u
xr2l3_2 r2l3_1 r2l3_2 vss rppd w=1u l=279.11u
xr2l3_3 r2l3_2 r2l3_3 vss rppd w=1u l=279.11u
xr2l3_4 r2l3_3 r2l3_4 vss rppd w=1u l=279.11u
xr2l3_5 r2l3_4 r2l3_5 vss rppd w=1u l=279.11u
xr2l3_6 r2l3_5 r2l3_6 vss rppd w=1u l=279.11u
xr2l3_7 r2l3_6 r2l3_7 vss rppd w=1u l=279.11u
xr2l3_8 r2l3_7 l3 vss rppd w=1u l=279.11u
xr2l4_1 b r2l4_1 vss rppd w=1u l=279.04u
xr2l4_2 r2l4_1 r2l4_2 vss rppd w=1u l=279.04u
xr2l4_3 r2l4_2 r2l4_3 vss rppd w=1u l=279.04u
xr2l4_4 r2l4_3 l4 vss rppd w=1u l=279.04u
xr2l5_1 b r2l5_1 vss rppd w=1u l=280.615u
xr2l5_2 r2l5_1 l5 vss rppd w=1u l=280.615u

* R3 sets 0.600 V at code 32, where the G2 legs give zero slope
xr3_1 vref r3_1 vss rppd w=1u l=293.05u
xr3_2 r3_1 vss vss rppd w=1u l=293.05u
.ends arnbg_rnet
