Hoiru model Cs1 charge per fPTAT cycle
.option num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vclock clock_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/fptat-5n} {1/fptat})
Rclock clock_src fptat 1k

* PTAT PHASES
* Loaded as in hoiru_analog. fptat is set beside this body near the lock at this temperature.
Xnptat vdd 0 pd fptat php1 php1b php2 php2b nonoverlap
Cw_fptat fptat 0 10f
Cw_php1b php1b 0 5f
Cw_php2 php2 0 10f

* FTOI, Y HELD
* y is held where the integrator holds it at the end of ph1, vref plus the residue of the DC
* deck, set beside this body. Fq and Cq count the charge that y gives, as in model_cs2.
Vy y 0 {vy}
Xftoi vdd 0 y php1 php1b php2 php2b ftoi
Fq 0 qmeter Vy 1
Cq qmeter 0 1p
Rq qmeter 0 1e15
.ic v(qmeter)=0

.control
save v(php1) v(qmeter)
tran 10n 8.3u 0 20n
set wr_singlescale
set wr_vecnames
wrdata model_ftoi.txt v(php1) v(qmeter)
.endc
.end
