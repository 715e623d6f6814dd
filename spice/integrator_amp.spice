.subckt integrator_amp vdd vss pd pdb inm inp out ibias

* BIAS
* ibias is one Iptat into an nMOS diode. One copy feeds the pMOS diode, and the tail is sixteen of
* those, about 1.7 uA at 27 C.
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=4u
XMN pbias ibias vss vss sg13_lv_nmos w=1u l=4u
XPB pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u
XPT tail pbias vcut vdd sg13_lv_pmos w=16u l=4u
XKT vcut pd vdd vdd sg13_hv_pmos w=10u l=0.45u        ; series cut, drop under 10 mV

* INPUT PAIR
* pMOS, because the long sg13_lv nMOS has gm/gds under 70. Deep weak inversion keeps the tail
* node near 0.95 V at ss 1.08 V, so the tail keeps 0.11 V at 0 C and its current, and with it the
* residue on y, falls only 8 % from 1.2 to 1.08 V (18 % with 20 um devices). Eight fingers, because
* with a single 80 um finger the kit's model left the tail in triode at 1.08 V.
XM1 dm inp tail vdd sg13_lv_pmos w=80u l=1u ng=8
XM2 out inm tail vdd sg13_lv_pmos w=80u l=1u ng=8

* MIRROR LOAD
* Thick-oxide nMOS, gm/gds near 250 at L = 4 um, and its VGS puts dm close to out at vref.
XN1 dm dm vss vss sg13_hv_nmos w=4u l=4u
XN2 out dm vss vss sg13_hv_nmos w=4u l=4u

* POWER-DOWN PULLS
XKP pbias pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XKD dm pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XKB ibias pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
Cw_tail tail vss 1f
Cw_vcut vcut vss 1f
Cw_dm dm vss 1f
Cw_pbias pbias vss 1f
Cw_ibias ibias vss 2f

.ends integrator_amp
