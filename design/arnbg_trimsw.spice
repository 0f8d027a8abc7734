* arnbg_trimsw: trim switches and open-pin pulls
.subckt arnbg_trimsw vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5

* Segment shorts, bits 0 to 2. Sources sit at Q2's VBE or above, so a 3.6 V
* pin gives at most 3.18 V gate-source (105 C). Each stays under 0.3 % of the
* 47k fixed leg.
xsw0 s0 trim0 s1 vss sg13_hv_nmos w=40u l=0.6u
xsw1 s1 trim1 s2 vss sg13_hv_nmos w=40u l=0.6u
xsw2 s2 trim2 b2 vss sg13_hv_nmos w=40u l=0.6u

* Leg switches at the Q2 end, bits 3 to 5, under 0.3 % of their legs
xsw3 l3 trim3 b2 vss sg13_hv_nmos w=4u l=0.6u
xsw4 l4 trim4 b2 vss sg13_hv_nmos w=7u l=0.6u
xsw5 l5 trim5 b2 vss sg13_hv_nmos w=14u l=0.6u

* Open pins read code 32, 2 Mohm rhigh pulls
xpd0 trim0 vss vss rhigh w=0.5u l=735u
xpd1 trim1 vss vss rhigh w=0.5u l=735u
xpd2 trim2 vss vss rhigh w=0.5u l=735u
xpd3 trim3 vss vss rhigh w=0.5u l=735u
xpd4 trim4 vss vss rhigh w=0.5u l=735u
xpu5 vdd trim5 vss rhigh w=0.5u l=735u
.ends arnbg_trimsw
