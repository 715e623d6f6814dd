.subckt integrator vdd vss pd pdb y vref vctl ibias

Xamp vdd vss pd pdb y vref vctl ibias integrator_amp

* INTEGRATING AND HOLD CAPACITORS
* Cint 33 units and Cy 40 units of 7u x 7u, drawn as plates of equal total area, top plate on y
XCint1 y vctl cap_cmim w=23.2u l=23.2u
XCint2 y vctl cap_cmim w=23.2u l=23.2u
XCint3 y vctl cap_cmim w=23.2u l=23.2u
XCy1 y vss cap_cmim w=22.14u l=22.14u
XCy2 y vss cap_cmim w=22.14u l=22.14u
XCy3 y vss cap_cmim w=22.14u l=22.14u
XCy4 y vss cap_cmim w=22.14u l=22.14u

* POWER-DOWN PRESET
* y and vctl are held at vref so that the loop wakes balanced
XKYN y pd vref vss sg13_hv_nmos w=1u l=0.45u
XKYP y pdb vref vdd sg13_hv_pmos w=1u l=0.45u
XKCN vctl pd vref vss sg13_hv_nmos w=1u l=0.45u
XKCP vctl pdb vref vdd sg13_hv_pmos w=1u l=0.45u

* WIRE LOADS
Cw_y y vss 2f
Cw_vctl vctl vss 2f

.ends integrator

.subckt integrator_amp vdd vss pd pdb inm inp out ibias

* BIAS
* ibias is one Iptat into an nMOS diode. One copy feeds the pMOS diode, and the tail is sixteen of
* those, about 1.7 uA at 27 C.
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=4u
XMN pbias ibias vss vss sg13_lv_nmos w=1u l=4u
XPB pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u
XPT tail pbias vcut vdd sg13_lv_pmos w=16u l=4u
XKT vcut pd vdd vdd sg13_hv_pmos w=10u l=0.45u        ; series cut, drop under 10 mV

* INPUT PAIR
* pMOS, because the long sg13_lv nMOS has gm/gds under 70. Deep weak inversion keeps the tail
* node near 0.93 V at ss 0 C, leaving the tail 0.15 V at 1.08 V.
XM1 dm inp tail vdd sg13_lv_pmos w=20u l=1u
XM2 out inm tail vdd sg13_lv_pmos w=20u l=1u

* MIRROR LOAD
* Thick-oxide nMOS, gm/gds near 250 at L = 4 um, and its VGS puts dm close to out at vref.
XN1 dm dm vss vss sg13_hv_nmos w=4u l=4u
XN2 out dm vss vss sg13_hv_nmos w=4u l=4u

* POWER-DOWN PULLS
XKP pbias pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XKD dm pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XKB ibias pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
Cw_tail tail vss 1f
Cw_vcut vcut vss 1f
Cw_dm dm vss 1f
Cw_pbias pbias vss 1f
Cw_ibias ibias vss 2f

.ends integrator_amp
