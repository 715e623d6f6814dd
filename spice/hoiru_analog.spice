.subckt hoiru_analog vdd vss pd fref vref fptat

* POWER-DOWN COMPLEMENT
* Thick-oxide inverter, so it leaks nothing worth counting at ff 85 C
XPDP pdb pd vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XPDN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* REFERENCE CLOCK PHASES
Xnref vdd vss pd fref phr1 phr1b phr2 phr2b nonoverlap

* PTAT GENERATOR
Xcore vdd vss pd pdb phr1 phr2 y iptat_vco ibias_int ibias_vco ptat_core

* FREQUENCY-LOCKED LOOP
Xint vdd vss pd pdb y vref vctl ibias_int integrator
Xftoi vdd vss y php1 php1b php2 php2b ftoi
Xnptat vdd vss pd fptat php1 php1b php2 php2b nonoverlap
Xvco vdd vss pd pdb vctl vref php2 iptat_vco ibias_vco fptat vco

* WIRE LOADS
* Estimated from the floorplan: y and vctl run between three blocks, the phases cross the macro.
Cw_pdb pdb vss 5f
Cw_phr1 phr1 vss 10f
Cw_phr2 phr2 vss 10f
Cw_php1b php1b vss 5f
Cw_php2 php2 vss 10f
Cw_y y vss 10f
Cw_vctl vctl vss 10f
Cw_iptat_vco iptat_vco vss 5f
Cw_ibias_int ibias_int vss 5f
Cw_ibias_vco ibias_vco vss 5f
Cw_fptat fptat vss 10f

.ends hoiru_analog
