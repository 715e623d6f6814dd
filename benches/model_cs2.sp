Hoiru model Cs2 drawing from R as the core holds it
.option num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfref fref_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k

* REFERENCE PHASES
Xnref vdd 0 pd fref phr1 phr1b phr2 phr2b nonoverlap
Cw_phr1 phr1 0 10f
Cw_phr2 phr2 0 10f

* CS2 WITH ITS SWITCHES, AND R WITH ITS CAPACITORS
* cs2_branch holds ptat_core's switched capacitor and the capacitors on R, as drawn, written beside
* this body. M2 is a current ilevel exp((vlevel - V(R))/nvt): M2's own law at the gate that
* model_dc found for ilevel at vlevel, with the slope factor found there, so that R rides on its
* ripple between Cs2's packets as it does in the core. Held by an ideal source instead, R made the
* charge per cycle fall 1.6 %/V with the supply; held by Cp and M2's conductance it rose 0.6 %/V.
* Fq copies M2's current into Cq, whose voltage counts the charge with ngspice's own integration:
* the charge summed from a current's time points came out 7 % low at reltol=1e-3. Cq starts at 0 V:
* from the operating point's current through Rq it started at -93 kV, where reltol hid the count.
.include cs2_branch.spice
Xcs2 phr1 phr2 r 0 cs2_branch
Bm2 0 m2 I = {ilevel} * exp(({vlevel} - v(r)) / {nvt})
Vm2 m2 r 0
Fq qmeter 0 Vm2 1
Cq qmeter 0 1p
Rq qmeter 0 1e15
.ic v(r)={vlevel} v(qmeter)=0

* R settles in about 1.6 us (Cp and Cs2 over M2's transconductance) to within a few % of ilevel
* of its final level; the counted cycles start at 4.3 us.
.control
save v(phr1) v(qmeter) v(r)
tran 10n 7.3u 0 20n
set wr_singlescale
set wr_vecnames
wrdata model_cs2.txt v(phr1) v(qmeter) v(r)
.endc
.end
