Hoiru model integrating capacitor as the loop sees it
.option num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vpdb pdb_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rpdb pdb_src pdb 1k
Cpdb pdb 0 100f
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* INTEGRATOR, LOOP OPEN
* The amplifier's bias is icore, the core's current at this temperature, set beside this body.
* icore flows into y from 4 us to 7 us and out of it from 7 us to 10 us, so vctl falls and rises,
* and the change of its slope is 2 icore over Cint. The amplifier takes about 2 us from the release
* to hold y: with the current on from the release, y and vctl rose together until 2.5 us.
Ibias vdd ibias {icore}
Iin 0 y pwl(0 0 4u 0 4.05u {icore} 7u {icore} 7.05u {-icore} 10u {-icore})
Xint vdd 0 pd pdb y vref vctl ibias integrator
Cw_y y 0 10f
Cw_vctl vctl 0 10f

.control
save v(vctl)
tran 10n 10u 0 10n
set wr_singlescale
set wr_vecnames
wrdata model_cint.txt v(vctl)
.endc
.end
