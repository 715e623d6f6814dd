Hoiru PTAT generator settling from power-down release
.option num_threads=1
.options method=gear reltol=1e-3 rshunt=1e12
.include benches/edge_steps.spice
.include spice/nonoverlap.spice

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vpdb pdb_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rpdb pdb_src pdb 1k
Cpdb pdb 0 100f
Vfref fref_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k

* REFERENCE PHASES AND CORE
Xnref vdd 0 pd fref phr1 phr1b phr2 phr2b nonoverlap
Xdut vdd 0 pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco ptat_core

* NEXT-STAGE LOADS
* iptat_int into Y held at vref; the other copies into their input diodes as drawn in the
* integrator and the vco
Vmeas iptat_int y_node 0
Vy y_node 0 0.6
XLint ibias_int ibias_int 0 0 sg13_lv_nmos w=1u l=4u
XLff iptat_vco iptat_vco 0 0 sg13_lv_nmos w=0.15u l=8u
XLtail ibias_vco ibias_vco 0 0 sg13_lv_nmos w=0.15u l=8u

.control
save v(xdut.r) v(xdut.d1) v(xdut.d2) i(vmeas)
tran 10n 34u
let iptat = i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata ptat.txt iptat v(xdut.r) v(xdut.d1) v(xdut.d2)
.endc
.end
