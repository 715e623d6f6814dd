Hoiru nonoverlap phases at fREF and at the top fPTAT
.option num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-13 vntol=1e-5

* The fPTAT copy runs at fREF too, because a 12-bit code keeps fPTAT below fREF.
.param fptat_top={fref}

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Cpd pd 0 100f
Rpdb vdd pdb 1k
Cpdb pdb 0 100f
Vfref fref_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k
Vclock clock_src 0 pulse(0 {vdd} 0.45u 5n 5n {0.5/fptat_top-5n} {1/fptat_top})
Rclock clock_src clock 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* REFERENCE PHASES INTO THE CORE
Xnref vdd 0 pd fref phr1 phr1b phr2 phr2b nonoverlap
Cw_phr1 phr1 0 10f
Cw_phr2 phr2 0 10f
Xcore vdd 0 pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco ptat_core
Vy iptat_int 0 {vref}
XLint ibias_int ibias_int 0 0 sg13_lv_nmos w=1u l=4u
Cw_iptat_vco iptat_vco 0 5f
Cw_ibias_int ibias_int 0 5f
Cw_ibias_vco ibias_vco 0 5f

* R is held at 0 V for the operating point and released at t = 0. With the clocks stopped R has only
* leakage to ground, so at 85 C only the transient operating point converged, and at ff with wcs
* caps it once ended on the PSP NaN.
.ic v(xcore.r)=0

* FPTAT PHASES INTO CS1 AND THE VCO HOLD
* y and vctl are held at vref, where the loop keeps them.
Xnptat vdd 0 pd clock php1 php1b php2 php2b nonoverlap
Cw_php1b php1b 0 5f
Cw_php2 php2 0 10f
Xftoi vdd 0 y php1 php1b php2 php2b ftoi
Vyc y 0 {vref}
Vctl vctl 0 {vref}
Xvco vdd 0 pd pdb vctl vref php2 iptat_vco ibias_vco fptat vco
Cw_fptat fptat 0 10f
Cload fptat 0 10f

.control
save v(phr1) v(phr1b) v(phr2) v(phr2b) v(php1) v(php1b) v(php2) v(php2b)
tran 1n 8u
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(phr1) v(phr1b) v(phr2) v(phr2b) v(php1) v(php1b) v(php2) v(php2b)
.endc
.end
