.subckt nonoverlap vdd vss pd clk ph1 ph1b ph2 ph2b

* POWER-DOWN HEADER
* The switched supply needs its own reservoir. With only wire capacitance it collapsed at every
* clock edge and ngspice stopped with "timestep too small" at node pd.
XMhead vddl pd vdd vdd sg13_hv_pmos w=4u l=0.45u        $ ph1 rise 1.2 ns into 15 fF at ss 0 C 1.08 V, 0.04 nA off at ff 85 C
Cw_vddl vddl vss 1f
XCdec vddl vss cap_cmim w=7u l=7u                     $ local reservoir behind the header

* INPUT GATE
XMinp clkb clk vddl vdd sg13_lv_pmos w=0.15u l=0.13u    $ min size, crowbar on 5 ns clk edges
XMinn clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u     $ min size
Cw_clkb clkb vss 1f
XMcdp clkd clkb vddl vdd sg13_lv_pmos w=0.15u l=0.13u   $ min size
XMcdn clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.13u    $ min size
Cw_clkd clkd vss 1f

* PHASE 1
XMa1p an clkd vddl vdd sg13_lv_pmos w=0.15u l=0.13u     $ min size
XMa2p an y2 vddl vdd sg13_lv_pmos w=0.15u l=0.13u       $ min size
XMa1n an clkd a0 vss sg13_lv_nmos w=0.15u l=0.13u       $ min size
XMa2n a0 y2 vss vss sg13_lv_nmos w=0.15u l=0.13u        $ min size
Cw_an an vss 1f
XMd1p ph1 an vddl vdd sg13_lv_pmos w=0.5u l=0.13u       $ rise 1.2 ns into 15 fF at ss 0 C 1.08 V
XMd1n ph1 an vss vss sg13_lv_nmos w=0.3u l=0.13u        $ fall 0.4 ns into 15 fF at ss 0 C 1.08 V
XMc1p ph1b ph1 vdd vdd sg13_hv_pmos w=1u l=0.45u        $ rise 4.2 ns into 15 fF at ss 0 C 1.08 V
XMc1n ph1b ph1 vss vss sg13_hv_nmos w=0.5u l=0.45u      $ fall 2.3 ns into 15 fF at ss 0 C 1.08 V
XMe1ap e1 ph1b vddl vdd sg13_hv_pmos w=0.3u l=1.5u      $ gap 3.7 ns at tt 1.08 V, 4.5 ns at ss 0 C 1.08 V, 2.1 ns (10 % to 10 %) at ff 85 C 1.32 V
XMe1an e1 ph1b vss vss sg13_hv_nmos w=0.3u l=1.5u       $ gap as above
Cw_e1 e1 vss 1f
XMe1bp y1 e1 vddl vdd sg13_lv_pmos w=0.15u l=1.5u       $ gap as above, limits crowbar on the slow e1 edge
XMe1bn y1 e1 vss vss sg13_lv_nmos w=0.15u l=1.5u        $ gap as above
Cw_y1 y1 vss 1f

* PHASE 2
XMb1p bn clkb vddl vdd sg13_lv_pmos w=0.15u l=0.13u     $ min size
XMb2p bn y1 vddl vdd sg13_lv_pmos w=0.15u l=0.13u       $ min size
XMb1n bn clkb b0 vss sg13_lv_nmos w=0.15u l=0.13u       $ min size
XMb2n b0 y1 vss vss sg13_lv_nmos w=0.15u l=0.13u        $ min size
Cw_bn bn vss 1f
XMd2p ph2 bn vddl vdd sg13_lv_pmos w=0.5u l=0.13u       $ rise 1.2 ns into 15 fF at ss 0 C 1.08 V
XMd2n ph2 bn vss vss sg13_lv_nmos w=0.3u l=0.13u        $ fall 0.4 ns into 15 fF at ss 0 C 1.08 V
XMc2p ph2b ph2 vdd vdd sg13_hv_pmos w=1u l=0.45u        $ rise 4.2 ns into 15 fF at ss 0 C 1.08 V
XMc2n ph2b ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u      $ fall 2.3 ns into 15 fF at ss 0 C 1.08 V
XMe2ap e2 ph2b vddl vdd sg13_hv_pmos w=0.3u l=1.5u      $ gap 3.7 ns at tt 1.08 V, 4.5 ns at ss 0 C 1.08 V, 2.1 ns (10 % to 10 %) at ff 85 C 1.32 V
XMe2an e2 ph2b vss vss sg13_hv_nmos w=0.3u l=1.5u       $ gap as above
Cw_e2 e2 vss 1f
XMe2bp y2 e2 vddl vdd sg13_lv_pmos w=0.15u l=1.5u       $ gap as above, limits crowbar on the slow e2 edge
XMe2bn y2 e2 vss vss sg13_lv_nmos w=0.15u l=1.5u        $ gap as above
Cw_y2 y2 vss 1f

* POWER-DOWN PULLS
* The complements come from sg13_hv inverters on the true supply, so they hold
* vdd in power-down. The first delay stage after each complement is sg13_hv as
* well, because a 0.15 um x 1 um sg13_lv gate held at vdd draws 0.6 nA at
* ff 85 C.
XMp1 ph1 pd vss vss sg13_hv_nmos w=0.3u l=0.45u         $ holds 15 fF, 0.02 nA off at ff 85 C
XMp2 ph2 pd vss vss sg13_hv_nmos w=0.3u l=0.45u         $ holds 15 fF, 0.02 nA off at ff 85 C

Cw_ph1 ph1 vss 2f
Cw_ph1b ph1b vss 2f
Cw_ph2 ph2 vss 2f
Cw_ph2b ph2b vss 2f
.ends nonoverlap
