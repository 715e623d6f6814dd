Crossing runs
=============

The locked corners pair slow MOS with low supply, cold and worst-case passives, and fast
MOS with high supply, hot and best-case passives. The specification's ranges also allow
the crossings below, so the shortest bench of each block is run once at each of them,
outside CI. The limits are those of the rows in ``benches/crossings.toml``, and a figure
without a limit is printed only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd (V)
     - temp (C)
     - res, cap, hbt
   * - ss_1p08V_85C
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_1p32V_0C
     - ff
     - 1.32
     - 0
     - bcs
   * - ff_1p08V_85C
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_1p32V_0C
     - ss
     - 1.32
     - 0
     - wcs
   * - ff_wcs_1p08V_85C
     - ff
     - 1.08
     - 85
     - wcs
   * - ss_bcs_1p32V_0C
     - ss
     - 1.32
     - 0
     - bcs

Run
---

This file was written by ``make crossings`` from the run of 2026-12-23 18:52 UTC at commit
97dfdb46f665 on a clean tree. The target runs ``signoff sim benches/crossings.toml`` on every
bench below at every crossing, and
``scripts/crossings_doc.py`` reads the figures from ``spec/values.csv``. signoff sim exited
with status 1. Every figure is from the schematic.

PTAT core with its nonoverlap (``ptat_settle``)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_us (us), at most 20
     - iptat_na (nA)
     - n_eff
     - vds_m1_vt (VT)
     - vds_m2_vt (VT)
     - Verdict
   * - ss_1p08V_85C
     - 16
     - 142.7
     - 1.13
     - 12.13
     - 9.6
     - met
   * - ff_1p32V_0C
     - 17
     - 88.52
     - 1.111
     - 10.99
     - 8.37
     - met
   * - ff_1p08V_85C
     - 17
     - 115.7
     - 1.112
     - 11.38
     - 9
     - met
   * - ss_1p32V_0C
     - 16
     - 108.8
     - 1.124
     - 11.46
     - 8.744
     - met
   * - ff_wcs_1p08V_85C
     - 16
     - 142.6
     - 1.128
     - 12.06
     - 9.664
     - met
   * - ss_bcs_1p32V_0C
     - 17
     - 88.44
     - 1.111
     - 10.84
     - 8.14
     - met

Integrator amplifier in the integrator's network (``integrator_ac``)
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_deg (deg), at least 45
     - dc_gain_db (dB)
     - ugf_khz (kHz)
     - Verdict
   * - ss_1p08V_85C
     - 90.8
     - 49.79
     - 913.4
     - met
   * - ff_1p32V_0C
     - 90.07
     - 50.69
     - 1240
     - met
   * - ff_1p08V_85C
     - 90.75
     - 47.32
     - 1138
     - met
   * - ss_1p32V_0C
     - 90.23
     - 51.73
     - 1039
     - met
   * - ff_wcs_1p08V_85C
     - 90.73
     - 47.32
     - 938.5
     - met
   * - ss_bcs_1p32V_0C
     - 90.15
     - 51.73
     - 1259
     - met

ftoi (``ftoi``)
---------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - c1_error_pct (%), -0.05 to 0.05
     - y_leak_pa (pA)
     - Verdict
   * - ss_1p08V_85C
     - -0.01268
     - 3.561
     - met
   * - ff_1p32V_0C
     - -0.02445
     - -0.07549
     - met
   * - ff_1p08V_85C
     - -0.01922
     - 3.488
     - met
   * - ss_1p32V_0C
     - -0.01648
     - 0.6387
     - met
   * - ff_wcs_1p08V_85C
     - -0.01593
     - 3.488
     - met
   * - ss_bcs_1p32V_0C
     - -0.0203
     - 0.6387
     - met

Power-down current of the analog blocks (``pd``)
------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - ipd_na (nA), at most 100
     - Verdict
   * - ss_1p08V_85C
     - 2.66
     - met
   * - ff_1p32V_0C
     - 0.8994
     - met
   * - ff_1p08V_85C
     - 8.393
     - met
   * - ss_1p32V_0C
     - 0.2694
     - met
   * - ff_wcs_1p08V_85C
     - 8.393
     - met
   * - ss_bcs_1p32V_0C
     - 0.269
     - met

Nonoverlap (``nonoverlap``)
---------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - ref_gap_12_ns (ns), at least 0
     - ref_gap_21_ns (ns), at least 0
     - ptat_gap_12_ns (ns), at least 0
     - ptat_gap_21_ns (ns), at least 0
     - Verdict
   * - ss_1p08V_85C
     - 3.789
     - 3.793
     - 3.722
     - 3.732
     - met
   * - ff_1p32V_0C
     - 1.431
     - 1.433
     - 1.389
     - 1.406
     - met
   * - ff_1p08V_85C
     - 2.699
     - 2.701
     - 2.636
     - 2.658
     - met
   * - ss_1p32V_0C
     - 1.875
     - 1.875
     - 1.829
     - 1.84
     - met
   * - ff_wcs_1p08V_85C
     - 2.699
     - 2.701
     - 2.635
     - 2.659
     - met
   * - ss_bcs_1p32V_0C
     - 1.875
     - 1.876
     - 1.829
     - 1.84
     - met

vco (``vco``)
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - fvco_min_khz (kHz)
     - fvco_max_khz (kHz)
     - flock_khz (kHz)
     - lock_margin_pct (%), at least 0
     - lock_vctl_offset_mv (mV), -100 to 100
     - Verdict
   * - ss_1p08V_85C
     - none
     - none
     - none
     - none
     - none
     - lock_margin_pct no figure, lock_vctl_offset_mv no figure
   * - ff_1p32V_0C
     - none
     - none
     - none
     - none
     - none
     - lock_margin_pct no figure, lock_vctl_offset_mv no figure
   * - ff_1p08V_85C
     - none
     - none
     - none
     - none
     - none
     - lock_margin_pct no figure, lock_vctl_offset_mv no figure
   * - ss_1p32V_0C
     - none
     - none
     - none
     - none
     - none
     - lock_margin_pct no figure, lock_vctl_offset_mv no figure
   * - ff_wcs_1p08V_85C
     - none
     - none
     - none
     - none
     - none
     - lock_margin_pct no figure, lock_vctl_offset_mv no figure
   * - ss_bcs_1p32V_0C
     - none
     - none
     - none
     - none
     - none
     - lock_margin_pct no figure, lock_vctl_offset_mv no figure

Misses
------

- ``vco`` at ss_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 28.4032, lock_vctl_offset_mv = 45.7653.
- ``vco`` at ff_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 29.1822, lock_vctl_offset_mv = -16.9707.
- ``vco`` at ff_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 30.1651, lock_vctl_offset_mv = 36.0535.
- ``vco`` at ss_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 37.968, lock_vctl_offset_mv = 0.353253.
- ``vco`` at ff_wcs_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 30.8669, lock_vctl_offset_mv = 36.0975.
- ``vco`` at ss_bcs_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.0302e-05, timestep = 1.25e-20: trouble with node "pd".

Not run
-------

- Mismatch. Every crossing run is one nominal sample with the fixed seed.
- The loop-length benches (loop, wakeup, supply, trim, loop_fref_dropout), the supply ramp (ptat_start) and the late fref (ptat_late_fref). They are judged at the locked corners in CI.
- An extracted netlist. No block is drawn yet, so every figure is from the schematic with estimated wire loads.
