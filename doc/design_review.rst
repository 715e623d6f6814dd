Design review
=============

The plan was reviewed once before any circuit was designed, by reviewers who had no part in it and
read only the specification and the plan. A second reading of the plan added two cases (S1 and
S2). The first circuits changed the plan (core unit, Cp, Cs2, integrator amplifier, header
reservoirs), and that change was reviewed the same way, with its own simulations (C1 to C3). A
review of the first cut, with the CI run of a clean clone and its waveforms, added F1 to F6. A
review of the drawn core, the model, the counter and its flow added G1 to G10, of which this table
holds those that the drawn core, the model and the benches answer (G1 to G4, G6, G8 to G10).
Every finding below was fixed in the plan or the circuit, or is listed in ``signoff/pending``. No
limit was eased.

Severity is *high* where the fault alone breaks a row of the specification, *medium* where it eats
most of a budget, and *low* where it only costs margin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Short sg13_lv logic of both nonoverlap blocks and the ring leaks 70 to 150 nA at ff 85 C
       1.32 V, and an fref buffer ahead of the pd gate adds crowbar current.
     - high
     - The lv logic sits behind sg13_hv headers opened by pd, outputs are held by sg13_hv pulls,
       fref enters a gate with an sg13_hv device in series.
     - ``pd`` bench, row ``powerdown_current``
   * - R2
     - Grounded long sg13_lv sinks still pass 2 to 7 % of their bias at ff 85 C with the pairs
       biased at vref.
     - high
     - Every analog branch has a series sg13_hv cut (integrator tail, core header, vco).
     - ``pd`` bench
   * - R3
     - sg13_lv Cs1 switches at Y leak 0.4 to 2 % of Iout at ff 85 C, 1.5 to 7 C low at 85 C
       after trim.
     - high
     - The ph2 switch is sg13_hv. The ph1 switch is an sg13_lv pMOS in an n-well tied to Y.
     - ``trim`` bench at ff, row ``temp_error``
   * - R4
     - An nMOS ph1 switch does not close at ss 0 C 1.08 V, and the shortfall of Cs1 follows vdd.
     - high
     - The pMOS of R3 closes with VSG = vref at any supply.
     - ``supply`` bench at ss, row ``supply_sensitivity``
   * - R5
     - M1 as a plain diode has VDS near 3 VT at ff 85 C, which bends V(R) by 2 to 9 C.
     - high
     - The gate is driven from the top of M1's cascode by a thick-oxide follower, and M1 and M2
       have nMOS cascodes with their own gate bias (see S2).
     - ``ptat_settle`` prints VDS/VT of M1 and M2; ``trim`` at ff
   * - R6
     - An M1 at IC1 = 0.05 bends the trimmed line by over 1 C at 85 C.
     - medium
     - Replaced by our own sweep, see ``doc/failures.rst`` (the PSP pair does not follow the
       ideal relation). The unit was chosen where the moderate-inversion bend cancels the
       model's falling V(R)/T, about IC 0.15 and n_eff 1.11.
     - ``trim`` bench at every corner; ``ptat_settle`` prints n_eff
   * - R7
     - With Cs2:Cs1 = 25:5 and top-plate parasitics the code falls under 1805.
     - medium
     - Cs2 is set from the simulated code with parasitics counted; with n_eff near 1.11 it was
       24 units on the schematic, and is 22 drawn units, whose plate fringe adds about 9 %.
     - ``loop`` bench at tt, row ``code_typ``
   * - R8
     - A Cs1 packet with no capacitor at Y kicks vctl off the steering pair's range and leaves a
       residue on Y that changes with temperature.
     - medium
     - Cy at Y, 1.7 uA in the amplifier, and the steering pair fed from a ph2 track-and-hold.
     - ``loop`` prints ``y_residue_mv`` and ``vctl_step_mv``; row ``wakeup``
   * - R9
     - A dead core or a railed integrator gives a flat record that passes the settling rows, or a
       code inside the window.
     - high
     - Benches print no figure unless the circuit is seen working (Iptat within 25 % of
       fREF Cs2 n_eff VT ln 8 with the design's n_eff of 1.11, mean Y within 2 mV of vref, held
       vctl within 100 mV, window halves within 0.1 %). ptat_start and ptat_settle read a dead
       core, or one still moving at the end of its record, as unsettled over the whole record, and
       integrator_ac gives a railed or positive-feedback loop no margin, so a planted fault fails
       its row instead of leaving it without a figure.
     - Faults ``dead_startup`` (row ``core_settle`` of ``signoff/ptat_core.toml``; row ``startup``
       until the CI time was cut) and ``swapped_integrator`` (row
       ``integrator_stability``; a loop deck with the swap stopped in ngspice before it could
       fail ``code_typ``)
   * - R10
     - Cp with no upper bound makes the core's slow mode too slow for 20 us.
     - medium
     - The PTAT benches load every copy with its next-stage device. Simulation showed the
       opposite trend to the plan's (``doc/failures.rst``), so Cp is 60 units.
     - Rows ``settle_mismatch`` and ``startup`` at ss
   * - R11
     - valid stays high with an old code when fref stops or the core never starts.
     - high
     - valid only for a count from 1000 to 4094, and seq counts delivered codes.
     - Logic bench (not built yet, listed in ``signoff/pending``)
   * - N1
     - At ff 85 C 1.32 V the ring's charge per cycle runs 22 to 28 % over Cs1 vref, and g falls
       to 0.17 to 0.24. The review of the first cut found that this no longer holds: the ring alone spans 407
       to 853 kHz at ff 85 C 1.08 V, where lock needs about 560 kHz, and reaches 580 kHz at ss
       0 C 1.32 V, where lock needs about 427 kHz. The loop records show the held vctl within
       40 mV of vref.
     - low
     - Ring loads are cap_cmim units that follow Cs1 over the cap corners.
     - ``wakeup`` at ff, and the ``vco`` bench at the crossings (``doc/crossings.rst``)
   * - N2
     - The CI time count left out the wake-up runs and the mismatch samples.
     - low
     - Counted. The first loop run is timed.
     - CI time in the README
   * - S1
     - The loop dies after a good reading. The count is cleared in the clk_ptat domain, so with
       no fptat edges the old 1909 is copied again and passes as valid.
     - high
     - The count and the gate synchroniser are cleared asynchronously from the clk_ref domain
       before each gate, and any out-of-range count clears valid. The logic bench stops clk_ptat
       after a valid code.
     - Logic bench (not built yet, listed in ``signoff/pending``)
   * - S2
     - The core's stack does not fit in 1.08 V at ss 0 C, and cascode gates on the follower input
       leave M2 with about 1 VT at ff 85 C.
     - high
     - The nMOS cascodes have their own gate bias (a long diode on an Iptat copy), M1's and M2's
       drains sit at 0.26 to 0.37 V, the follower is driven from the top of M1's cascode, and
       the pMOS mirror uses a wide cascode on the mirror gate.
     - ``ptat_settle`` at ss and ff, rows ``settle_mismatch`` and ``startup``
   * - C1
     - Power-down current at ff 85 C 1.32 V is 134 nA, 127.5 nA of it through M2's cascode and
       the eight M2 units into the pull on R, because the long sg13_lv nMOS conducts at VGS = 0.
     - high
     - The pull on R was removed (``doc/failures.rst``).
     - ``pd`` bench, row ``powerdown_current``
   * - C2
     - y sits Iptat/gm above vref at the end of ph1 (4.65, 4.98 and 5.30 mV at 0, 27 and 55 C,
       tt), which reads about -0.4 C at 85 C after trim, over the plan's 0.3 C for the amplifier.
     - low
     - Not fixed in the first cut. A second stage or a larger tail would divide it. Listed in
       ``signoff/pending``.
     - ``loop`` prints ``y_residue_mv``; ``trim`` at every corner
   * - C3
     - The PTAT benches loaded iptat_vco and ibias_vco with 1u/4u diodes, not the vco's 0.15u/8u.
     - low
     - The benches use the vco's diodes.
     - ``ptat_settle``, ``ptat_start``
   * - F1
     - Loop decks stop in ngspice with "timestep too small" (tt and ff 85 C, and one deck of the
       trim and of the supply bench at every corner), so four rows had no figure. The cause is a
       NaN in the PSP devices after a step that is too long for an edge inside it.
     - high
     - Every deck steps through each fref edge and the release in 1 ns steps
       (``benches/edge_steps.spice``), and every loop-length deck also caps the step at 1 ns and
       keeps the tight tolerances (``doc/failures.rst``). Not yet enough: in the CI runs at
       42b5aa3 and 08102ba the three tt 27 C decks stopped at 70.29 us, listed in
       ``signoff/pending``. Run again with a 0.8 ns cap they met their rows. Every loop-length
       bench now runs its own decks, and a deck that stops runs again with half its cap and then
       one and a half times (``hoiru/ngspice.py``). The cause is still open in ``signoff/pending``.
       Since b8c6d30 and d224d20 the loop decks cap the step at 2 ns with ``trtol=3`` (nearer a
       0.5 ns cap than 1 ns was) and the edge steps are 2 ns apart (steps of at most 0.8 ns).
     - Every loop-length bench at every corner in CI (rows ``code_85c``, ``temp_error``,
       ``wakeup``, ``supply_sensitivity``)
   * - F2
     - fPTAT rose with the supply by 3.90 %/V at tt, 5.94 %/V at ss and 2.82 %/V at ff, against
       2 %/V. The core carried nearly all of it: d2 following vpg, short pMOS cascodes, the
       nonoverlap gap moving the sampling instant on the sawtooth of R, and XSR's resistance.
     - high
     - MC2b holds MC2's drain, the pMOS cascodes are 1 um long, XSR and XSG are equal and 4 um
       wide, the nonoverlap's delay devices are 1.5 um long, and the integrator's input pair is
       80 um wide so its tail keeps its current at 1.08 V (``doc/failures.rst``, four attempts),
       and on the drawn core XSR and XSG are 8 um wide. The 1.97 %/V that met the row at ss was
       inside the time discretisation error of the edge-stepped loop decks. Without the edge
       steps the bench reads 1.78, 2.34 and 1.53 %/V at tt, ss and ff (2.23 %/V at ss with
       ``trtol=1``), so the row is missed at ss and listed in ``signoff/pending``.
     - ``supply`` at every corner (rows ``supply_sensitivity`` and its stretch)
   * - F3
     - CI ran about 28 loop-length transients one trim temperature after another, over 100
       CPU-minutes, and more than 120 minutes on two cores.
     - medium
     - The trim runs its four temperatures side by side, the loop window opens 40 us after
       release (the halves of the window must agree within 0.1 %), the supply bench runs its
       three supplies side by side, and the PTAT final window is 30 to 42 us. The README gives
       the CI time in CPU-minutes and wall time. A loop deck now runs once for every bench that
       needs it, the loop decks drop the edge steps (which made them half again as long), and
       the late-fref deck's edge steps start with fref (``doc/failures.rst``). Not enough: see the
       README for the last CI run, listed in ``signoff/pending``.
     - The CI time in the README
   * - F4
     - The start-up node s is reset only in power-down, so the core's restart after fref comes
       late or stops for a while was not shown.
     - medium
     - Two benches of the project's own configuration. ``ptat_late_fref`` releases the core
       200 us before fref starts and reads its settling from the first fref edge (row
       ``late_fref``, 20 us, every corner). ``loop_fref_dropout`` stops fref for 100 us after
       lock and reads the loop's recovery (row ``fref_dropout``, 50 us, tt). At ff 85 C the core
       came back in 21 us, because s had charged up while fref was away. XMR, gated by R, now
       discharges s whenever R floats up, so the injectors re-arm (``doc/failures.rst``).
     - Rows ``late_fref`` and ``fref_dropout``
   * - F5
     - ``make test`` on a machine without pytest stopped, and ``make tables`` wrote a run time
       into the committed tables.
     - medium
     - ``make test`` installs the packages in ``requirements.txt``; the tables carry no run time.
     - ``make`` and ``make test`` in a fresh clone (``.ci/run``)
   * - F6
     - N1 no longer held, and the start-up figure read 0 us at every corner, because the core
       settles before the supply ramp ends.
     - low
     - N1 is corrected above. ``ptat_start`` also prints ``half_supply_v``, the supply at which
       Iptat first reaches half its final value.
     - ``ptat_start``
   * - G1
     - The benches shared their loop decks through a folder outside their own run folders,
       keyed by a hash of the deck and guarded by file locks, so one bench read another's record.
     - high
     - One command bench, ``loop``, runs at each corner every loop deck that its rows need (6 at
       tt, 8 at ss, 7 at ff) side by side in its own folder, and at tt the model beside them. The
       trim, supply, wake-up and model benches and the shared folder are gone, and no bench reads
       a file that another wrote. A stopped deck runs again inside the bench, and the three supply
       decks end with one step cap (``doc/failures.rst``).
     - Every whole-loop row at every corner, from ``loop``
   * - G2
     - The drawn core ran phr1 beside r (2.30 fF) and phr2 beside s (2.54 fF), and the clocks
       beside pd and each other (25 and 28 fF). Whichever quiet net sat beside a clock moved the
       core's supply figure by -0.25 to +0.45 %/V, the size of the loop's miss at ss.
     - high
     - Each clock runs between vss tracks and vss spines at the left edge, where no other track
       reaches it. The largest coupling of r, g, a1, s or cs2 to a clock is now 0.46 fF (cs2 to
       phr2 at XSG). The remaining supply terms are split in ``doc/failures.rst``, where XSG at
       6 um balances the two switches' charges on Cs2: ``loop`` read 0.84 %/V at ss and
       0.91 %/V at tt on the extraction.
     - Row ``clock_coupling`` of ``signoff/ptat_core.toml`` (at most 0.5 fF, from the
       extraction); row ``supply_sensitivity`` at every corner
   * - G3
     - Cs2's extra 8.75 % was wiring (tracks under the plates, a vss track 0.3 um away, a 133 um
       spine), not fringe, so the gain held wiring that follows no cap corner.
     - high
     - The plates are joined on TopMetal1 and Metal5 and the switches sit under the array with
       one riser: about 43 fF of wiring, 2.5 % of the 23 units. The netlist comment and the
       README say so. Cs2's count is set once Cs1 is drawn in the same array.
     - Row ``code_typ`` on the extraction
   * - G4
     - pdb reached XKP's 0.225 um2 gate over a 183 um Metal4 spine (Ant.b ratio 203.3 against
       200), and signoff does not check antennas.
     - medium
     - XKP sits in a row at the pins. ``make antenna`` runs the kit's KLayout antenna deck on
       the drawn core in ``make test`` and fails on any violation (none now), listed in
       ``signoff/pending`` with a reason that starts with ``tool:``.
     - ``make antenna`` in CI
   * - G6
     - The model's Cs2(T) was the drawn core's copy current over the block pair's V(R) and the
       mirror ratio, so the pair's parameters cancelled (a 5 mV offset of V(R) moved the
       agreement by 0.023 C); it was fitted at the four temperatures it was checked at; supply
       and vref were fixed when it was compiled; and its restart delay applied after any fref
       gap longer than two periods.
     - medium
     - The model's Iptat is the pair's operating point from its own decks: model_dc (the drawn
       core in DC with a current forced at R, with the copy into y and the integrator amplifier
       as a follower) and model_cs2 (Cs2 and R's capacitors as drawn, R held by M2's own law).
       The fits are made at -5, 13, 40, 70 and 95 C (Cs2 and Cs1 at -5, 40 and 95 C) and checked
       at 0, 27, 55 and 85 C; vdd, vss and vref are real ports with supply terms from the same
       decks at 1.08, 1.2 and 1.32 V; the ring and Cint are measured at 13 and 70 C; the restart
       delay applies only after the core has fallen under 1 %. A 5 mV source in series with M2's
       gates moved the model's copy into y at 40 C by 7.56 % and the transistor core deck's by
       7.60 %; one unit of the copy 10 % wider, 1.652 % and 1.654 %. model_mc runs the code's
       decks with each sample's mismatch.
     - ``model_agreement``, ``model_error``, ``model_mismatch_stretch`` and
       ``model_mismatch_corners``; the model's supply sensitivity, wake-up and recovery printed
       beside the transistors' at tt
   * - G8
     - CI took 203.5 CPU-minutes on 8 cores and 127 minutes on 2, past CI's 120.
     - high
     - One ``loop`` bench a corner runs the decks that its rows need, each once and two at a time
       on 8 cores; every deck but the trim's reference reads a fitted 32-cycle window and ends at
       80 us; the dropout deck is its own bench; the start-up fault runs on the 34 us core deck;
       the loop decks run with a 2 ns step cap and ``trtol=3`` (0.81 of the 1 ns cap's CPU time,
       and nearer a 0.5 ns cap); the edge steps are 2 ns apart instead of 1 ns, which had put
       three quarters of a core deck's time points in them; the logic bench steps the model every
       20 ns. The CI run at a4e67ac on a clean clone took 107.5 CPU-minutes and 18.6 minutes on
       8 cores, against 130 and 35 (164 and 30 at 3930f68), and the same sources on 2 cores
       63.0 minutes and 114.2 CPU-minutes. The runs are recorded in
       ``doc/failures.rst``.
     - The CI time in the README
   * - G9
     - The pMOS mirror's branches took the same slot in every group (p1a always left of p2a),
       three dummies sat inside the array, the pair's centroid was 0.19 um off in y, and a swap
       of M1 with an M2 unit passed LVS unseen.
     - low
     - Every mirror branch is common-centroid with dummies at the row ends, the pair's rows have
       equal channels, and the layout script asserts the net of every slot and the centroid of
       every group.
     - ``layout/ptat_core.py`` (``tests/test_ptat_layout.py``), the drawn core's rows
   * - G10
     - No planted fault moved a figure of the model.
     - low
     - ``ftoi_thin_ph2_switch``: ftoi's XS2 drawn as ``sg13_lv_nmos w=8u l=0.13u``, the slip that
       its comment warns about. model_ftoi's charge per cycle rises with it by 3.5 % at -5 C and
       5.3 % at 95 C at tt, by 4.0 % and 13.2 % at ff, and model_error (the project's row on
       ``model_mc.temp_error_c``, +-2.5 C at every corner) fails.
     - The fault in ``signoff/hoiru.toml``
   * - H1
     - Wake-up and late-fref figures rested on the decks' rshunt, vref was called a gate load,
       and no power-up order was given, yet the core started 100 us late at ss with vref first.
     - low
     - Documents say so.
     - Documents
