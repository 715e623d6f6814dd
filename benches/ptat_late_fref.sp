Hoiru PTAT generator released from power-down before fref starts
.option num_threads=1
.options method=gear reltol=1e-3 rshunt=1e12
.include benches/edge_steps_late.spice

* SUPPLY AND PINS
* fref stays low behind its 1 kOhm source for 200 us after the release at 1 us, so the core's
* current decays with R left open before the first edge at 201.3 us.
Vdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vpdb pdb_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rpdb pdb_src pdb 1k
Cpdb pdb 0 100f
Vfref fref_src 0 pulse(0 {vdd} 201.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k

* REFERENCE PHASES AND CORE
Xnref vdd 0 pd fref phr1 phr1b phr2 phr2b nonoverlap
Xdut vdd 0 pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco ptat_core

* NEXT-STAGE LOADS
Vmeas iptat_int y_node 0
Vy y_node 0 0.6
XLint ibias_int ibias_int 0 0 sg13_lv_nmos w=1u l=4u
XLff iptat_vco iptat_vco 0 0 sg13_lv_nmos w=0.15u l=8u
XLtail ibias_vco ibias_vco 0 0 sg13_lv_nmos w=0.15u l=8u

.control
save v(fref) v(xdut.s) v(xdut.g) v(xdut.r) i(vmeas)
tran 10n 235u
let iptat = i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata ptat.txt iptat v(fref) v(xdut.s) v(xdut.g) v(xdut.r)
.endc
.end
