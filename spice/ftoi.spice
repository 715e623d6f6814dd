.subckt ftoi vdd vss y php1 php1b php2 php2b

* CS1
* Five units, the same 7u x 7u cap_cmim as Cs2, top plate on the switched node
XCs1_1 c1 vss cap_cmim w=7u l=7u
XCs1_2 c1 vss cap_cmim w=7u l=7u
XCs1_3 c1 vss cap_cmim w=7u l=7u
XCs1_4 c1 vss cap_cmim w=7u l=7u
XCs1_5 c1 vss cap_cmim w=7u l=7u

* PH1 SWITCH TO Y
* pMOS in its own n-well tied to Y, gate swung between vss and vdd. Closed it has VSG = vref at any
* supply with no body effect. 1u/0.13u settles Cs1 in under 5 ns at ss 0 C 1.08 V.
XS1 c1 php1b y y sg13_lv_pmos w=1u l=0.13u

* PH2 SWITCH TO VSS
* Thick oxide, because this device always has vref across it when open and sg13_lv leaks about 1 %
* of Iout at ff 85 C.
XS2 c1 php2 vss vss sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
Cw_c1 c1 vss 2f
Cw_y y vss 2f

.ends ftoi
