Hoiru vco range on the core's bias copies
.option num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-13 vntol=1e-5

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rpd pd_src pd 1k
Cpd pd 0 100f
Vpdb pdb_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rpdb pdb_src pdb 1k
Cpdb pdb 0 100f
Vfref fref_src 0 pulse(0 {vdd} 0.3u 5n 5n {0.5/fref-5n} {1/fref})
Rfref fref_src fref 1k
Rfref2 fref_src fref2 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* CORE AND ITS BIAS COPIES
Xnref vdd 0 pd fref phr1 phr1b phr2 phr2b nonoverlap
Cw_phr1 phr1 0 10f
Cw_phr2 phr2 0 10f
Xcore vdd 0 pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco ptat_core
Vmeas iptat_int y_node 0
Vy y_node 0 {vref}
XLint ibias_int ibias_int 0 0 sg13_lv_nmos w=1u l=4u
Cw_iptat_vco iptat_vco 0 5f
Cw_ibias_int ibias_int 0 5f
Cw_ibias_vco ibias_vco 0 5f

* CS1 CHARGE PER CYCLE
* A second ftoi, clocked at fREF with its Y held at vref, gives the charge that one fPTAT cycle
* takes out of y at this corner, parasitics included.
Xncs vdd 0 pd fref2 pc1 pc1b pc2 pc2b nonoverlap
Xcs1 vdd 0 yc pc1 pc1b pc2 pc2b ftoi
Vmeascs yc_node yc 0
Vyc yc_node 0 {vref}

* VCO ON A VCTL STAIRCASE
* The hold switch is left in track, so hold follows vctl. The first level is held until 34 us,
* after the core has settled, and every later one for 12 us, which leaves two ring periods in
* each step's window down to 190 kHz. With 8 us steps the ring at 270 kHz gave one edge. The run
* goes 1 us past the last window, whose end would otherwise round past the record.
Vctl vctl 0 pwl(0 {vref-0.3} 34u {vref-0.3}
+ 34.05u {vref-0.2} 46u {vref-0.2} 46.05u {vref-0.1} 58u {vref-0.1}
+ 58.05u {vref-0.05} 70u {vref-0.05} 70.05u {vref} 82u {vref}
+ 82.05u {vref+0.05} 94u {vref+0.05} 94.05u {vref+0.1} 106u {vref+0.1}
+ 106.05u {vref+0.2} 118u {vref+0.2} 118.05u {vref+0.3} 131u {vref+0.3})
Rtrack vdd track 1k
Xvco vdd 0 pd pdb vctl vref track iptat_vco ibias_vco fptat vco
Xnptat vdd 0 pd fptat php1 php1b php2 php2b nonoverlap
Cw_fptat fptat 0 10f
Cload fptat 0 10f
Cw_php1b php1b 0 5f
Cw_php2 php2 0 10f

* The step is capped at 1 ns. Without the cap the run at ss 0 C 1.32 V stopped on the PSP NaN
* 1.5 ns into the fref fall at 70.8 us, where the steps had grown to 0.7 ns and fref was about to
* cross the trip point of both nonoverlap inputs.
.control
save v(fptat) v(vctl) v(xvco.hold) i(vmeas) i(vmeascs)
tran 10n 131u 0 1n
let iptat = i(vmeas)
let ics1 = i(vmeascs)
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(fptat) v(vctl) v(xvco.hold) iptat ics1
.endc
.end
