Hoiru loop through a 100 us stop of fref after lock
.include spice/hoiru_analog.spice
.option num_threads=1
.options method=gear reltol=1e-3 rshunt=1e12 trtol=3

* SUPPLY AND PINS
* fref runs 48 cycles, the loop locks in about 35 us, then fref is held low behind its 1 kOhm
* source until 148.3 us. The two sources in series never pulse at the same time.
Vdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vfref fref_src fref_late pulse(0 {vdd} 0.3u 5n 5n {0.5/fref-5n} {1/fref} 48)
Vfref_late fref_late 0 pulse(0 {vdd} 148.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* MACRO AND COUNTER INPUT
Xdut vdd 0 pd fref vref fptat hoiru_analog
Cload fptat 0 10f

* The step cap (2 ns) and trtol=3 are those of benches/loop.sp, for the reasons given there. A run
* that stops on the NaN runs again with other caps (hoiru/ngspice.py). The record ends after the final
* window, 32 fREF cycles from 60 us after fref returns, and the fPTAT edge after it.
.control
save v(fptat) v(fref) v(xdut.y) v(xdut.xvco.hold) v(xdut.xcore.s)
tran 10n 244u 0 2n
set wr_singlescale
set wr_vecnames
wrdata loop_fref_dropout.txt v(fptat) v(fref) v(xdut.y) v(xdut.xvco.hold) v(xdut.xcore.s)
.endc
.end
