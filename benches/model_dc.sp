Hoiru model pair, Iptat copy into y and integrator residue, DC
.option num_threads=1
* reltol 1e-6: at 1e-5 with abstol 1e-14 the first operating point of a sweep failed its gmin and
* source stepping and came out of ngspice's transient operating point 17 uV off in V(R).
.options reltol=1e-6 rshunt=1e12

* SUPPLY AND PINS
* pd low and both reference phases low: the core runs, and Cs2's switches stay open.
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vphr1 phr1 0 0
Vphr2 phr2 0 0
Vvref vref 0 {vref}

* CORE WITH ITS RESISTOR AS A CURRENT
* The sink at R stands for the switched capacitor's mean current, so V(R) is the pair's own
* answer to that current, with the core's mirror, cascodes and follower around it.
Xdut vdd 0 pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco ptat_core
Isink xdut.r 0 100n
XLff iptat_vco iptat_vco 0 0 sg13_lv_nmos w=0.15u l=8u
XLtail ibias_vco ibias_vco 0 0 sg13_lv_nmos w=0.15u l=8u

* COPY INTO Y AND THE INTEGRATOR AS A FOLLOWER
* vctl is tied to y, so the amplifier sinks the copy of Iptat as it does between Cs1's packets,
* and y settles at vref plus the amplifier's offset and Iptat over its transconductance. The
* amplifier takes its bias from the core's own copy.
Vmcopy iptat_int y 0
Xint vdd 0 pd pdb y vref y ibias_int integrator

.control
dc isink 50n 250n 20n
let icopy = i(vmcopy)
let residue = v(y) - v(vref)
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt v(xdut.r) v(xdut.g) icopy residue
.endc
.end
