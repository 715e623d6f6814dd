Hoiru loop from power-down release
.include spice/hoiru_analog.spice
.option num_threads=1
.options method=gear reltol=1e-3 rshunt=1e12 trtol=3

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vfref fref_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* MACRO AND COUNTER INPUT
Xdut vdd 0 pd fref vref fptat hoiru_analog
Cload fptat 0 10f

* The step is capped at 2 ns. A longer step that lands on a fast edge inside a nonoverlap or the
* ring can turn every PSP device's operating point into NaN, and ngspice then stops (a 3 ns cap
* stopped 0.64 us after the release). trtol=3 instead of 7 lets the truncation error set the steps at the
* edges: against 0.5 ns, fPTAT sat within 0.033 % in six supply decks at ss and ff, where a plain
* 1 ns cap was off by up to 0.089 %, at four fifths of its CPU time (doc/failures.rst). A run that
* stops all the same runs again with other caps (hoiru/ngspice.py). benches/loop.py sets the stop
* time of each deck after its window.
.control
save v(fptat) v(xdut.y) v(xdut.vctl) v(xdut.xvco.hold) v(xdut.php1) i(vdd)
tran 10n 108u 0 2n
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(fptat) v(xdut.y) v(xdut.vctl) v(xdut.xvco.hold) v(xdut.php1) i(vdd)
.endc
.end
