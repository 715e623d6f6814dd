Crossing runs
=============

The locked corners pair slow MOS with low supply, cold and worst-case passives, and fast
MOS with high supply, hot and best-case passives. The specification's ranges also allow
the crossings below, so the shortest bench of each block is run once at each of them,
outside CI. A figure without a limit is printed only.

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

This file was written by ``make crossings`` from the run of 2026-12-23 04:07 UTC at commit
6ca47835473f on a clean tree. The target runs ``signoff sim benches/crossings.toml`` on every
bench below at every crossing, two ngspice processes at a time, and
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
     - 18
     - 140.2
     - 1.13
     - 12.07
     - 9.692
     - met
   * - ff_1p32V_0C
     - 16
     - 87.91
     - 1.116
     - 10.97
     - 8.928
     - met
   * - ff_1p08V_85C
     - 16
     - 114.4
     - 1.115
     - 11.35
     - 9.38
     - met
   * - ss_1p32V_0C
     - 18
     - 107.8
     - 1.127
     - 11.44
     - 9.113
     - met
   * - ff_wcs_1p08V_85C
     - 18
     - 141.1
     - 1.131
     - 12.03
     - 9.992
     - met
   * - ss_bcs_1p32V_0C
     - 16
     - 87.61
     - 1.114
     - 10.81
     - 8.537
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
     - 90.15
     - 47.2
     - 758.5
     - met
   * - ff_1p32V_0C
     - 89.25
     - 47.23
     - 1092
     - met
   * - ff_1p08V_85C
     - 89.63
     - 45.5
     - 1005
     - met
   * - ss_1p32V_0C
     - 89.62
     - 48.27
     - 907.9
     - met
   * - ff_wcs_1p08V_85C
     - 89.84
     - 45.5
     - 827.3
     - met
   * - ss_bcs_1p32V_0C
     - 89.36
     - 48.27
     - 1104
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
     - -0.008833
     - 3.561
     - met
   * - ff_1p32V_0C
     - -0.01825
     - -0.07549
     - met
   * - ff_1p08V_85C
     - -0.01402
     - 3.488
     - met
   * - ss_1p32V_0C
     - -0.01185
     - 0.6387
     - met
   * - ff_wcs_1p08V_85C
     - -0.01152
     - 3.488
     - met
   * - ss_bcs_1p32V_0C
     - -0.01462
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
     - 1.592
     - met
   * - ff_1p32V_0C
     - 0.7119
     - met
   * - ff_1p08V_85C
     - 6.882
     - met
   * - ss_1p32V_0C
     - 0.2472
     - met
   * - ff_wcs_1p08V_85C
     - 6.883
     - met
   * - ss_bcs_1p32V_0C
     - 0.2473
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
     - 11.52
     - 11.53
     - 11.43
     - 11.47
     - met
   * - ff_1p32V_0C
     - 4.788
     - 4.793
     - 4.738
     - 4.769
     - met
   * - ff_1p08V_85C
     - 8.935
     - 8.94
     - 8.851
     - 8.9
     - met
   * - ss_1p32V_0C
     - 5.956
     - 5.958
     - 5.902
     - 5.926
     - met
   * - ff_wcs_1p08V_85C
     - 8.936
     - 8.943
     - 8.852
     - 8.901
     - met
   * - ss_bcs_1p32V_0C
     - 5.955
     - 5.96
     - 5.901
     - 5.926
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

- ``vco`` at ss_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 28.0517, lock_vctl_offset_mv = 46.566.
- ``vco`` at ff_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 30.4464, lock_vctl_offset_mv = -14.2972.
- ``vco`` at ff_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 29.5848, lock_vctl_offset_mv = 37.8902.
- ``vco`` at ss_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 37.5035, lock_vctl_offset_mv = 1.23846.
- ``vco`` at ff_wcs_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 30.1391, lock_vctl_offset_mv = 38.8692.
- ``vco`` at ss_bcs_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: 1 ring edges between 8.75e-05 and 9.4e-05 s, at least 2 are needed.

Not run
-------

- Mismatch. Every crossing run is one nominal sample with the fixed seed.
- The loop-length benches (loop, wakeup, supply, trim, loop_fref_dropout), the supply ramp (ptat_start) and the late fref (ptat_late_fref). They are judged at the locked corners in CI.
- An extracted netlist. No block is drawn yet, so every figure is from the schematic with estimated wire loads.
