Hoiru PTAT generator start-up on a slow supply ramp
.option num_threads=1
.options method=gear reltol=1e-3 rshunt=1e12
.include benches/edge_steps.spice

* SUPPLY AND PINS
* pd stays low, and pdb, the fref swing and the 0.6 V at Y follow the supply, so the core must
* start by itself during the ramp. The run starts from all nodes at 0 V (uic), as after a power-up.
Vdd vdd 0 pwl(0 0 100u {vdd})
Vpd pd_src 0 0
Rpd pd_src pd 1k
Cpd pd 0 100f
Rpdb vdd pdb 1k
Cpdb pdb 0 100f
Vclock clock 0 pulse(0 1 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Bfref fref_src 0 v=v(vdd)*v(clock)
Rfref fref_src fref 1k

* REFERENCE PHASES AND CORE
Xnref vdd 0 pd fref phr1 phr1b phr2 phr2b nonoverlap
Xdut vdd 0 pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco ptat_core

* NEXT-STAGE LOADS
Vmeas iptat_int y_node 0
By y_node 0 v=0.6*v(vdd)/{vdd}
XLint ibias_int ibias_int 0 0 sg13_lv_nmos w=1u l=4u
XLff iptat_vco iptat_vco 0 0 sg13_lv_nmos w=0.15u l=8u
XLtail ibias_vco ibias_vco 0 0 sg13_lv_nmos w=0.15u l=8u

.control
save v(vdd) i(vmeas)
* The 2 ns cap keeps a dead core, whose nodes crawl, off the PSP NaN (see doc/failures.rst)
tran 10n 134u 0 2n uic
let iptat = i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata ptat.txt iptat v(vdd)
.endc
.end
