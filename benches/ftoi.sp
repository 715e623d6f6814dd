Hoiru ftoi charge and leakage of Y
.option num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-13 vntol=1e-5

* SUPPLY AND PINS
* Y is held at vref through an ammeter, and fPTAT comes from a clock at 466 kHz through 1 kOhm
Vdd vdd 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Cpd pd 0 100f
Vclock clock_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/466e3-5n} {1/466e3})
Rclock clock_src clock 1k
Vy y_src 0 {vref}
Vmeas y_src y 0

* PHASES AND CS1
Xnp vdd 0 pd clock php1 php1b php2 php2b nonoverlap
Xdut vdd 0 y php1 php1b php2 php2b ftoi

.csparam half={vdd/2}
.csparam reference={vref}

.control
save v(xdut.c1) v(php1) v(php2) i(vmeas)
tran 2n 12u
meas tran ph1_end when v(php1)=$&half fall=4
meas tran c1_end find v(xdut.c1) at=ph1_end
let c1_error_pct = 100*(c1_end - reference)/reference
meas tran ph2_start when v(php2)=$&half rise=4
meas tran ph2_end when v(php2)=$&half fall=1 td=ph2_start
let leak_from = ph2_start + 0.25*(ph2_end - ph2_start)
let leak_to = ph2_end - 0.25*(ph2_end - ph2_start)
meas tran y_leak avg i(vmeas) from=leak_from to=leak_to
let y_leak_pa = y_leak*1e12
print c1_error_pct y_leak_pa
.endc
.end
