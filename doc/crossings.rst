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

This file was written by ``make crossings`` from the run of 2026-12-24 03:03 UTC at commit
b04595cca0e7 on a clean tree. The target runs ``signoff sim benches/crossings.toml`` on every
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
     - 19
     - 142.4
     - 1.129
     - 12.12
     - 9.59
     - met
   * - ff_1p32V_0C
     - 17
     - 90.13
     - 1.111
     - 11.03
     - 8.416
     - met
   * - ff_1p08V_85C
     - 19
     - 117.5
     - 1.113
     - 11.43
     - 9.044
     - met
   * - ss_1p32V_0C
     - 18
     - 108.6
     - 1.123
     - 11.46
     - 8.736
     - met
   * - ff_wcs_1p08V_85C
     - 18
     - 142.3
     - 1.127
     - 12.05
     - 9.654
     - met
   * - ss_bcs_1p32V_0C
     - 20
     - 89.88
     - 1.111
     - 10.88
     - 8.184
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
     - 2.657
     - met
   * - ff_1p32V_0C
     - 0.7509
     - met
   * - ff_1p08V_85C
     - 8.221
     - met
   * - ss_1p32V_0C
     - 0.2665
     - met
   * - ff_wcs_1p08V_85C
     - 8.221
     - met
   * - ss_bcs_1p32V_0C
     - 0.2664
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
     - none
     - none
     - none
     - none
     - ref_gap_12_ns no figure, ref_gap_21_ns no figure, ptat_gap_12_ns no figure, ptat_gap_21_ns no figure
   * - ff_1p32V_0C
     - none
     - none
     - none
     - none
     - ref_gap_12_ns no figure, ref_gap_21_ns no figure, ptat_gap_12_ns no figure, ptat_gap_21_ns no figure
   * - ff_1p08V_85C
     - none
     - none
     - none
     - none
     - ref_gap_12_ns no figure, ref_gap_21_ns no figure, ptat_gap_12_ns no figure, ptat_gap_21_ns no figure
   * - ss_1p32V_0C
     - none
     - none
     - none
     - none
     - ref_gap_12_ns no figure, ref_gap_21_ns no figure, ptat_gap_12_ns no figure, ptat_gap_21_ns no figure
   * - ff_wcs_1p08V_85C
     - none
     - none
     - none
     - none
     - ref_gap_12_ns no figure, ref_gap_21_ns no figure, ptat_gap_12_ns no figure, ptat_gap_21_ns no figure
   * - ss_bcs_1p32V_0C
     - none
     - none
     - none
     - none
     - ref_gap_12_ns no figure, ref_gap_21_ns no figure, ptat_gap_12_ns no figure, ptat_gap_21_ns no figure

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

- ``nonoverlap`` at ss_1p08V_85C: nonoverlap.ref_gap_12_ns has no figure (at least 0), nonoverlap.ref_gap_21_ns has no figure (at least 0), nonoverlap.ptat_gap_12_ns has no figure (at least 0), nonoverlap.ptat_gap_21_ns has no figure (at least 0). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints ref_gap_12_ns = 3.91679, ref_gap_21_ns = 3.87479, ptat_gap_12_ns = 3.72211, ptat_gap_21_ns = 3.73155.
- ``nonoverlap`` at ff_1p32V_0C: nonoverlap.ref_gap_12_ns has no figure (at least 0), nonoverlap.ref_gap_21_ns has no figure (at least 0), nonoverlap.ptat_gap_12_ns has no figure (at least 0), nonoverlap.ptat_gap_21_ns has no figure (at least 0). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints ref_gap_12_ns = 1.48349, ref_gap_21_ns = 1.46524, ptat_gap_12_ns = 1.3898, ptat_gap_21_ns = 1.40557.
- ``nonoverlap`` at ff_1p08V_85C: nonoverlap.ref_gap_12_ns has no figure (at least 0), nonoverlap.ref_gap_21_ns has no figure (at least 0), nonoverlap.ptat_gap_12_ns has no figure (at least 0), nonoverlap.ptat_gap_21_ns has no figure (at least 0). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints ref_gap_12_ns = 2.77931, ref_gap_21_ns = 2.75244, ptat_gap_12_ns = 2.63525, ptat_gap_21_ns = 2.65784.
- ``nonoverlap`` at ss_1p32V_0C: nonoverlap.ref_gap_12_ns has no figure (at least 0), nonoverlap.ref_gap_21_ns has no figure (at least 0), nonoverlap.ptat_gap_12_ns has no figure (at least 0), nonoverlap.ptat_gap_21_ns has no figure (at least 0). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints ref_gap_12_ns = 1.95066, ref_gap_21_ns = 1.92562, ptat_gap_12_ns = 1.82911, ptat_gap_21_ns = 1.84005.
- ``nonoverlap`` at ff_wcs_1p08V_85C: nonoverlap.ref_gap_12_ns has no figure (at least 0), nonoverlap.ref_gap_21_ns has no figure (at least 0), nonoverlap.ptat_gap_12_ns has no figure (at least 0), nonoverlap.ptat_gap_21_ns has no figure (at least 0). The run says: ngspice: Error: Transient op failed, timestep too small.
- ``nonoverlap`` at ss_bcs_1p32V_0C: nonoverlap.ref_gap_12_ns has no figure (at least 0), nonoverlap.ref_gap_21_ns has no figure (at least 0), nonoverlap.ptat_gap_12_ns has no figure (at least 0), nonoverlap.ptat_gap_21_ns has no figure (at least 0). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints ref_gap_12_ns = 1.95424, ref_gap_21_ns = 1.92848, ptat_gap_12_ns = 1.82957, ptat_gap_21_ns = 1.84008.
- ``vco`` at ss_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 28.4969, lock_vctl_offset_mv = 45.6626.
- ``vco`` at ff_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 28.9451, lock_vctl_offset_mv = -17.5734.
- ``vco`` at ff_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 30.0275, lock_vctl_offset_mv = 36.6214.
- ``vco`` at ss_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.08015e-05, timestep = 1.25e-20: trouble with node "pd".
- ``vco`` at ff_wcs_1p08V_85C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 30.7191, lock_vctl_offset_mv = 36.3605.
- ``vco`` at ss_bcs_1p32V_0C: vco.lock_margin_pct has no figure (at least 0), vco.lock_vctl_offset_mv has no figure (-100 to 100). The run says: signoff sim kept no value of the row because a run at another crossing gave none, and post.log here prints lock_margin_pct = 37.5198, lock_vctl_offset_mv = 1.64705.

Not run
-------

- Mismatch. Every crossing run is one nominal sample with the fixed seed.
- The loop-length benches (loop, wakeup, supply, trim, loop_fref_dropout), the supply ramp (ptat_start) and the late fref (ptat_late_fref). They are judged at the locked corners in CI.
- Extracted netlists of the blocks other than ptat_core. Only the PTAT core is drawn, so the other blocks are simulated as schematics with estimated wire loads.
