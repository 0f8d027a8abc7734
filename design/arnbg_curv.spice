* arnbg_curv: PTAT input and weighted output of the curvature squarer
.subckt arnbg_curv vdd vss vg a iin isq vref

* Q3, nine instances like Q1, so Iin copies Q1's collector current
xq3_1 qc a vss vss npn13G2 Nx=1
xq3_2 qc a vss vss npn13G2 Nx=1
xq3_3 qc a vss vss npn13G2 Nx=1
xq3_4 qc a vss vss npn13G2 Nx=1
xq3_5 qc a vss vss npn13G2 Nx=1
xq3_6 qc a vss vss npn13G2 Nx=1
xq3_7 qc a vss vss npn13G2 Nx=1
xq3_8 qc a vss vss npn13G2 Nx=1
xq3_9 qc a vss vss npn13G2 Nx=1

* Cascode on Q3. The squarer's input node sits 1.0 V to 2.1 V above vss and
* Q3 is rated for 1.4 V collector-emitter, so the cascode holds the collector
* at 0.32 V to 0.65 V, at most 0.19 V under Q1's VBE (105 C).
xncas iin vcas qc vss sg13_hv_nmos w=2u l=10u

* Cascode bias, one mirror unit into a wide diode over a 4-unit diode. The
* wide upper diode keeps vcas at 1.38 V to 1.90 V, low enough that xncas has
* 0.12 V of margin at ss, 105 C, 3.0 V, where the squarer's input is lowest.
xpbias vcas vg vdd vdd sg13_hv_pmos w=2u l=10u
xnvcas vcas vcas nvcas vss sg13_hv_nmos w=8u l=10u
xnlow_1 nvcas nvcas vss vss sg13_hv_nmos w=2u l=10u
xnlow_2 nvcas nvcas vss vss sg13_hv_nmos w=2u l=10u
xnlow_3 nvcas nvcas vss vss sg13_hv_nmos w=2u l=10u
xnlow_4 nvcas nvcas vss vss sg13_hv_nmos w=2u l=10u

* Weight k = 1/5 on Isq, five diode units to one output unit. The sweep at
* tt put the curvature to zero near k = 0.2 (k = 1/7 left -80 nV/C2, k = 1/4
* gave +67 nV/C2). The units are wide so that isq sits low: at 2u the diode
* held isq at 0.70 V, which left the squarer's xpb 0.15 V source-drain and in
* triode at code 63, ss, rppd bcs, 105 C, 3.0 V, and PSRR at 10 kHz fell to
* 45.1 dB there. At 10u isq is 0.55 V and PSRR is 58.5 dB.
xnk_1 isq isq vss vss sg13_hv_nmos w=10u l=10u
xnk_2 isq isq vss vss sg13_hv_nmos w=10u l=10u
xnk_3 isq isq vss vss sg13_hv_nmos w=10u l=10u
xnk_4 isq isq vss vss sg13_hv_nmos w=10u l=10u
xnk_5 isq isq vss vss sg13_hv_nmos w=10u l=10u
xnkout pk isq vss vss sg13_hv_nmos w=10u l=10u

* k Isq into vref, 55 to 157 nA over the box, weak inversion is fine here
xpk pk pk vdd vdd sg13_hv_pmos w=2u l=10u
xpkout vref pk vdd vdd sg13_hv_pmos w=2u l=10u

* wire loads
xwqc qc vss cparasitic c=5f
xwvcas vcas vss cparasitic c=5f
xwpk pk vss cparasitic c=5f
.ends arnbg_curv
