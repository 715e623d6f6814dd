* ptat_core, extracted by Magic
.subckt ptat_core vdd vss pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco
X0 cs2 phr1 r vss sg13_hv_nmos w=8u l=0.45u
X1 cs2 phr2 vss vss sg13_hv_nmos w=8u l=0.45u
X2 d1 g vss vss sg13_lv_nmos w=8u l=10u
X3 vddc a1 g vss sg13_hv_nmos w=8u l=1u
X4 s r vss vss sg13_hv_nmos w=3u l=1u
Cw0 a1 phr1
