.subckt vco vdd vss pd pdb vctl vref php2 iptat_ff ibias fptat

* POWER-DOWN HEADERS
XMha vddr pd vdd vdd sg13_hv_pmos w=2u l=0.45u          $ ring and bias supply, 0.2 nA off at ff 85 C for the whole vco
Cw_vddr vddr vss 1f
XCdecr vddr vss cap_cmim w=7u l=7u                    $ local reservoir behind the header
XMhd vddd pd vdd vdd sg13_hv_pmos w=2u l=0.45u          $ buffer supply, fptat rise 2.5 ns at ss 0 C 1.08 V
Cw_vddd vddd vss 1f
XCdecd vddd vss cap_cmim w=7u l=7u                    $ local reservoir behind the header

* TRACK AND HOLD
XMtp2 php2b php2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u    $ min size, drives one switch gate
XMtn2 php2b php2 vss vss sg13_hv_nmos w=0.3u l=0.45u    $ min size
Cw_php2b php2b vss 1f
XMtn hold php2 vctl vss sg13_lv_nmos w=0.5u l=0.5u      $ tau 9.5 ns at ss 0 C 1.08 V, vctl 0.6 V
XMtp hold php2b vctl vdd sg13_lv_pmos w=0.5u l=0.5u     $ tau 3.5 ns at ss 0 C 1.08 V, vctl 0.4 V
XCh1 hold vss cap_cmim w=7u l=7u                        $ two units, 149 fF hold
XCh2 hold vss cap_cmim w=7u l=7u
Cw_hold hold vss 1f

* HOLD PRESET
* The n-well is tied to hold. With the well at vdd the body effect leaves
* 20 pA/um at ss 0 C and the preset never settles.
XMrp hold pdb vref hold sg13_hv_pmos w=2u l=0.45u       $ within 5 mV of vref 0.8 us after pd at ss 0 C 1.08 V

* FEED-FORWARD MIRROR
XMffd iptat_ff iptat_ff vss vss sg13_lv_nmos w=0.15u l=8u   $ narrow and long: copy +2.5 % at tt, +4 % at ff 85 C
Cw_iptat_ff iptat_ff vss 2f
XMffm nff iptat_ff vss vss sg13_lv_nmos w=0.15u l=8u    $ matches XMffd
XMffc vbp pdb nff vss sg13_hv_nmos w=0.5u l=0.45u       $ power-down cut, also cascodes nff (0.51 V at tt)
Cw_nff nff vss 1f

* STEERING PAIR
XMbd ibias ibias vss vss sg13_lv_nmos w=0.15u l=8u      $ as XMffd, tail copy -0.2 % at tt
Cw_ibias ibias vss 2f
XMbm ntail ibias vss vss sg13_lv_nmos w=0.15u l=8u      $ matches XMbd
XMbc tail pdb ntail vss sg13_hv_nmos w=0.5u l=0.45u     $ power-down cut, 3 mV drop at tt
Cw_ntail ntail vss 1f
Cw_tail tail vss 1f
XMpa vbp vref tail vss sg13_lv_nmos w=0.3u l=4u         $ share 0.40 Iptat at vref, 0.78 at vref - 0.15 V (tt)
XMpb nb hold tail vss sg13_lv_nmos w=0.3u l=4u          $ matches XMpa
XMpl nb nb vddr vdd sg13_lv_pmos w=1u l=2u              $ dummy load, keeps both drains at the same level
Cw_nb nb vss 1f

* RING BIAS
XMpd vbp vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ copy error 1 % at VSD 0.6 V, VSG 0.44 V at ss 0 C
Cw_vbp vbp vss 1f
XMpn vbn vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ as XMpd
XMnd vbn vbn vss vss sg13_lv_nmos w=0.5u l=1u           $ sink reference
XMnp vbn pd vss vss sg13_hv_nmos w=0.3u l=0.45u         $ min size, holds vbn low in power-down
Cw_vbn vbn vss 1f

* RING
* Each sink carries three times the source current, so a stage output moves
* only once its nMOS turns on or off. Both edges then trip near the nMOS
* threshold instead of at a fraction of vdd.
XMs1p p1 vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ as XMpd
XMi1p r1 r5 p1 vdd sg13_lv_pmos w=0.15u l=0.13u         $ min size
XMi1n r1 r5 n1 vss sg13_lv_nmos w=0.15u l=0.13u         $ min size
XMs1n n1 vbn vss vss sg13_lv_nmos w=1.5u l=1u           $ three times XMnd
XC1 r1 vss cap_cmim w=6u l=6u                           $ 55 fF, charge per cycle 0.220 pC at vref, tt 27 C 1.2 V
Cw_r1 r1 vss 1f
XMs2p p2 vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ as XMpd
XMi2p r2 r1 p2 vdd sg13_lv_pmos w=0.15u l=0.13u         $ min size
XMi2n r2 r1 n2 vss sg13_lv_nmos w=0.15u l=0.13u         $ min size
XMs2n n2 vbn vss vss sg13_lv_nmos w=1.5u l=1u           $ three times XMnd
XC2 r2 vss cap_cmim w=6u l=6u                           $ as XC1
Cw_r2 r2 vss 1f
XMs3p p3 vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ as XMpd
XMi3p r3 r2 p3 vdd sg13_lv_pmos w=0.15u l=0.13u         $ min size
XMi3n r3 r2 n3 vss sg13_lv_nmos w=0.15u l=0.13u         $ min size
XMs3n n3 vbn vss vss sg13_lv_nmos w=1.5u l=1u           $ three times XMnd
XC3 r3 vss cap_cmim w=6u l=6u                           $ as XC1
Cw_r3 r3 vss 1f
XMs4p p4 vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ as XMpd
XMi4p r4 r3 p4 vdd sg13_lv_pmos w=0.15u l=0.13u         $ min size
XMi4n r4 r3 n4 vss sg13_lv_nmos w=0.15u l=0.13u         $ min size
XMs4n n4 vbn vss vss sg13_lv_nmos w=1.5u l=1u           $ three times XMnd
XC4 r4 vss cap_cmim w=6u l=6u                           $ as XC1
Cw_r4 r4 vss 1f
XMs5p p5 vbp vddr vdd sg13_lv_pmos w=1u l=2u            $ as XMpd
XMi5p r5 r4 p5 vdd sg13_lv_pmos w=0.15u l=0.13u         $ min size
XMi5n r5 r4 n5 vss sg13_lv_nmos w=0.15u l=0.13u         $ min size
XMs5n n5 vbn vss vss sg13_lv_nmos w=1.5u l=1u           $ three times XMnd
XC5 r5 vss cap_cmim w=6u l=6u                           $ as XC1
Cw_r5 r5 vss 1f

* LEVEL RESTORER
* A starved stage on twice the ring current follows the slow ring edge, so
* its crowbar current can never exceed the bias.
XMs6p p6 vbp vddr vdd sg13_lv_pmos w=2u l=2u            $ twice XMpd
XMi6p s1 r5 p6 vdd sg13_lv_pmos w=0.15u l=0.13u         $ min size, same trip point as the ring
XMi6n s1 r5 n6 vss sg13_lv_nmos w=0.15u l=0.13u         $ min size
XMs6n n6 vbn vss vss sg13_lv_nmos w=3u l=1u             $ six times XMnd
Cw_s1 s1 vss 1f
XMi7p s2 s1 vddd vdd sg13_lv_pmos w=0.15u l=0.5u        $ long, limits crowbar on the s1 edge
XMi7n s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.5u         $ long, limits crowbar on the s1 edge
Cw_s2 s2 vss 1f

* OUTPUT BUFFER
XMo1p fptat s2 vddd vdd sg13_lv_pmos w=0.3u l=0.13u     $ rise 2.5 ns into 20 fF and a nonoverlap input at ss 0 C
XMo1n fptat s2 vss vss sg13_lv_nmos w=0.15u l=0.13u     $ fall 1.9 ns, same load
XMop fptat pd vss vss sg13_hv_nmos w=0.3u l=0.45u       $ min size, holds fptat low in power-down
Cw_fptat fptat vss 2f
.ends vco
