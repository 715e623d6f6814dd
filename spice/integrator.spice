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
* y and vctl are held at vref so that the loop wakes balanced. At ss 0 C 1.08 V these sg13_hv
* devices sit below threshold with vref on both sides, so in a long power-down leakage pulls y
* and vctl well below vref and the wake-up is longer.
XKYN y pd vref vss sg13_hv_nmos w=1u l=0.45u
XKYP y pdb vref vdd sg13_hv_pmos w=1u l=0.45u
XKCN vctl pd vref vss sg13_hv_nmos w=1u l=0.45u
XKCP vctl pdb vref vdd sg13_hv_pmos w=1u l=0.45u

* WIRE LOADS
Cw_y y vss 2f
Cw_vctl vctl vss 2f

.ends integrator
