.subckt ptat_core vdd vss pd pdb phr1 phr2 iptat_int iptat_vco ibias_int ibias_vco

* POWER-DOWN HEADER
XMH vddc pd vdd vdd sg13_hv_pmos w=4u l=0.45u        ; under 5 mV drop at 1 uA, ss 0 C

* SUBTHRESHOLD PAIR
* M2 is eight repeated units so that each draws its own mismatch. The 8u/10u unit (IC near 0.15) is
* chosen so that its moderate-inversion bend cancels the falling V(R)/T of deeper units, and the gate
* stays 75 mV above vss at ff 85 C.
XM1 d1 g vss vss sg13_lv_nmos w=8u l=10u
XM2a d2 g r vss sg13_lv_nmos w=8u l=10u
XM2b d2 g r vss sg13_lv_nmos w=8u l=10u
XM2c d2 g r vss sg13_lv_nmos w=8u l=10u
XM2d d2 g r vss sg13_lv_nmos w=8u l=10u
XM2e d2 g r vss sg13_lv_nmos w=8u l=10u
XM2f d2 g r vss sg13_lv_nmos w=8u l=10u
XM2g d2 g r vss sg13_lv_nmos w=8u l=10u
XM2h d2 g r vss sg13_lv_nmos w=8u l=10u

* NMOS CASCODES
* Their gate has its own bias, so d1 and d2 sit near 0.25 V at every corner and the follower's
* level shift does not eat M2's drain voltage. MC1's drain a1 stays put with the supply, but MC2's
* drain would be vpg, which follows vdd; through MC2 alone d2 moved 6 mV from 1.08 to 1.32 V and
* V(R) 1 %/V. MC2b, biased from vbc2, holds x2 still, so d2 moves under 1 mV.
XMC1 a1 vbc d1 vss sg13_lv_nmos w=16u l=1u           ; weak inversion, low VGS
XMC2 x2 vbc d2 vss sg13_lv_nmos w=16u l=1u
XMC2b vpg vbc2 x2 vss sg13_lv_nmos w=16u l=1u        ; x2 at 0.47 to 0.50 V, 0.14 V below vpg at ss 1.08 V
XMB vbc vbc vss vss sg13_lv_nmos w=0.5u l=40u        ; VGS 0.3 to 0.4 V at Iptat, sets d1 and d2
XMB2 vbc2 vbc2 vbc vss sg13_lv_nmos w=4u l=1u        ; a quarter of MC2b's width: x2 sits 0.11 V over d2 at ff 85 C

* GATE DRIVE
* A thick-oxide follower lifts a1 above g by 0.4 to 0.65 V. Its load M3 is a diode from g that
* needs no headroom, because g sits under 0.1 V at ff 85 C. M3 is twice M1, because it alone pulls
* down the 5 pF of the pair's gates when the start-up releases a1.
XMF vddc a1 g vss sg13_hv_nmos w=8u l=1u
XM3a g g vss vss sg13_lv_nmos w=8u l=10u
XM3b g g vss vss sg13_lv_nmos w=8u l=10u

* PMOS MIRROR
* Unit 1u/10u carries Iptat/5. The wide cascode shares the mirror gate, so the unit's own drain sits
* one VSG difference (about 0.09 V) below vddc. The cascodes are 1 um long: at 0.5 um their drains
* pulled the unit drains by 0.4 mV over the supply range, which moved the copy to y by 0.4 %/V.
XP1a p1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP1b p1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP1c p1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP1d p1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP1e p1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XPC1 a1 vpg p1a vdd sg13_lv_pmos w=16u l=1u
XP2a p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2b p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2c p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2d p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP2e p2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XPC2 vpg vpg p2a vdd sg13_lv_pmos w=16u l=1u    ; mirror diode taken at the cascode drain

* CASCODE BIAS BRANCH
XP3a p3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP3b p3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP3c p3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP3d p3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XP3e p3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XPC3 vbc2 vpg p3a vdd sg13_lv_pmos w=16u l=1u

* SWITCHED-CAPACITOR RESISTOR
* Thick-oxide switches leak three decades less than sg13_lv at 85 C. Cs2 is 23 units. With 22 the
* loop read a code of 1817 at tt 27 C on the extraction, and the code follows Cs2. The model's unit
* already holds its plate perimeter, so all that the drawn core adds to cs2 is wiring, about 43 fF
* with the plates joined on TopMetal1 and the switches under the array. That wiring follows no cap
* corner. Each switch leaves part of its channel and overlap charge on Cs2, a charge that grows with
* the clock swing and so with the supply, and the two act on the charge drawn from R with opposite
* signs. At 1 um XSR's resistance let Cs2 lag R by a supply-dependent amount at the end of phr1
* (0.7 %/V in the charge per cycle), so XSR is 8 um. With XSG equal to it the core's Iptat rose
* 2.6 %/V from 1.08 to 1.2 V at ss 27 C on the extraction; XSG at 6 um balances the two switches'
* charges there (1.2 %/V and 0.1 %/V on the low and high steps, -0.4 and -1.4 %/V at 4 um).
XSR cs2 phr1 r vss sg13_hv_nmos w=8u l=0.45u
XSG cs2 phr2 vss vss sg13_hv_nmos w=6u l=0.45u
XCs2_1 cs2 vss cap_cmim w=7u l=7u
XCs2_2 cs2 vss cap_cmim w=7u l=7u
XCs2_3 cs2 vss cap_cmim w=7u l=7u
XCs2_4 cs2 vss cap_cmim w=7u l=7u
XCs2_5 cs2 vss cap_cmim w=7u l=7u
XCs2_6 cs2 vss cap_cmim w=7u l=7u
XCs2_7 cs2 vss cap_cmim w=7u l=7u
XCs2_8 cs2 vss cap_cmim w=7u l=7u
XCs2_9 cs2 vss cap_cmim w=7u l=7u
XCs2_10 cs2 vss cap_cmim w=7u l=7u
XCs2_11 cs2 vss cap_cmim w=7u l=7u
XCs2_12 cs2 vss cap_cmim w=7u l=7u
XCs2_13 cs2 vss cap_cmim w=7u l=7u
XCs2_14 cs2 vss cap_cmim w=7u l=7u
XCs2_15 cs2 vss cap_cmim w=7u l=7u
XCs2_16 cs2 vss cap_cmim w=7u l=7u
XCs2_17 cs2 vss cap_cmim w=7u l=7u
XCs2_18 cs2 vss cap_cmim w=7u l=7u
XCs2_19 cs2 vss cap_cmim w=7u l=7u
XCs2_20 cs2 vss cap_cmim w=7u l=7u
XCs2_21 cs2 vss cap_cmim w=7u l=7u
XCs2_22 cs2 vss cap_cmim w=7u l=7u
XCs2_23 cs2 vss cap_cmim w=7u l=7u

* HOLD CAPACITOR
* Cp is 40 units of the array (3.0 pF), drawn as six plates of equal area. After release the
* injectors leave R near twice its final value, and R then relaxes through Cs2 with a time constant
* near Cp/(fREF Cs2). With 60 units against the drawn Cs2 the core took 18 to 19 us to settle, and
* with 110 units it rang for 29 us.
XCp1 r vss cap_cmim w=18.1u l=18.1u
XCp2 r vss cap_cmim w=18.1u l=18.1u
XCp3 r vss cap_cmim w=18.1u l=18.1u
XCp4 r vss cap_cmim w=18.1u l=18.1u
XCp5 r vss cap_cmim w=18.1u l=18.1u
XCp6 r vss cap_cmim w=18.1u l=18.1u

* START-UP
* While s is low the injectors lift a1, vbc2 and vbc. A one-unit copy of Iptat then charges s, which turns
* them off with VSG = 0, so they draw nothing once the core runs. Cs keeps s low against coupling
* during a slow supply ramp.
XMS1 a1 s vddc vdd sg13_hv_pmos w=1u l=2u    ; lifts g harder, so M2 pulls vpg off the rail sooner
XMS2 vbc2 s vddc vdd sg13_hv_pmos w=1u l=2u    ; through MB2 lifts vbc too
XPS ps vpg vddc vdd sg13_lv_pmos w=1u l=10u
XPCS s vpg ps vdd sg13_lv_pmos w=16u l=1u
XCs s vss cap_cmim w=7u l=3.6u    ; half a unit: Iptat's last few percent wait for s to reach the rail

* RE-ARM
* With fref absent nothing drains R, so the core's own current floats R up from under 0.1 V to
* 0.2 or 0.3 V while it decays. XMR then discharges s, so the injectors hold the core ready for
* the first fref edge. At 3u/1u it sinks 4.5 nA at R = 0.3 V at ff 85 C, several times the decayed
* copy into s, and tens of pA while fref runs. 2u/1u, 2u/2u and 4u/1u each stopped ptat_start on
* the model's NaN at one corner.
XMR s r vss vss sg13_hv_nmos w=3u l=1u

* OUTPUT COPIES
* iptat_int (5 units, 1.0 Iptat) into Y of the integrator
XQ1a q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1b q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1c q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1d q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ1e q1a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC1 iptat_int vpg q1a vdd sg13_lv_pmos w=16u l=1u
* iptat_vco (3 units, 0.6 Iptat) feed-forward ring current
XQ2a q2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ2b q2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ2c q2a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC2 iptat_vco vpg q2a vdd sg13_lv_pmos w=16u l=1u
* ibias_vco (4 units, 0.8 Iptat) steering pair tail
XQ3a q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ3b q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ3c q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ3d q3a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC3 ibias_vco vpg q3a vdd sg13_lv_pmos w=16u l=1u
* ibias_int (5 units, 1.0 Iptat) integrator amplifier bias
XQ4a q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4b q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4c q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4d q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQ4e q4a vpg vddc vdd sg13_lv_pmos w=1u l=10u
XQC4 ibias_int vpg q4a vdd sg13_lv_pmos w=16u l=1u

* POWER-DOWN PULLS
XKP vpg pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XKG g pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XKA a1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XKB vbc pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XKS s pd vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends ptat_core
