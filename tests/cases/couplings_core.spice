* ptat_core, extracted by Magic
.subckt ptat_core vdd vss pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco
X0 cs2 phr1 r vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.45u
+ pre_layout=0
X1 cs2 phr2 vss vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.45u
X2 d1 g vss vss sg13_lv_nmos w=8u l=10u
X3 vddc a1 g vss sg13_hv_nmos w=8u l=1u
X4 s r vss vss sg13_hv_nmos w=3u l=1u
X5 cs2 vss cap_cmim l=7u w=7u
Cw0 a1 phr1 4.0e-16
Cw1 phr1 r 2.0e-15
Cw2 r phr1 0.3f
Cw3 phr2 r 2.5e-16
Cw4 cs2 phr2 1.0e-16
Cw5 phr2 cs2 0.2fF
Cw6 g phr2 50a
Cw7 phr2__1 s 1.5e-15
Cw8 phr1 phr2 2.8e-14
Cw9 cs2 vss 4.1e-14
.ends ptat_core

.subckt nonoverlap vdd vss phr1 phr2 r
C1 phr1 r 9e-12
.ends nonoverlap
