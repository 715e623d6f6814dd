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

This file was written by ``make crossings`` from the run of 2026-12-25 08:19 UTC at commit
928af32b9084 on a clean tree. The target runs ``signoff sim benches/crossings.toml`` on every
bench below at every crossing, and
``scripts/crossings_doc.py`` reads the figures from ``spec/values.csv``. signoff sim exited
with status 0. signoff labels every figure as from the schematic, because each bench
holds blocks that are not drawn; the PTAT core in them is its extraction.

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
     - 13
     - 139.5
     - 1.133
     - 12.05
     - 9.516
     - met
   * - ff_1p32V_0C
     - 14
     - 86.37
     - 1.112
     - 10.92
     - 8.302
     - met
   * - ff_1p08V_85C
     - 13
     - 113.4
     - 1.114
     - 11.32
     - 8.934
     - met
   * - ss_1p32V_0C
     - 14
     - 106
     - 1.126
     - 11.38
     - 8.66
     - met
   * - ff_wcs_1p08V_85C
     - 14
     - 139.3
     - 1.13
     - 11.98
     - 9.58
     - met
   * - ss_bcs_1p32V_0C
     - 16
     - 86.49
     - 1.113
     - 10.77
     - 8.075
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
     - 87.74
     - 49.18
     - 1907
     - met
   * - ff_1p32V_0C
     - 86.18
     - 49.92
     - 2355
     - met
   * - ff_1p08V_85C
     - 87.11
     - 43.68
     - 2335
     - met
   * - ss_1p32V_0C
     - 87.11
     - 51.49
     - 1948
     - met
   * - ff_wcs_1p08V_85C
     - 87.72
     - 43.68
     - 1935
     - met
   * - ss_bcs_1p32V_0C
     - 86.42
     - 51.49
     - 2350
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
     - 1.533
     - met
   * - ff_1p32V_0C
     - 1.043
     - met
   * - ff_1p08V_85C
     - 5.658
     - met
   * - ss_1p32V_0C
     - 0.2944
     - met
   * - ff_wcs_1p08V_85C
     - 5.658
     - met
   * - ss_bcs_1p32V_0C
     - 0.2946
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
     - 3.921
     - 3.925
     - 3.722
     - 3.732
     - met
   * - ff_1p32V_0C
     - 1.486
     - 1.487
     - 1.39
     - 1.406
     - met
   * - ff_1p08V_85C
     - 2.783
     - 2.785
     - 2.634
     - 2.658
     - met
   * - ss_1p32V_0C
     - 1.954
     - 1.956
     - 1.829
     - 1.84
     - met
   * - ff_wcs_1p08V_85C
     - 2.779
     - 2.782
     - 2.635
     - 2.658
     - met
   * - ss_bcs_1p32V_0C
     - 1.958
     - 1.959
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
     - 401.5
     - 896.4
     - 559.3
     - 28.23
     - 46.49
     - met
   * - ff_1p32V_0C
     - 243
     - 546.8
     - 420.8
     - 29.92
     - -15.5
     - met
   * - ff_1p08V_85C
     - 388.7
     - 875.7
     - 553
     - 29.7
     - 37.63
     - met
   * - ss_1p32V_0C
     - 264
     - 587.8
     - 424.7
     - 37.84
     - 1.017
     - met
   * - ff_wcs_1p08V_85C
     - 389.4
     - 882.9
     - 559.6
     - 30.42
     - 37.56
     - met
   * - ss_bcs_1p32V_0C
     - 263.9
     - 586.2
     - 420.9
     - 37.3
     - 2.283
     - met

Misses
------

Every figure with a limit met it at every crossing.

Not run
-------

- Mismatch. Every crossing run is one nominal sample with the fixed seed.
- The loop-length benches (loop, loop_fref_dropout), the supply ramp (ptat_start) and the late fref (ptat_late_fref). They are judged at the locked corners in CI.
- Extracted netlists of the blocks other than ptat_core. Only the PTAT core is drawn, so the other blocks are simulated as schematics with estimated wire loads.
