Device tables
=============

We size the core from gm/ID tables and judge every leakage and region figure from tables of the kit's
sg13_lv and sg13_hv MOS, made by ngspice at three corners. ``python3 scripts/sweep_tables.py`` rebuilds them
in about 30 s with one ngspice process per corner, two at a time. Decks, logs and raw sweeps are written to
``build/tables/<corner>/`` and only the CSV files go to ``tables/``. The script exits non-zero when ngspice
fails, a figure or delay cannot be measured, or a table would be empty.

========================  ==========  ======  =====  =====================
Corner                    MOS         Temp    vdd    Passives
========================  ==========  ======  =====  =====================
``tt_1p20V_27C``          mos_tt      27 C    1.20   res_typ, cap_typ
``ss_1p08V_0C``           mos_ss      0 C     1.08   res_wcs, cap_wcs
``ff_1p32V_85C``          mos_ff      85 C    1.32   res_bcs, cap_bcs
========================  ==========  ======  =====  =====================

How the tables are made
-----------------------

- Every device is W = 1 um, with L of 0.13, 0.5, 1, 2, 5 and 10 um (lv) or 0.45, 1, 2, 5 and 10 um (hv).
- Vth is the VGS at which ID = 100 nA · W/L with \|VDS\| = vdd/2.
- VGS is swept from 0 to vdd in 2.5 mV steps at \|VDS\| = vdd/2 and at vdd/2 plus and minus 25 mV.
  gm is ``numpy.gradient`` of ID along VGS and gds is the difference across the two outer VDS steps.
  The tables keep every fourth step (10 mV). pMOS values are magnitudes.
- The off-current is the drain current at VGS = 0 and \|VDS\| = vdd, so it includes the drain junction
  leakage of the areas that the kit computes.
- Each inverter under test is driven by an identical inverter with the same load, so its input edge is a
  real one. Loads are ideal capacitors. The starved stages take their rail currents from L = 2 um,
  W = 1 um mirrors fed by ideal 50 nA or 200 nA sources. Delays are taken between vdd/2 crossings.

==============================  ==============================================================================
File                            Content
==============================  ==============================================================================
``gmid_<device>_<corner>.csv``  L, VGS, ID/W (A/um), gm/ID (1/V), gm/gds
``summary.csv``                 Vth at ID = 100 nA · W/L, off-current per um, gm/ID and n at ID/W = 10 nA/um,
                                peak gm/ID and its n, ID/W where gm/ID falls to 90 % of its peak
``inverter_delay.csv``          tpd_rise and tpd_fall of plain (starve_nA = 0) and starved sg13_lv inverters
==============================  ==============================================================================

Key figures
-----------

Threshold voltage in mV at L = 1 um / 10 um (scripts/sweep_tables.py, run on 2026-12-22 20:48 UTC):

==============  ============  ===========  ============
Device          tt 27 C       ss 0 C       ff 85 C
==============  ============  ===========  ============
sg13_lv_nmos    200 / 151     276 / 212    95 / 60
sg13_lv_pmos    350 / 341     416 / 407    254 / 245
sg13_hv_nmos    585 / 561     654 / 634    481 / 446
sg13_hv_pmos    668 / 693     754 / 775    541 / 570
==============  ============  ===========  ============

Off-current per um at VGS = 0, ff, 85 C, 1.32 V, with the shortest L being 0.13 um (lv) and 0.45 um (hv)
(scripts/sweep_tables.py, run on 2026-12-22 20:48 UTC):

==============  ============  ===========  ===========
Device          shortest L    L = 1 um     L = 10 um
==============  ============  ===========  ===========
sg13_lv_nmos    1.9 nA        12 nA        2.6 nA
sg13_lv_pmos    4.3 nA        190 pA       37 pA
sg13_hv_nmos    12 pA         1.8 pA       0.46 pA
sg13_hv_pmos    14 pA         2.8 pA       0.32 pA
==============  ============  ===========  ===========

The weak-inversion slope n at ID/W = 10 nA/um and L = 1 um is 1.23 (lv nMOS), 1.26 (lv pMOS),
1.35 (hv nMOS) and 1.64 (hv pMOS) at tt 27 C, and moves by at most 0.03 over the corners
(scripts/sweep_tables.py, run on 2026-12-22 20:48 UTC). For the lv nMOS, gm/ID falls to 90 % of its
peak at an ID/W of 68 to 72 nA/um divided by L in um at tt, 77 to 79 at ss and 86 to 98 at ff (72, 35, 14 and
6.8 nA/um at L = 1, 2, 5 and 10 um at tt), which we take as the weak/moderate boundary
(scripts/sweep_tables.py, run on 2026-12-22 20:48 UTC).

At ss, 0 C, 1.08 V an L = 0.13 um inverter (Wn 0.15 um, Wp 0.3 um) has 0.16 ns into 5 fF and 1.34 to 1.36 ns
into 50 fF, and the starved stages take 0.52 to 0.68 us at 50 nA and 0.13 to 0.16 us at 200 nA into
50 fF (scripts/sweep_tables.py, run on 2026-12-22 20:48 UTC).

Caveats
-------

- At L = 5 and 10 um the 10 nA/um point is within a factor of two of the Vth current (100 nA/L), so n read
  there is too high (1.34 to 2.5 at L = 10 um). The peak gm/ID gives n of 1.17 to 1.20 (lv nMOS) and 1.55 to 1.58
  (hv pMOS) at L = 10 um and is the figure to use for long devices.
- The sg13_lv nMOS model gives a Vth that falls with L (200 mV at 1 um, 399 mV at 0.13 um at tt), so long
  lv nMOS leak more at VGS = 0 than the minimum-length device.
- At L = 0.13 um and ss, 0 C, Vthn + \|Vthp\| is 0.99 V by this constant-current definition.
