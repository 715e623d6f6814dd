Hoiru model ring frequency against its control voltage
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
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k

* CORE CURRENT AND ITS COPIES
* icore is set beside this body to the core's Iptat at this corner. It is drawn from a five-unit
* diode drawn as in ptat_core, whose three-unit and four-unit copies feed the ring.
Vmcore vpg vpg_sink 0
Icore vpg_sink 0 {icore}
XMH vddc 0 vdd vdd sg13_hv_pmos w=4u l=0.45u
XP2a p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2b p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2c p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2d p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2e p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XPC2 vpg vpg p2a vdd sg13_lv_pmos w=16u l=1u
XQ2a q2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ2b q2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ2c q2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC2 iptat_vco vpg q2a vdd sg13_lv_pmos w=16u l=1u
XQ3a q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ3b q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ3c q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ3d q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC3 ibias_vco vpg q3a vdd sg13_lv_pmos w=16u l=1u
Cw_iptat_vco iptat_vco 0 5f
Cw_ibias_vco ibias_vco 0 5f

* RING ON A VCTL STAIRCASE
* The hold switch is left in track, so hold follows vctl. The first level is held 3 us longer
* while the ring's bias settles from the release, and every level lasts 8 us, which leaves two
* periods in each window at the slowest ring (12 us, before, took half as long again).
Vctl vctl 0 pwl(0 {vref-0.3} 12u {vref-0.3}
+ 12.05u {vref-0.15} 20u {vref-0.15} 20.05u {vref-0.05} 28u {vref-0.05}
+ 28.05u {vref} 36u {vref} 36.05u {vref+0.05} 44u {vref+0.05}
+ 44.05u {vref+0.15} 52u {vref+0.15} 52.05u {vref+0.3} 61u {vref+0.3})
Rtrack vdd track 1k
Xvco vdd 0 pd pdb vctl vref track iptat_vco ibias_vco fptat vco
Xnptat vdd 0 pd fptat php1 php1b php2 php2b nonoverlap
Cw_fptat fptat 0 10f
Cload fptat 0 10f
Cw_php1b php1b 0 5f
Cw_php2 php2 0 10f

.control
save v(fptat) v(xvco.hold) i(vmcore)
tran 10n 61u 0 10n
let icore = i(vmcore)
set wr_singlescale
set wr_vecnames
wrdata model_ring.txt v(fptat) v(xvco.hold) icore
.endc
.end
