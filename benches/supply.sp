Hoiru fPTAT on a supply staircase
.include spice/hoiru_analog.spice
.option num_threads=1
.options method=gear reltol=1e-3 rshunt=1e12
.include benches/edge_steps.spice

* SUPPLY STAIRCASE
* Nominal until the first window has closed at 105 us, then 0.12 V lower, then 0.12 V higher.
* Each step leaves 25 us for the loop to settle before its window opens (benches/post.py).
Vdd vdd 0 pwl(0 {vdd} 105u {vdd} 106u {vdd-0.12} 195u {vdd-0.12} 197u {vdd+0.12})

* PINS
* pd and fref swing to the supply, as the transceiver's own logic would.
Vpdu pd_unit 0 pwl(0 1 1u 1 1.005u 0)
Bpd pd_src 0 v=v(vdd)*v(pd_unit)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vclk clock_unit 0 pulse(0 1 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Bfref fref_src 0 v=v(vdd)*v(clock_unit)
Rfref fref_src fref 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* MACRO AND COUNTER INPUT
Xdut vdd 0 pd fref vref fptat hoiru_analog
Cload fptat 0 10f

* The step is capped at 1 ns. A longer step that lands on a fast edge inside a nonoverlap or the
* ring can turn every PSP device's operating point into NaN, and ngspice then stops.
.control
save v(vdd) v(fptat) v(xdut.y) v(xdut.xvco.hold) i(vdd)
tran 10n 289u 0 1n
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vdd) v(fptat) v(xdut.y) v(xdut.xvco.hold) i(vdd)
.endc
.end
