* arnbg_qarray: npn13G2 3x3 common-centroid core array
.subckt arnbg_qarray a b2 vss

* Q1, centre site, nine instances for IS averaging
xq1_1 a a vss vss npn13G2 Nx=1
xq1_2 a a vss vss npn13G2 Nx=1
xq1_3 a a vss vss npn13G2 Nx=1
xq1_4 a a vss vss npn13G2 Nx=1
xq1_5 a a vss vss npn13G2 Nx=1
xq1_6 a a vss vss npn13G2 Nx=1
xq1_7 a a vss vss npn13G2 Nx=1
xq1_8 a a vss vss npn13G2 Nx=1
xq1_9 a a vss vss npn13G2 Nx=1

* Q2, eight outer sites of nine, 1:8 ratio
xq2_1_1 b2 b2 vss vss npn13G2 Nx=1
xq2_1_2 b2 b2 vss vss npn13G2 Nx=1
xq2_1_3 b2 b2 vss vss npn13G2 Nx=1
xq2_1_4 b2 b2 vss vss npn13G2 Nx=1
xq2_1_5 b2 b2 vss vss npn13G2 Nx=1
xq2_1_6 b2 b2 vss vss npn13G2 Nx=1
xq2_1_7 b2 b2 vss vss npn13G2 Nx=1
xq2_1_8 b2 b2 vss vss npn13G2 Nx=1
xq2_1_9 b2 b2 vss vss npn13G2 Nx=1
xq2_2_1 b2 b2 vss vss npn13G2 Nx=1
xq2_2_2 b2 b2 vss vss npn13G2 Nx=1
xq2_2_3 b2 b2 vss vss npn13G2 Nx=1
xq2_2_4 b2 b2 vss vss npn13G2 Nx=1
xq2_2_5 b2 b2 vss vss npn13G2 Nx=1
xq2_2_6 b2 b2 vss vss npn13G2 Nx=1
xq2_2_7 b2 b2 vss vss npn13G2 Nx=1
xq2_2_8 b2 b2 vss vss npn13G2 Nx=1
xq2_2_9 b2 b2 vss vss npn13G2 Nx=1
xq2_3_1 b2 b2 vss vss npn13G2 Nx=1
xq2_3_2 b2 b2 vss vss npn13G2 Nx=1
xq2_3_3 b2 b2 vss vss npn13G2 Nx=1
xq2_3_4 b2 b2 vss vss npn13G2 Nx=1
xq2_3_5 b2 b2 vss vss npn13G2 Nx=1
xq2_3_6 b2 b2 vss vss npn13G2 Nx=1
xq2_3_7 b2 b2 vss vss npn13G2 Nx=1
xq2_3_8 b2 b2 vss vss npn13G2 Nx=1
xq2_3_9 b2 b2 vss vss npn13G2 Nx=1
xq2_4_1 b2 b2 vss vss npn13G2 Nx=1
xq2_4_2 b2 b2 vss vss npn13G2 Nx=1
xq2_4_3 b2 b2 vss vss npn13G2 Nx=1
xq2_4_4 b2 b2 vss vss npn13G2 Nx=1
xq2_4_5 b2 b2 vss vss npn13G2 Nx=1
xq2_4_6 b2 b2 vss vss npn13G2 Nx=1
xq2_4_7 b2 b2 vss vss npn13G2 Nx=1
xq2_4_8 b2 b2 vss vss npn13G2 Nx=1
xq2_4_9 b2 b2 vss vss npn13G2 Nx=1
xq2_5_1 b2 b2 vss vss npn13G2 Nx=1
xq2_5_2 b2 b2 vss vss npn13G2 Nx=1
xq2_5_3 b2 b2 vss vss npn13G2 Nx=1
xq2_5_4 b2 b2 vss vss npn13G2 Nx=1
xq2_5_5 b2 b2 vss vss npn13G2 Nx=1
xq2_5_6 b2 b2 vss vss npn13G2 Nx=1
xq2_5_7 b2 b2 vss vss npn13G2 Nx=1
xq2_5_8 b2 b2 vss vss npn13G2 Nx=1
xq2_5_9 b2 b2 vss vss npn13G2 Nx=1
xq2_6_1 b2 b2 vss vss npn13G2 Nx=1
xq2_6_2 b2 b2 vss vss npn13G2 Nx=1
xq2_6_3 b2 b2 vss vss npn13G2 Nx=1
xq2_6_4 b2 b2 vss vss npn13G2 Nx=1
xq2_6_5 b2 b2 vss vss npn13G2 Nx=1
xq2_6_6 b2 b2 vss vss npn13G2 Nx=1
xq2_6_7 b2 b2 vss vss npn13G2 Nx=1
xq2_6_8 b2 b2 vss vss npn13G2 Nx=1
xq2_6_9 b2 b2 vss vss npn13G2 Nx=1
xq2_7_1 b2 b2 vss vss npn13G2 Nx=1
xq2_7_2 b2 b2 vss vss npn13G2 Nx=1
xq2_7_3 b2 b2 vss vss npn13G2 Nx=1
xq2_7_4 b2 b2 vss vss npn13G2 Nx=1
xq2_7_5 b2 b2 vss vss npn13G2 Nx=1
xq2_7_6 b2 b2 vss vss npn13G2 Nx=1
xq2_7_7 b2 b2 vss vss npn13G2 Nx=1
xq2_7_8 b2 b2 vss vss npn13G2 Nx=1
xq2_7_9 b2 b2 vss vss npn13G2 Nx=1
xq2_8_1 b2 b2 vss vss npn13G2 Nx=1
xq2_8_2 b2 b2 vss vss npn13G2 Nx=1
xq2_8_3 b2 b2 vss vss npn13G2 Nx=1
xq2_8_4 b2 b2 vss vss npn13G2 Nx=1
xq2_8_5 b2 b2 vss vss npn13G2 Nx=1
xq2_8_6 b2 b2 vss vss npn13G2 Nx=1
xq2_8_7 b2 b2 vss vss npn13G2 Nx=1
xq2_8_8 b2 b2 vss vss npn13G2 Nx=1
xq2_8_9 b2 b2 vss vss npn13G2 Nx=1

.ends arnbg_qarray
