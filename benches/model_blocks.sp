Hoiru model pair, Iptat copies and the charge Cs1 takes from y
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

* SUBTHRESHOLD PAIR
* Drawn as in ptat_core, with both drains held at 0.25 V as the cascodes hold them. M2 and R carry
* icore, set beside this body to the core's current scaled as PTAT to this temperature, and a slow
* servo sets the common gate so that M1 carries icore too, as the core's mirror makes it. The gate
* is clamped to the rails, because the operating point otherwise finds a gate several volts below
* vss. A resistor in place of the switched capacitor would give the pair a second operating point
* at zero current, and a gate driven straight from M1's drain oscillated in the transient.
XM1 d1 g 0 0 sg13_lv_nmos w=8u l=10u
XM2a d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2b d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2c d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2d d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2e d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2f d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2g d2 g r 0 sg13_lv_nmos w=8u l=10u
XM2h d2 g r 0 sg13_lv_nmos w=8u l=10u
Vd1 d1 0 0.25
Vd2 d2 0 0.25
Bservo 0 servo I = 1e3*({icore} + i(Vd1))
Cservo servo 0 300p
Bgate g 0 V = max(0, min({vdd}, V(servo)))
Vsc r r_sink 0
Ir r_sink 0 {icore}

* IPTAT MIRROR
* The five-unit diode of ptat_core sinks the pair's current. The copy for y runs into vref, and the
* amplifier's bias copy into the integrator.
Fdiode vpg 0 Vsc 1
XMH vddc 0 vdd vdd sg13_hv_pmos w=4u l=0.45u
XP2a p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2b p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2c p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2d p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2e p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XPC2 vpg vpg p2a vdd sg13_lv_pmos w=16u l=1u
XQ1a q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1b q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1c q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1d q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1e q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC1 iptat_int vpg q1a vdd sg13_lv_pmos w=16u l=1u
Vmcopy iptat_int copy_sink 0
Vcopy copy_sink 0 {vref}
XQ4a q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4b q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4c q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4d q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4e q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC4 ibias_int vpg q4a vdd sg13_lv_pmos w=16u l=1u
Cw_iptat_int iptat_int 0 5f
Cw_ibias_int ibias_int 0 5f

* FTOI AND INTEGRATOR, LOOP OPEN
* fPTAT is a clock at fptat, set beside this body near the lock at this temperature. icore flows
* into y from the release on, because the power-down preset alone cannot hold y against it, and
* from 15 us istep more. The change in the slope of vctl then gives Cint as the loop sees it.
Vclock clock_src 0 pulse(0 {vdd} 1.3u 5n 5n {0.5/fptat-5n} {1/fptat})
Rclock clock_src clock 1k
Xnp vdd 0 pd clock php1 php1b php2 php2b nonoverlap
Cw_php1b php1b 0 5f
Cw_php2 php2 0 10f
Iin 0 y_in pwl(0 0 1u 0 1.005u {icore} 15u {icore} 15.05u {icore+istep})
Vmin y_in y 0
Xint vdd 0 pd pdb y vref vctl ibias_int integrator
Vmcs y y_ftoi 0
Xftoi vdd 0 y_ftoi php1 php1b php2 php2b ftoi
Cw_y y 0 10f
Cw_vctl vctl 0 10f

* Cs1 takes its charge in a spike of a few ns at the start of ph1. Its charge per cycle came out
* 0.6 % low with a 10 ns step cap and 0.05 % low with 1 ns, against 0.5 ns.
.control
save v(r) v(y) v(vref) v(vctl) v(php1) i(vsc) i(vmcopy) i(vmin) i(vmcs)
tran 1n 27u 0 0.5n
let icore = i(vsc)
let icopy = i(vmcopy)
let iin = i(vmin)
let iftoi = i(vmcs)
set wr_singlescale
set wr_vecnames
wrdata model_blocks.txt v(r) v(y) v(vref) v(vctl) v(php1) icore icopy iin iftoi
.endc
.end
