.subckt integrator_amp vdd vss pd pdb inm inp out ibias

* BIAS
* ibias is one Iptat into an nMOS self-cascode, and the tail is 32 copies of it, about 3.8 uA at
* 27 C. XPB shares vcut with the tail, and its drain sits one input VSG above vref through XMR, a
* finger of the input pair biased like one, so the reference sees the tail's own VDS at every
* supply. With XPB's drain on pbias the tail left saturation at 1.08 V and its current fell 8.5 %
* from 1.2 to 1.08 V at ss 27 C. It now moves 0.3 %.
XMB xb ibias vss vss sg13_lv_nmos w=1u l=4u
XMBc ibias ibias xb vss sg13_lv_nmos w=16u l=1u         $ self-cascode, holds xb near 0.13 V
XMN xn ibias vss vss sg13_lv_nmos w=1u l=4u
XMNc pbias ibias xn vss sg13_lv_nmos w=16u l=1u         $ as XMBc, so xn follows xb and not pbias (4.6 % over 0.12 V without it)
XMR pbias inp rtail rtail sg13_lv_pmos w=10u l=1u       $ one finger of XM1 at its current, replica of the tail node
XPB rtail pbias vcut vdd sg13_lv_pmos w=1u l=4u
XPT tail pbias vcut vdd sg13_lv_pmos w=32u l=4u ng=32   $ 1u fingers as XPB, a single 32u finger copied only 10 times
XKT vcut pd vdd vdd sg13_hv_pmos w=20u l=0.45u          $ series cut, drop under 10 mV

* INPUT PAIR
* pMOS, because the long sg13_lv nMOS has gm/gds under 70. Between packets the amplifier sinks Iptat
* through Cint, so y sits Iptat/gm above vref when Cs1 samples it (4.5 mV with a 1.7 uA tail, 2.4 mV
* now), and any change of the tail current with the supply moves the charge per cycle. The wells are
* tied to the tail, so the tail node does not move with vdd through the body effect and the offset
* moves under 30 uV over the supply range. Ten-micron fingers, because with a single wide finger
* the kit's model left the tail in triode at 1.08 V.
XM1 dm inp tail tail sg13_lv_pmos w=160u l=1u ng=16
XM2 out inm tail tail sg13_lv_pmos w=160u l=1u ng=16

* MIRROR LOAD
* Thick-oxide nMOS, gm/gds near 250 at L = 4 um. Its width follows the tail, because at 4u/4u the
* doubled tail lifted dm to 0.83 V and left XM1 in triode at ss 1.08 V.
XN1 dm dm vss vss sg13_hv_nmos w=8u l=4u
XN2 out dm vss vss sg13_hv_nmos w=8u l=4u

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
Cw_rtail rtail vss 1f

.ends integrator_amp
