Design failures
===============

Each entry is a failure seen in simulation, its cause and the fix.

PTAT core loses its gate at ff 85 C
-----------------------------------

*Seen:* the first core, with 32u/2u units for M1 and M2, held V(R) at 56.6 mV at tt 27 C but at
ff 85 C the common gate sat at 22 uV, M1's drain collapsed to 15 mV, Iptat rose to 192 nA and
n_eff read 1.71 (standalone core deck with ideal clocks).

*Cause:* the long-channel sg13_lv nMOS threshold is so low at ff 85 C that a unit sized for
IC1 = 0.01 needs a gate about 60 mV below vss to carry Iptat. The gate cannot go there, so M1 is
over-driven and its drain collapses to balance the mirror.

*Fix:* a smaller W/L (8u/10u). The gate now sits at 61 mV at ff 85 C and 192 mV at ss 0 C.

V(R) of the grounded-bulk pair is not proportional to T
-------------------------------------------------------

*Seen:* a DC pair (M1 and eight M2 units, drains at 0.25 V, currents forced PTAT) gave
V(R) = n_eff VT ln 8 with n_eff falling from 1.053 at 0 C to 1.033 at 85 C for 32u/2u units, a
trimmed error of -4.2 C at 85 C. K = 2 and K = 24 gave the same error, longer L less
(-2.8 C at L = 8 um).

*Cause:* in the kit's PSP model the weak-inversion current of a grounded-bulk device does not fall
exactly as exp(-VS/VT), so n does not drop out as the plan assumed. The error acts as a fixed
offset of about 4 mV in V(R).

*Fix:* the moderate-inversion bend, which raises n_eff with temperature, is used against it.
Sweeping W/L at L = 10 um gave trimmed errors of -0.3 to +0.7 C for 10u/10u and +0.3 to +1.0 C
for 7u/10u at every corner, so the unit is 8u/10u (IC near 0.15, n_eff near 1.11). The plan's
IC1 <= 0.01 rule was dropped for this reason, and Cs2 went from 26 to 24 units to keep the code
in its window.

Integrator gain of 27 to 32 dB
------------------------------

*Seen:* the first amplifier, an sg13_lv nMOS pair with an sg13_lv pMOS mirror, gave 27 dB at tt,
28 dB at ss and 23 dB at ff in the ``integrator_ac`` deck, and a DC sweep showed a 33 mV
systematic offset.

*Cause:* the pMOS diode sat at 0.79 V below vdd, which left the diode-side nMOS with 30 mV of
VDS. With wider pMOS the gain still stopped near 34 dB, because the long sg13_lv nMOS has gm/gds
under 70 in weak inversion (``tables/gmid_sg13_lv_nmos_*.csv``).

*Fix:* an sg13_lv pMOS pair (gm/gds over 400) with an sg13_hv nMOS mirror of L = 4 um. The gain is
now 46 to 49 dB with a phase margin near 90 degrees, and the offset is under 1 mV.

ngspice stops with "timestep too small" in the loop decks
--------------------------------------------------------

*Seen:* 4 to 5 of 20 mismatch samples of ``ptat_settle`` stopped at a random fref edge with
"Timestep too small ... trouble with node pd", and loop decks did the same at fixed instants
(tt 85 C at 71.06 us and ff 85 C at 84.00 us on every rerun), with a timestep of 1.25e-20 s.
``chgtol=1e-16``, ``rshunt=1e12``, ``abstol=1e-13``, ``vntol=1e-5`` and a one-unit reservoir on
each switched supply let the core decks run, but four loop decks still stopped.

*Cause:* a NaN in the PSP devices, not anything at pd. With ngspice's debug output the node is
NaN at the stop, and every one of the 197 PSP devices shows NaN for vds, vgs and ids. The kit's
PSP model has no limiting of its terminal voltages, so one Newton attempt on a step that is too
long for what happens inside it can leave every device at NaN, and every retry starts from there.
pd is only the first node that ngspice checks; driving pd stiffly makes it name fref, then vref,
then pdb. KLU, itl4, trap, ``reltol=1e-4`` and default tolerances only move the stop.

Every stop that we dumped falls 3 to 20 ns after an fref edge, inside the fref nonoverlap. The
step doubles along the ramp of its delay node e and then lands on the snap of the gate that e
drives. With all nodes saved, one failing ``ptat_settle`` sample took steps of 0.1, 0.2, 0.5,
0.9, 1.8, 3.7 and 7.4 ns while e2 fell from 1.05 to 0.49 V, and the next step stopped. A 75 fF
cap on e (which also keeps e, now swinging from -0.5 to 1.75 V at ff 85 C on the channel charge
of its 5 um long drivers, inside the rails) made this worse, 12 of 20 mismatch samples stopped
against 7 of 20 without it, because the smoother ramp lets the step grow further. It was not kept.

*Fix:* two parts. ``benches/edge_steps.spice`` (written by ``scripts/edge_steps.py``) is a
source into 1 MOhm whose PWL has a time point every 1 ns for 80 ns after each fref edge, so
ngspice steps through the nonoverlap in 1 ns steps in every deck that includes it. With it and
ngspice's default tolerances the seven samples of ``ptat_settle`` that had stopped ran to the
end. With 40 ns, one of 20 samples at ss still stopped 48 ns after an edge, and with 80 ns it ran
to the end. So the core decks (``ptat_settle``, ``ptat_start``, ``ptat_late_fref``) use default
tolerances, ``reltol=1e-3`` and the edge steps.

The loop-length decks also cap the transient step at 1 ns (``tran 10n 108u 0 1n``), so no step
jumps far across a ring edge, and keep the tight tolerances. The runs that led there:

- Default tolerances with a 2 ns cap stopped ss 85 C at 84.80 us, and with the 40 ns edge steps
  added they stopped tt 85 C at 20.69 us.
- Tight tolerances with a 2 ns cap (before the edge steps existed) ran tt 27 C, ss 85 C and ff 85 C
  to the end. A 1 ns cap gave the same tt 27 C code to 0.02 LSB and cost a quarter more.
- With the shorter nonoverlap gap (see the supply entry below), default tolerances, the 80 ns edge
  steps and a 2 ns cap ran ff 85 C to the end in 600 s of CPU against 840 s with the tight
  tolerances (codes 2297.03 and 2297.47), but stopped tt 85 C at 42.03 us, 234 ns after an fref
  edge. Without a cap ff 85 C stopped at 43.2 us.
- The supply bench at tt with the tight tolerances, the edge steps and a 2 ns cap stopped at
  249.64 us, 341 ns after an fref edge and so outside the edge steps.
- In the CI run at commit 42b5aa3 (1 ns cap, tight tolerances, edge steps after the fref edges
  and the release), the three decks that run the whole macro at tt 27 C from release (``loop``,
  ``wakeup`` and the trim's 27 C deck) all stopped at 70.29 us, 10 ns before an fref edge. The
  stop is repeatable. The loop deck at tt 27 C run alone with every node saved stopped at the
  same 70.29 us (11 minutes of CPU). Its last steps shrank from 1 ns to 0.44 ns while the vco's
  level-restorer node s2 rose from 0.14 to 0.75 V and fptat fell from 1.19 to 0.88 V through the
  output inverter (xmo1) into the fptat nonoverlap's input gate, so this stop is on a falling
  fptat edge, not on an fref edge. No node was NaN at the last saved point.
- The tt 27 C loop deck rebuilt from the sources and run alone to 72 us stopped at the same
  70.29 us with the tight tolerances and the 1 ns cap (533 s of CPU). With a 0.8 ns cap it ran to
  the end (607 s), as it did with default tolerances and the 1 ns cap (430 s), with 2 fF instead of
  1 fF on s1 and s2 (553 s), and with ``trtol=1`` (674 s). Default tolerances gave the same fPTAT
  period over 41 to 69 us as the tight ones to 1 ppm and the same mean supply current to 0.01 %.
- Without a cap the step grows to the 10 ns of ``tstep``. With default tolerances the deck then
  stopped at 20.25 us, and the dump showed steps of 10 ns while the vco's level-restorer node s1
  rose from 0.04 to 0.42 V and s2 began to fall, so the next step would have carried fptat through
  its whole edge. ``itl4=100`` stopped at the same point, ``gmin=1e-10`` and 2 fF on s1 and s2 at
  24.66 us, ``maxord=1`` at 16.79 us, ``trtol=1`` at 4.72 us (again on an s1 edge) and
  ``cshunt=1e-15`` at 37.50 us.
- In the CI run at commit 08102ba each loop-length deck checked where its transient ended and ran
  once more with a 0.8 ns cap after a stop. Only the three tt 27 C decks stopped (again at
  70.29 us), and their second runs went to the end: code 1932.11, active power 4.14 uW, wake-up
  32 us, and trim errors of +0.53, +0.01 and +0.87 C at 0, 55 and 85 C. ``signoff`` refuses a
  plain deck whose log holds the stop, so the loop and wake-up figures were not judged, while the
  trim, which runs its own decks, passed. The retry was taken out again, so that every deck is
  judged the same way.

- Once the core was drawn and every deck simulated its extraction, the tt 27 C loop and wake-up
  decks ran to the end with the tight tolerances and the 1 ns cap (code 1937.9, wake-up 31 us),
  but the trim's tt 85 C deck stopped at 15.02 us. That deck alone ran to the end with a cap of
  0.5, 0.8, 0.9 or 1.2 ns and the tight tolerances, and with default tolerances and the 1 ns cap,
  with fPTAT over 40 to 104 us within 0.015 % across the five runs.

So the stops that remain fall on the edges of the vco's level restorer and output buffer, and the
1 ns cap only makes them rare, and which deck stops moves with any change of the circuit. The
loop-length decks now use ngspice's default tolerances with the 1 ns cap, which cost about a
fifth less CPU time than the tight ones. In the CI run at e0b0523 every loop-length deck ran to
the end with them. The cause inside the model's evaluation is not fixed.

- After the spine order of the drawn core changed (see the supply entry below), the stepped
  supply deck stopped at all three corners with the 1 ns cap (155.54 us at tt, 284.80 us at ss,
  275.80 us at ff) and at tt and ff again with a 0.5 ns cap (143.30 and 142.31 us), and the
  wake-up deck at ss stopped at 38.79 us. The other loop-length decks run on it (the loop at 27
  and 85 C at each corner, the wake-up at tt and ff, and the dropout deck at tt) ran to the end. Every stop of the stepped supply deck fell while the supply was off its nominal
  value, none in its first 105 us. The wake-up deck at ss ran to the end with a 0.8 ns cap
  (26 us) and with a 0.5 ns cap.
- The tt 27 C loop deck without a cap stopped at 74.44 us, and with a 2 ns cap at 76.55 us and a
  5 ns cap at 23.75 us. With a 1.5 ns cap it ran to the end in 379 s of CPU against 415 s with
  1 ns. Without a cap, ``trtol=1``, ``trtol=3``, ``gmin=1e-10``, ``maxord=1``,
  ``chgtol=1e-12``, ``abstol=1e-10 vntol=1e-5``, 20 fF on s1, on s2 or on both, 50 fF on fptat,
  and 1 fF on every stack node of the vco and the nonoverlaps (a0, b0, p1 to p6, n1 to n6)
  stopped it between 10.48 and 79.77 us.

*Fix, second part:* every loop-length bench now runs its decks itself (``benches/loop_run.py``,
``benches/trim.py`` and ``benches/supply.py`` through ``hoiru/ngspice.py``), so that every deck
is judged the same way. A deck that stops on a step that is too small runs again with half its
step cap, and if it stops again, with one and a half times the cap. The bench prints a line for
each rerun. A deck that stops at all three caps, or fails in any other way, gives no figure.
Half the cap alone was not enough: in the CI run at 80f1401 the dropout deck stopped at
266.80 us with the 1 ns cap and at 151.30 us with 0.5 ns, both on an fref edge, so the row had
no figure. The same deck ran to the end with a 1.2 ns cap (48 us, 1016 s of CPU) and with a
1.5 ns cap (48 us, 928 s). The supply bench no longer steps the supply inside one 289 us
transient. It runs the loop deck at the nominal supply and 0.12 V either side, side by side,
which costs about a tenth more CPU time. The cause inside the model's evaluation is still not
fixed, and it stays in ``signoff/pending``.

Core rings for 29 us after release
----------------------------------

*Seen:* at ss 0 C the first core reached 1 % of its final Iptat only 29 us after pd release, with
a 7 us plateau at -45 % and an overshoot of +29 %.

*Cause:* once the start-up released a1, only M3 (a quarter of M1) pulled down the 5 pF of the
pair's gates, and Cp of 110 units made the remaining ring slow and lightly damped. R also woke
from whatever Cp held in power-down.

*Fix:* M3 is twice M1, the follower is 8u wide and Cp is 60 units. The core now settles in 15 us
at ss 0 C. A pull of R to vss in power-down cut this to 12 us but opened the leak below, so it
was taken out.

Power-down current of 134 nA at ff 85 C
---------------------------------------

*Seen:* the ``pd`` bench read 133.9 nA at ff 85 C 1.32 V against the limit of 100 nA, 127.5 nA of
it in the core (found by a separate review run, then reproduced by the bench).

*Cause:* in power-down vpg is pulled to vdd, and vpg is also the drain of M2's cascode. The low
threshold of the long sg13_lv nMOS let the cascode and the eight M2 units conduct with their gates
at 0 V, and the pull of R to vss closed the path.

*Fix:* the pull on R was removed, so R floats up until M2 is off. The bench now reads 7.9 nA.

vco bench sees one ring edge at ss 0 C 1.32 V, bcs
--------------------------------------------------

*Seen:* the first ``make crossings`` run gave no vco figure at ss_bcs_1p32V_0C. The step at
vref + 0.15 V held one ring edge in its 6.5 us window, where the ring ran near 270 kHz. The same
ring gave 269 kHz at vref + 0.2 V and vref + 0.3 V, so the circuit was working.

*Cause:* each vctl level of the bench lasted 8 us. A 3.7 us period then leaves one or two rising
edges in the window after the 1.5 us settling time, depending on phase.

*Fix:* nine levels of 12 us (vref - 0.3 to vref + 0.3 V, 50 mV apart within 0.1 V of vref), which
hold two full periods down to 190 kHz. The lowest ring frequency seen at any crossing is 249 kHz.

fPTAT rises with the supply by 3.9 to 5.9 %/V
---------------------------------------------

*Seen:* the supply bench read 3.90 %/V at tt, 5.94 %/V at ss and 2.82 %/V at ff, against 2 %/V.
The PTAT generator alone carried nearly all of it. ``ptat_settle`` read Iptat 106.50, 107.01 and
107.38 nA at 1.08, 1.2 and 1.32 V at tt (3.4 %/V), and 4.6 %/V at ss.

*Cause:* we split it with ``ptat_settle`` decks run at 1.08 and 1.32 V outside signoff (tt and
ss), with operating points of the core in which Cs2 and its switches are replaced by their
equivalent resistor, and with ideal switches in place of XSR and XSG. Four terms add up.

- d2 followed vpg through MC2 by 6 mV over the range, and V(R) with it by 1.0 %/V.
- The 0.5 um pMOS cascodes let the unit drains of the copy to y move against those of the mirror
  diode, 0.4 %/V.
- R is a sawtooth. It drops by 27 % when XSR connects the empty Cs2 and then rises at about
  19 mV/us, so the charge per cycle, Cs2 times V(R) when XSR opens, grows with the time between
  the connection and the opening. XSR closes one nonoverlap gap after the fref edge and opens
  at once on the next, and that gap shortened by 4.1 ns from 1.08 to 1.32 V at tt. XSR's own
  resistance moved the connection by another 2 ns. Together about 1.3 %/V.
- At the end of phr1, Cs2 still lagged R through XSR's resistance, 0.7 %/V in the charge per
  volt at the opening.

The channel charge of the switches is not a term as long as XSR and XSG are equal. Each leaves
half of it on Cs2, XSG adding to the charge drawn from R and XSR taking from it, about 1.2 %/V
for each um of width. Half-size dummy switches on phr1b and phr2b changed nothing, as expected
when both cancel, and were not kept.

*Attempts:* core figures are Iptat from those decks, from 1.08 to 1.32 V.

1. MC2b stacked on MC2 with its gate on a new bias vbc2, and 1 um long pMOS cascodes: tt 3.43
   to 2.35 %/V, ss 4.57 to 3.21 %/V. V(R) now moves 0.35 %/V.
2. XSR and XSG both 4 um wide: tt 2.03 %/V, ss 2.46 %/V. A 4 um XSR with a 1 um XSG read
   -1.5 %/V, and 0.3 um switches read 9.5 %/V at ss, because Cs2 no longer settles at 1.08 V.
3. The delay devices of the nonoverlap 1.5 um long instead of 5 um, so the gap is 2.3 to 4.5 ns
   at tt and ss and moves 1.4 ns over the supply range: tt 1.62 %/V, ss 1.92 %/V, ff 1.85 %/V.
   The core settles in 17 us at every corner.

The supply bench then read 2.39 %/V at ss (472.45, 473.81 and 474.46 kHz), now with the low side
much the larger. At ss, 27 C and 1.08 V the integrator's tail pMOS kept only 0.08 V, and its current
fell 18 % from 1.2 to 1.08 V, which raised the residue on y by about 1 mV.

4. The integrator's input pair 80 um wide in eight fingers instead of 20 um, deeper in weak
   inversion, so the tail node sits 50 mV lower and the tail current falls 8 %: supply bench ss
   1.89 %/V (473.38, 474.45 and 475.05 kHz), ff 1.32 %/V. Phase margin 90 deg and DC gain 48.5
   to 51.6 dB at the three corners.

*Fix:* all four are kept. What is left in the core is mostly the sawtooth on R, which a larger Cp
would flatten at the cost of settling time. The loop's figure at every corner is the supply
bench's in CI, and the README's results table carries it. The stretch figure of 0.8 %/V is not
met at any corner.

Core restarts late after a long fref absence at ff 85 C
-------------------------------------------------------

*Seen:* with the supply fixes above, ``ptat_late_fref`` read 21 us at ff 85 C 1.32 V against
20 us, and 16 us at tt and 15 us at ss. At the first fref edge s stood at 0.90 V, so the injectors
were off, and Iptat was 0.69 % of its final value. With the pMOS cascodes at 8u/1u instead of
16u/1u, s stood at 0.80 V and Iptat at 0.47 %, and the figure stayed at 21 us.

*Cause:* s is charged by a one-unit copy of Iptat and was reset only in power-down. With fref
absent nothing drains R, so the core's current charges Cp, R floats up (0.31 V at ff 85 C) and
Iptat decays. The copy keeps adding charge to s all the while, and at ff 85 C s rose to 0.90 V
in the 200 us, which leaves the injectors 0.42 V of VSG. As they faded, M1 sank more than the
mirror fed it, because its 8u/10u unit still passes about 18 nA at ff 85 C with its gate at 0 V.
a1 and g fell to 0 V about 40 us before the edge, and vbc decayed to 0.10 V. When fref returned
the core could restart only from M2. Cs2 took six cycles to pump R down to 45 mV, Iptat then
grew for eight cycles on a current too small to lift vbc quickly, overshot to 132.6 nA (+14 %)
and came within 1 % at 21 us. At tt and ss g stayed at 0.18 and 0.22 V through the absence and
s reached only 0.28 and 0.12 V, so the injectors were still on when fref returned.

*Fix:* XMR, a 3u/1u sg13_hv nMOS from s to vss with its gate on R, re-arms the start-up. While
fref runs R stays under 0.1 V and XMR takes tens of pA from the copy into s. With R floating at
0.3 V at ff 85 C it sinks about 4.5 nA, several times the decayed copy, so s stays near 0 V and
the injectors hold the core as they do after a power-down release. At tt and ss it passes far
less, and it is not needed there. In power-down s is held at 0 V, so XMR carries nothing. Note
that the injectors now stay on through a long absence at ff, as they already did at tt and ss.

Five sizes were tried. Their current is far too small to move anything during the supply ramp
of ``ptat_start``, so we read the stops below as the model's NaN, set off by a small change of
capacitance on R and s. The two sizes of equal gate area stopped at the same instant.

1. 2u/1u: ``ptat_late_fref`` read 17, 16 and 15 us at ff, tt and ss with s at 1 mV at the ff
   edge, ``ptat_settle`` read 17 us on all 20 samples at ss, and ``ptat_start`` read 0 us at ss
   and ff. At tt, however, ``ptat_start`` stopped 49.40 us into the ramp (at 0.59 V, 100 ns
   after an fref edge), before the core had started and with XMR off. The unchanged core ran
   the same deck to the end.
2. 2u/2u and 4u/1u: ``ptat_start`` read 0 us at tt and ss and stopped at ff, 81.80 us into the
   ramp and 2.4 ns after an fref edge. 2u/2u read the same ``ptat_late_fref`` and ``ptat_settle``
   figures as 2u/1u.
3. 3u/1u: sample 14 of ``ptat_settle`` at ss stopped at 1.007 us, just after the release, and
   the other 19 read 17 us. 1.5u/1u ran ``ptat_start`` at ff to the end and was not run further.

3u/1u is kept. The edge steps now also step through the 80 ns after the pd release, and with
them ``signoff sim`` ran all 20 samples of ``ptat_settle`` at ss (17 us on every one), and
``ptat_start`` and ``ptat_late_fref`` at tt, ss and ff, to the end.

With 3u/1u, from those ``signoff sim`` runs and from decks with the same header run outside
signoff (the supply points of ``ptat_settle``):

=======================================  =========  =========  =========
Figure                                   tt 27 C    ss 0 C     ff 85 C
=======================================  =========  =========  =========
``ptat_late_fref`` settle_us             16         15         17
s at the first fref edge (V)             0.249      0.133      0.001
``ptat_start`` start_us                  0          0          0
``ptat_start`` half_supply_v             0.756      0.891      0.510
``ptat_settle`` settle_us                17         17         17
Iptat at 1.08 V (nA)                     107.808    108.294
Iptat at 1.2 V (nA)                      108.053    108.593
Iptat at 1.32 V (nA)                     108.228    108.793
=======================================  =========  =========  =========

At ss Iptat moved by 1 pA at either supply against the core without XMR (108.295 and
108.794 nA), so XMR adds nothing to the supply sensitivity.

The vco bench gave no figure at any crossing
--------------------------------------------

*Seen:* after the steps went to 12 us, every crossing run of ``vco`` stopped in its
post-processing with "record 0 to 0.00013 s does not cover 2.2e-05 to 0.00013 s".

*Cause:* the last window ended exactly where the transient did, and its end, summed from the
step times, rounded past the last time point.

*Fix:* the run and the last vctl level go on to 131 us.

The start-up fault is not caught
--------------------------------

*Seen:* in the CI run at 08102ba the planted fault ``dead_startup`` (the injectors' gates on
vddc) gave 44 us at ss, which fails the start-up row, and 0 us at tt, where the core starts on
leakage. At ff 85 C the patched ``ptat_start`` stopped on the PSP NaN at 81.80 us, so the row
gave an error at ff, and ``signoff`` counts an error as no catch.

*Cause:* not found yet. The patched deck stopped at the same 81.8024 us with no step cap and
with a 1 ns cap, where the supply ramp is at 1.08 V and the core without its start-up sits at zero
current with its nodes set by leakage. With a 2 ns cap it ran to the end and read 0 us at ff, as
at tt, so once the stop is cured the fault is still caught at ss only.

*Fix:* ``ptat_start`` caps its step at 2 ns. With the cap the unpatched deck read the same
figures at all three corners (0 us, half Iptat at 0.756, 0.891 and 0.510 V) on the schematic. Once
the core was drawn, the fault patches the layout script as well as the schematic, so that the
extraction still matches, and the patched deck on the extraction read 0, 44 and 0 us at tt, ss
and ff with every run to its end (``signoff sim`` runs on the tree that drew the core).

The drawn Cs2 is larger than its units
--------------------------------------

*Seen:* on the first extraction of the drawn core, ``ptat_settle`` at tt read Iptat 113.22 nA
against 107.93 nA on the schematic, 4.9 % more. The code at 27 C would have gone from about 1932
to about 2027, over the limit of 1995.

*Cause:* Magic extracts 115 fF from cs2 to vss, nearly all of it between each unit's TopMetal1
plate and its own Metal5 bottom plate (area and side overlap outside the cap_cmim model), about
4.8 fF on each 73.5 fF unit. The charge that Cs2 takes from R each cycle grows with it.

*Fix:* fewer units, after the next entry. Cs2 is 22 units in the schematic and in the layout, and
the two units left over in the array are dummies.

The drawn core steepened the code against temperature
-----------------------------------------------------

*Seen:* with 23 units the drawn core gave the right code at 27 C (loop at tt, 1937.9), but the
trim's codes at tt were 1760.7, 1937.5, 2125.4 and 2332.4 at 0, 27, 55 and 85 C, so the error
after the trim reached +3.19 C at tt, +3.59 C at ss and +3.03 C at ff at 85 C, against 2.5 C
(``signoff sim`` of the trim at every corner). On the schematic it had been at most +1.44 C.

*Cause:* about 28 fF from cs2 to nets that move in each cycle: 4.1 fF to phr1, 1.0 fF to phr2,
4.0 fF to r, 9.4 fF to a1 (their spines were neighbours) and 8.5 fF to s (neighbouring tracks
under the capacitor array). Such a cap takes a fixed charge each cycle, nearly independent of
temperature, while Cs2 V(R) grows with it, so the deficit is largest when cold. With the
extracted netlist edited outside signoff, the Iptat ratio between 85 C and 27 C at tt was 1.1978
with no wiring caps, 1.1984 with only the 114 fF from cs2 to vss, and 1.2053 with only the cs2
caps to the other nets.

*Fix:* the layout keeps cs2 beside static nets only: its spine sits between the vdd and vss
spines, its track in the switch row is the lowest, with vss next to it, and under the capacitor
array it has vss on one side. Its caps to phr1, phr2 and r are now under 1.2 fF each, and the
ratio is 1.1963, as on the schematic (1.1972). That removed the deficit, so Iptat at 27 C rose
5 % again, and Cs2 went from 23 to 22 units: ``ptat_settle`` reads 108.66 nA at tt 27 C
(``signoff sim`` runs on the drawn core).

The drawn core raised the supply sensitivity
--------------------------------------------

*Seen:* in the CI run at e0b0523, on the drawn and extracted core, the supply bench read 1.95 %/V
at tt, 2.58 %/V at ss and 1.95 %/V at ff, against 2 %/V (1.20, 1.91 and 1.32 %/V on the
schematic). ``ptat_settle`` at ss 0 C alone moved Iptat by +1.81 %/V between 1.08 and 1.32 V on
the schematic with 22 units and by +2.73 %/V on the extraction. The first drawn core, with 4.1 fF
from cs2 to phr1 and 1.0 fF to phr2, had moved it by -0.89 %/V.

*Cause:* found in part. A wiring cap from cs2 to a switch gate takes a charge each cycle that
scales with the clock swing, and so with the supply. XSR and XSG are equal so that their own
channel charges cancel, but the drawn wiring gives cs2 0.66 fF to phr1 and 1.12 fF to phr2, and
the difference makes Iptat rise with the supply. With XSR and XSG swapped in their row the caps
were 0.61 and 1.21 fF, so the excess on phr2 does not come from the row. It comes from the spines:
they are in alphabetical order, so the phr2 spine was two pitches from the cs2 spine (phr2, vdd,
cs2) and the phr1 spine three.
A second term is the settling of Cs2 to R through XSR at the end of phr1, which slows as the
supply falls, and more so with the drawn Cs2 and its wiring.

*Fix:* three attempts on the drawn core, each read with the supply bench at the three corners
(``signoff sim``, 27 C, 1.08, 1.2 and 1.32 V).

1. cs2 routed beside static nets only (the CI run at e0b0523, with the supply stepped inside one
   transient): 1.95, 2.58 and 1.95 %/V at tt, ss and ff.
2. The spines reordered to phr1, phr2, pd, pdb, the four current outputs, vdd, cs2, vss, vddc
   and then the inner nets. cs2 then has 0.65 fF to phr1 and 0.62 fF to phr2. 1.44, 2.33 and
   1.70 %/V. At ss the low side carried it (469.06, 470.37 and 471.02 kHz), and the core alone
   at ss 27 C (``ptat_settle``) moved Iptat by -0.29 % from 1.2 to 1.08 V against -0.19 % on
   the schematic, nearly all of it in the charge per cycle (Iptat over V(R)), while y's residue
   at the end of ph1 added 0.05 %.
3. XSR and XSG widened from 4 to 8 um, so Cs2, now 9 % larger with its fringe and wiring, settles
   to R sooner at the end of phr1 at a low supply. The core alone then moved -0.26 % at 1.08 V.
   1.30, 1.97 and 1.96 %/V, so the row is met at every corner, with little margin at ss and ff.
   fPTAT at tt 27 C rose from 471.4 to 474.5 kHz with the larger channel charge.

All three are kept. The layout has no DRC errors and matches in LVS with each.

The dropout's final window took in the recovery
-----------------------------------------------

*Seen:* in the CI run at e0b0523 ``loop_fref_dropout`` at tt gave no figure, because its final
window after fref returned was refused: its halves read 473.24 and 474.22 kHz, 0.2 % apart,
against the 0.1 % that ``settled_frequency`` accepts. On the schematic the row read 41 us.

*Cause:* the final window opened too early. While fref is away the switched-capacitor resistor
stops, the core's current decays, and the ring stops with it. After fref returns the ring restarts
only about 31 us later (at 179 us for the edge at 148.3 us) and the loop settles about 16 us after
that, so the window that opened 40 us after the first edge took in the end of the recovery. The
per-cycle fPTAT from the CI run shows 461.6 and 469.2 kHz at the start of the window and then a
ripple of 0.2 % peak to peak around 474.1 kHz. A window opened 2 us later read halves 0.08 %
apart.

*Fix:* the final window opens 60 us after the first fref edge, past the 50 us limit, so a
recovery anywhere up to the limit stays out of it, and the deck runs to 276 us. ``signoff sim``
of ``loop_fref_dropout`` at tt on the drawn core with the new spine order read 47 us (final
471.36 kHz, 471.41 kHz before the gap).

CI takes more than its 100 CPU-minutes
--------------------------------------

*Seen:* the CI run at d7e4553 took 398 CPU-minutes and 93 minutes of wall time on 8 cores. On a
2-core machine it would run past the 120 minutes that CI allows.

*Cause:* three things, found by timing single decks on this machine.

- About 28 loop-length decks ran, but several were the same deck. The trim's 27 C deck, the
  supply bench's nominal deck, the loop bench at 27 C and the wake-up bench at tt all simulate
  the same circuit at the same setting (their records in the CI run at d7e4553 give the same
  code to the last digit), and so do the loop and wake-up decks at ff 85 C.
- The edge steps made each loop-length deck half again as long as it needed to be. Each of
  their time points is a breakpoint, and after a breakpoint ngspice cuts its next step to a
  tenth of the distance to the next one, here 0.1 ns. In the record of the trim's tt 27 C deck
  80 000 of the 172 000 time points fall in the 100 ns after an fref edge. A 20 us stretch of that
  deck took 88.9 s of CPU with the edge steps and the 1 ns cap and 57.0 s with the cap alone.
  ``trtol=20``, ``method=trap`` and ``reltol=2e-3`` each changed it by under 5 %.
- ``ptat_late_fref`` ran the edge steps through the 200 us in which fref is away and nothing
  switches: 271 s of CPU for its 245 us.

*Fix:*

- A loop-length deck runs once for all benches of a signoff run (``run_shared`` in
  ``hoiru/ngspice.py``). Its folder is named by what it simulates: the deck's statements with the
  files it includes read in place of their paths, without the title, comments and record names.
  Every bench that needs it takes a copy of its logs and record. The wake-up bench reads the
  loop deck's record, so ``benches/wakeup.sp`` is gone. 21 loop decks and the dropout deck are
  left, about 2540 us of whole-macro transient against 3300 us.
- The loop-length decks keep the 1 ns cap and drop the edge steps. Run whole without them, the
  loop decks at tt 27 C, tt 85 C, ss 85 C 1.08 V and ff 85 C 1.32 V all ran to the end (the last
  one had stopped at 17.44 us with the edge steps in the CI run at d7e4553), in 330 to 339 s of
  CPU each with eight runs on the eight cores. The codes moved by +0.54, +0.46, -0.92 and -1.81
  (the last against the 0.5 ns rerun of the CI run), which is 0.3 C at most at 85 C. Without a
  cap the same four decks stopped between 4.6 and 46 us, and a 2 ns cap (227 s) moved the tt 27 C
  code by +1.2.
- The edge steps also made the loop decks less accurate, not more. The supply bench at tt read
  1.30 %/V with them in the CI run at d7e4553 (fPTAT 473.733, 474.453 and 475.191 kHz at 1.08,
  1.2 and 1.32 V). Without them it read 1.78 %/V (473.57, 474.58 and 475.09 kHz). With
  ``trtol=1``, which holds the truncation error seven times tighter, it read 1.80 %/V without
  the edge steps (473.843, 474.867 and 475.551 kHz) and 1.68 %/V with them (473.856, 474.811 and
  475.466 kHz). So the figure near 1.8 %/V is the one that holds as the steps shrink, and the
  earlier 1.30 %/V (and with it the 1.97 and 1.96 %/V at ss and ff) was off by the time
  discretisation of the fref edges. The supply figures of the next CI run use the decks without
  edge steps.
- The edge steps of ``ptat_late_fref`` start 200 us after the release
  (``benches/edge_steps_late.spice``, from the same script). At tt the deck took 82 s of CPU, and
  its figures were the same to the fourth digit.

Not enough: the CI run at 8c7dacb, with the model, logic and flow added, took 190 CPU-minutes
and 40 minutes of wall time on 8 cores (398 and 93 before), and the budget stays open in
``signoff/pending``. By the times of single decks run alone, the core-level decks cost about 50
CPU-minutes, nearly all of it the 20 mismatch samples of ``ptat_settle`` (53 s each at ss) and
``ptat_start`` with its start-up fault (247 s at each corner).

Loop decks started near lock saved no time
------------------------------------------

*Seen:* a loop deck at tt 27 C that started from an operating point with R held at
n_eff VT ln 8 (n_eff 1.11) and y, vctl and the held vctl at vref, and pd low from the start, ran
its ring at 604 kHz over the first 8 fREF cycles, 27 % over the lock at 474.6 kHz. Its 64-cycle
window first had halves within 0.1 % when it opened 26 us after the start, with a code of
1945.11 against 1943.9 from the release deck, and it read 1944.17 from 34 us. The release deck's
window passes the same test from 32 us. The deck cost 332 s of CPU for 100 us, as much per us as
the release deck.

*Cause:* the ring runs 27 % fast with the held vctl at vref at tt, and the held vctl settles 17 mV
higher. So the loop still has to pull the ring in over about 30 us, and a start at the
equations' lock point saves nothing. A window that opens once its halves agree within 0.1 % can
still sit 0.06 % off the settled code, which is 0.5 %/V in the supply figure.

*Fix:* none kept. Every loop deck runs from the release, and the window opens 40 us after it.

Reruns at half the step cap doubled the cost of a stopped deck
--------------------------------------------------------------

*Seen:* in a ``loop`` run at tt with the drawn core as it stood then, two of six decks
(27 C at 1.2 and 1.32 V) stopped on the NaN at 74.3 and 81.0 us with the 1 ns cap and ran again
at 0.5 ns. The bench took 61.6 CPU-minutes against about 46 without the stops, and its supply
figure compared decks at 0.5 and 1 ns.

*Cause:* the stop is deterministic for one deck and one cap, and half the cap is twice the time
points. The cap also moves the code: the stopped 27 C deck read 1816.12 at 0.9 ns, 1815.37 at
1.1 ns and 1817.03 at 0.5 ns, about 2.8 codes (0.15 %) for each ns of cap, which is as large as
the supply figure's own differences.

*Fix:* a stopped deck runs again at 0.9 and then 1.1 times its cap (6.1 and 5.3 CPU-minutes for
that deck, both to the end), and at half the cap only after both. The three supply decks then
run again where needed so that all three end with the same cap (``equal_caps`` in
``hoiru/ngspice.py``).

Core decks without their fref edge steps stopped on the NaN
-----------------------------------------------------------

*Seen:* with only the release steps, ``ptat_settle`` at ss took 25 s of CPU against 56 s with
the fref edge steps, with the same settling time and Iptat within 0.005 %. In a ``signoff sim``
run of the core benches, however, sample 20 of ``ptat_settle`` at ss stopped at 15.80 us and
``ptat_start`` stopped at 8.3 us at tt, ss and ff.

*Cause:* the PSP NaN of the loop decks (entry above): a step that runs across an fref edge.

*Fix:* the core decks keep the fref edge steps. A 2 ns cap in their place took 43 s.

The supply figures were inside the time discretisation error
------------------------------------------------------------

*Seen:* without the edge steps in the loop decks (see the entry above) the supply bench read
1.78 %/V at tt, 2.34 %/V at ss (472.07, 473.39 and 473.97 kHz) and 1.53 %/V at ff, against
1.30, 1.97 and 1.96 %/V in the CI run at d7e4553, so the row is missed at ss.

*Cause:* the edge steps' 0.1 ns steps after every fref edge integrate the switched-capacitor
charge differently from the truncation-controlled steps elsewhere, and the difference moved
fPTAT by up to 0.08 % from deck to deck. With ``trtol=1`` the ss decks read 472.284, 473.551 and
474.416 kHz, 2.23 %/V, and the tt decks 1.80 %/V without the edge steps and 1.68 %/V with them
(entry above). So the row was never met at ss. The low side carries it: fPTAT falls 0.28 % from
1.2 to 1.08 V against a 0.12 % rise to 1.32 V, and the core alone (``ptat_settle`` at ss 27 C,
20 mismatch samples) lowers Iptat by about 0.3 % at 1.08 V.

*Fix:* the three attempts on the core are recorded in the supply entry above; the row was met
at last by balancing the switches' charges (the entry "The switches' charges set the supply
figure" below).

The integrator's tail left saturation at 1.08 V
-----------------------------------------------

*Seen:* at ss 27 C the loop's fPTAT read 472.073, 473.389 and 473.968 kHz at 1.08, 1.2 and
1.32 V, 2.32 %/V on the low step and 1.02 %/V on the high one. y at the end of ph1 sat 4.885,
4.550 and 4.378 mV above vref.

*Cause:* between packets the amplifier sinks Iptat through Cint, so y sits Iptat/gm above vref
when Cs1 samples it. The tail XPT kept 0.127 V against its 0.140 V saturation voltage at 1.08 V
and its current fell 8.5 % from 1.2 V, which moved the plateau and added 0.46 %/V (low step) and
0.24 %/V (high step) to fPTAT. Three slips came up on the way: a single 32 um tail finger copied
its 1 um reference only 10 times (its threshold differs by 64 mV), the doubled tail left XM1 in
triode behind the 4u/4u mirror, and with the pair's wells on vdd the offset moved 118 uV on the
low step.

*Fix:* XPB shares vcut with the tail and sees the tail's own VDS through XMR, a replica finger of
the input pair; self-cascodes hold the nMOS copies; the tail is 32 fingers of 1 um (3.8 uA); the
pair is 160 um in 16 fingers with its wells on the tail; the mirror is 8u/4u. The plateau now
reads 2.829, 2.809 and 2.799 mV at ss 27 C, and the loop at tt 475.427, 476.206 and 476.542 kHz
(1.36 %/V against 1.78). Phase margin 86.8 to 87.7 degrees, power-down current 6.83 nA at ff
85 C, active power 6.43 uW at tt. The DC gain at ff is 43.7 dB, under the plan's 46 dB; 16u/8u
mirrors gained 1 dB for 9 degrees of margin and were not kept.

Where the rest of the supply figure comes from at ss
----------------------------------------------------

Split at ss 27 C on the core drawn before the clock shields, in %/V of fPTAT, from block decks
at 1.08, 1.2 and 1.32 V (low step, high step):

- the core's copy into y in the loop: +2.63, +1.26. Of this the clocks' supply carries +2.00 and
  +1.48 (core at 1.2 V, nonoverlap on its own supply) and the core's own supply +0.48 and
  +0.34. With ideal clocks the swing alone gives +1.38 and +1.01, through the channel charge of
  XSR and XSG and the coupling of phr1 to r, and the nonoverlap gap alone (5.8, 4.2 and 3.2 ns at
  1.08, 1.2 and 1.32 V) +0.43 on the low step.
- ftoi, the charge Cs1 takes with y held at vref: -0.59, -0.60 (249.198, 249.374, 249.554 fC).
- the integrator's plateau: +0.46, +0.24 before the fix above.
- the rest (the ring and vctl through the finite gain, and the step cap): -0.18, +0.12.

Every device of the loop is in saturation at ss 1.08 V but the core's 1u/10u mirror units (VDS
0.099 V against 0.124 V, matched within each group of five) and, before the fix above, XPT. The
core alone reads 0.5 %/V more on the high step than its copy measured inside the loop, and the
cause was not found. The clock terms are left: a clock swing held independent of the supply
needs a reference port on the nonoverlap, and a Cs2 split into halves on alternate phases needs
the core and its layout redrawn. ftoi works against the core and is left until those are gone.

The switches' charges set the supply figure
-------------------------------------------

*Seen:* on the redrawn core (Cs2 on joined plates with 43 fF of wiring, the clocks between vss
shields), ``ptat_settle`` at ss 27 C on the extraction read Iptat 117.10, 117.47 and 117.68 nA at
1.08, 1.2 and 1.32 V: +2.62 %/V on the low step and +1.43 %/V on the high one, while n_eff moved
only from 1.1268 to 1.1270. With the ftoi and residue terms of the entry above, the loop would
read about 1.9 %/V at ss.

*Cause:* the charge that Cs2 takes from R each cycle carries a part of each switch's channel and
overlap charge, which grows with the clock swing and so with the supply. XSR and XSG act on it
with opposite signs but do not cancel at equal widths. Widths changed in the extracted netlist of
that run (``ptat_settle`` at ss 27 C, the same deck at three supplies, the junction areas left as
drawn) show that XSG's term is the larger:

=============  =========================  ===========  ===========
XSG / XSR      Iptat at 1.08, 1.2, 1.32 V  low step     high step
=============  =========================  ===========  ===========
16 / 8 um      not kept                   +6.97 %/V    +5.18 %/V
12 / 8 um      not kept                   +5.08 %/V    +3.40 %/V
8 / 8 um       117.10, 117.47, 117.68 nA  +2.62 %/V    +1.43 %/V
6 / 8 um       116.04, 116.20, 116.22 nA  +1.19 %/V    +0.11 %/V
5 / 8 um       115.50, 115.56, 115.47 nA  +0.43 %/V    -0.61 %/V
4 / 8 um       114.95, 114.90, 114.72 nA  -0.37 %/V    -1.35 %/V
6 / 10 um      115.32, 115.28, 115.11 nA  -0.27 %/V    -1.26 %/V
8 / 12 um      115.65, 115.63, 115.46 nA  -0.18 %/V    -1.25 %/V
=============  =========================  ===========  ===========

The low step stays about 1.1 %/V above the high one at every width, the headroom term of the
entry above. The loop adds about -0.7 %/V on the low step (ftoi and the rest) and -0.5 %/V on the
high one, so 6 um was chosen to leave the loop's two steps near +0.5 and -0.4 %/V.

*Fix:* XSG is 6 um in the schematic and the layout, XSR stays 8 um. The layout has no DRC errors
and matches in LVS (``signoff run signoff/ptat_core.toml``: SIGNOFF PASS). ``signoff sim`` of
``loop`` at ss on the extraction read fPTAT 463.972, 464.438 and 464.407 kHz at 1.08, 1.2 and
1.32 V, 0.84 %/V, with the code at 27 C 1902.3 and the temperature error 0 to +1.99 C (at 85 C).
The CI run of the sources of c373052 read 0.91 %/V at tt (462.18, 462.31 and 461.81 kHz) and 0.57 %/V at ff.
The stretch figure of 0.8 %/V is not reached by this width alone: at ss the low step (+0.84 %/V)
asks for a narrower XSG, and at tt the high step (-0.91 %/V) for a wider one.

The half-unit Cs delays the start-up on a slow ramp at ss
---------------------------------------------------------

*Seen:* in the CI run of the sources of c373052 ``ptat_start`` read 15 us at ss 0 C 1.08 V, with Iptat reaching
half its final value only at the end of the 100 us ramp (1 us at tt and ff). The core as drawn
before the redraw read 5 us at ss, half at 1.019 V, and the redrawn core with XSG still at 8 um 15 us,
so the redraw moved it and the switch did not.

*Cause:* during the ramp s rose with the supply, to 0.38 V at 1.026 V in a rerun of that deck
with s saved, so the injectors saw only about 0.65 V of VSG and lifted a1 late. The injectors'
gates and the copy's drain to its n-well both tie s to the supply; which carries more was not
separated. Cs, now half a unit (7 um by 3.6 um), holds s down against them half as well.

*Fix:* none; the size is kept as the better balance. In the extracted netlist of that run, with
Cs's length changed (``ptat_start`` and ``ptat_settle`` at ss 0 C 1.08 V): 3.6 um 15 and 15 us,
5 um 9 and 16 us, 7 um 4 and 17 us. Both rows allow 20 us, so the half unit leaves 5 us on
each.

One loop bench a corner ran CI past its budget
-----------------------------------------------

*Seen:* the CI run of the sources of c373052 on a clean clone took 272 CPU-minutes and 54 min 44 s on 8 cores,
against 130 CPU-minutes and 35 minutes. Read from the process list 27 minutes into the rows, each
loop deck had used about 7.7 CPU-minutes, against about 6 with the cores free. The dropout deck
started only when the loop benches ended and ran nearly alone for 15 minutes.

*Cause:* signoff counts a ``loop`` bench as one job, and each runs its 6 to 8 decks side by side,
so the three corners' 21 decks shared 8 cores with the core's mismatch samples (a load near 27).
The rows need those decks at 104 to 108 us each with the 1 ns step cap.

*Fix:* four changes, each measured on one bench at one corner.

- Each ``loop`` bench runs a third of the cores' worth of decks at a time (two on 8 cores, one on
  2), not all of them at once. 24 copies of a 15 us loop deck on 8 cores took 51.4 s of CPU each,
  8 copies 39.2 s.
- Every deck but the trim's reference (27 C, 1.2 V) reads its code over 32 fREF cycles from 44 us
  after the release and ends at 80 us, not 108 us. In a 170 us deck at ss 0 C 1.08 V the loop
  entered 0.01 % of its final fPTAT near 40 us (time constant about 5.5 us). Counted edges over
  32 cycles spread 0.02 % from window to window at tt 27 C (0.006 % over 64), because the ring's
  edges wobble in step with fREF and a count takes the wobble at both ends in full; a straight line
  fitted to the edge times spread 0.003 % over 32 cycles and 0.002 % over 64. Every loop window is
  now read by that fit (``fitted_frequency`` in ``hoiru/frequency.py``), the 64-cycle one of the
  reference deck too. ``loop`` at ss then read code_85c 2279.97, temp_error 0 to 1.92 C, wake-up
  30 us and 0.842 %/V, and at tt code_typ 1893.71, 0 to 1.42 C, 29 us and 0.947 %/V, against
  2280.1, 0 to 1.99 C, 30 us, 0.84 %/V and 1893.6, 29 us, 0.91 %/V in the CI run with counts.
- The dropout deck's final window is 32 cycles, so it ends at 244 us, not 276 us (46 us at tt as
  before).
- The core decks' final window is 24 to 32 us after their origin, not 30 to 42 us, so
  ``ptat_settle`` ends at 34 us, ``ptat_start`` at 134 us and ``ptat_late_fref`` at 235 us. At ss
  0 C the final Iptat moved 0.002 % and the settling time not at all (15 us, ``ptat_start`` 15 us,
  ``ptat_late_fref`` 14 us).

Not enough: the CI run at ad16d84 took 175 CPU-minutes and 32 minutes on 8 cores, and at 3930f68,
with the start-up fault moved (entry below), 164 and 30, against 130 and 35. The budget stayed
open in ``signoff/pending`` (``ci_budget``) until the edge steps were spaced and the loop decks
took a 2 ns cap with ``trtol=3`` (the last two entries): the CI run at a4e67ac took 107.5
CPU-minutes and 18.6 minutes.

The start-up fault cost more CI time than any other check
---------------------------------------------------------

*Seen:* in the CI run at ad16d84 the planted ``dead_startup`` ran ``ptat_start`` at the three
corners after the rows, 3.3 to 3.8 minutes each with little else running, against about 1.3 for
the live core: the dead core crawls through the 134 us deck. Planted on ``core_settle`` instead,
the same patch first gave no figure, because ``ptat_settle`` printed none for a core that never
reached its current (tt, ss) or still moved at the end of its record (ff, where the core starts
late on leakage), and ``signoff`` counts a row without a figure as no catch.

*Cause:* the fault ran on the slow-ramp deck, the longest core deck, and ``ptat_settle`` refused a
dead core where ``ptat_start`` read it as unsettled.

*Fix:* ``ptat_settle`` reads a dead core, or one still moving at the end, as unsettled over its
whole record (33 us), as ``ptat_start`` does, and the fault is planted on ``core_settle`` in
``signoff/ptat_core.toml``. ``signoff run signoff/ptat_core.toml`` then caught it at every corner
in 46 s, 135 s of CPU for the three runs.

A 2 ns step cap and the KLU solver were not kept
------------------------------------------------

*Seen:* 13 loop decks of 80 to 108 us at ss and ff with a 2 ns cap took 2.1 to 2.3 s of CPU a us
against about 3.0 with 1 ns. One of them (ff 55 C 1.2 V) stopped on the NaN at 14.47 us. The ss
codes moved by +0.24, -0.05 and +0.28 (0, 27 and 55 C at 1.2 V) against the 1 ns decks, and the
ff decks read 0.82 %/V against 0.57 %/V in the last CI run (with counted 64-cycle windows; which
of the cap and the window moved it was not separated). With ``.options klu`` a 15 us deck took 17 %
less CPU, but four 80 us decks at ss took 2.5 % less on average (from 9 % less to 6 % more).

*Cause:* the cap bounds the error of the switched-capacitor charge packets as well as the NaN, so
a longer cap moves the supply figure, whose decks differ by 0.1 to 0.3 %. Why KLU gained on the
short deck and not on the long ones was not examined.

*Fix:* none; the loop decks keep the 1 ns cap and the default solver. (Later, against a 0.5 ns
cap, the 1 ns cap turned out no more accurate than 2 ns; see "The 1 ns step cap was no more
accurate than 2 ns" below.)

The nonoverlap bench failed its operating point at ff_wcs_1p08V_85C
--------------------------------------------------------------------

*Seen:* at that crossing the run stopped with "Transient op failed, timestep too small" and every
node at NaN, so ``signoff sim`` kept no nonoverlap figure at any crossing.

*Cause:* pd is low from t = 0, so the operating point has the core running with fref stopped,
phr1 low and XSR open. R then sees only leakage and the core floats to a near-zero current (R at
0.246 V at ff 85 C). At every 85 C crossing gmin and source stepping failed and only the
transient operating point converged, along a path that depends on the capacitances. With wcs
caps it ended on the PSP NaN.

*Fix:* ``.ic v(xcore.r)=0`` in ``benches/nonoverlap.sp`` holds R at 0 V for the operating point.
Dynamic gmin stepping then converges at all six crossings, and no gap moved by more than 0.7 ps
against the same extracted core without the line.

The vco bench stopped on the NaN at ss_1p32V_0C
-----------------------------------------------

*Seen:* "Timestep too small; time = 70.8015 us" at ss 0 C 1.32 V, the same instant in a rerun.

*Cause:* the deck had no step cap. Past the fref fall at 70.800 us the steps grew from 0.04 to
0.67 ns, and the next one would have carried fref across the trip point of both nonoverlap
inputs while the ring was in the middle of a slow edge.

*Fix:* ``tran 10n 131u 0 1n``. The run reaches the end at ss_1p32V_0C, and at ss_bcs_1p32V_0C
the figures moved by at most 0.16 % and the vctl offset by 0.46 mV.

Routing of the counter took 20 iterations on the platform's tracks
------------------------------------------------------------------

*Seen:* with the ihp-sg13g2 platform's own track file and a layer adjustment of 0.05, detailed
routing of hoiru_counter started at 123 violations and needed 20 iterations, with one violation
left from the fourth to the nineteenth. The flow took 168 s of wall time.

*Cause:* the platform's tracks miss the standard cells' pin grid.

*Fix:* ``flow/hoiru_counter/make_tracks.tcl`` sets pitches of 0.48 um in x and 0.42 um in y on
Metal1 to Metal5, and ``fastroute.tcl`` a layer adjustment of 0.3. Routing then starts at 37
violations and ends clean in four iterations, and the flow takes 68 to 83 s.

The flow's timing could read infinite slack
-------------------------------------------

*Seen:* an openroad session that had not read the SDC printed ``worst slack max INF``, which
Python reads as infinity and which would pass a lower limit of 0 ns.

*Fix:* ``benches/flow.py`` refuses a slack that is not finite, and a corner with nets that have
no parasitics. It also reads the antenna and unrouted-net counts from lines that its own session
prints on the final layout, because a clean run leaves the detailed-route DRC report and the
antenna log empty.

The logic bench cannot see a one-flop gate synchroniser
-------------------------------------------------------

*Seen:* with the gate synchroniser cut to one flip-flop, the logic bench still read no failure.

*Cause:* in Icarus both ends of the gate move by the same clk_ptat edge, so the count is the same,
and a simulator without metastability cannot show what the second flop is for.

*Fix:* the planted logic fault is a different slip that the bench does catch: valid no longer
cleared for a count outside 1000 to 4094 (``tests/faults/logic_valid_set_only.patch``, nine
failures). The synchroniser's depth is held by review of the RTL only.

The core decks spent most of their time points in the edge steps
----------------------------------------------------------------

*Seen:* ``signoff sim signoff/hoiru.toml ptat_settle --corner ss_1p08V_0C`` (20 mismatch samples
of 34 us) took 812 s of CPU at 78de697. Sample 1 had 28253 time points: about 370 in the
80 ns after each fref edge and about 90 in the rest of each 1 us cycle.

*Cause:* each corner of the edge-step PWL is a breakpoint, and ngspice's first step after a
breakpoint is a tenth of the spacing to the next one, after which each step may at most double.
With 1 ns between corners that is about 4.6 points in each ns, where one step of 1 ns was meant.

*Fix:* corners every 2 ns over the same 80 ns (``scripts/edge_steps.py``): steps of 0.2, 0.4, 0.8
and 0.6 ns, at 4 points for each 2 ns. The same bench then took 528 s of CPU, every sample
settled in 15 us as before, and Iptat read 102.97 to 108.23 nA against 102.98 to 108.27 nA.

Corners every 2.5 ns (steps up to 1 ns) were tried first: that bench took 485 s with the same
settling, and ``ptat_start`` and ``ptat_late_fref`` at ss took 168 s against 250 s with the same
start-up (15 us) and late-fref (14 us) figures, but in the CI run at b8c6d30 ``ptat_start`` at ff
stopped on the NaN at 99.803 us, 3 ns after an fref edge, so startup had no figure and hoiru
ended SIGNOFF FAIL. That deck run alone stopped at the same instant with 2.5 ns, and ran to the
end with 2 ns (135 s of CPU), with 1 ns for the first 10 ns and 2.5 ns after (136 s) and with
the 1 ns corners of before (193 s).

The 1 ns step cap was no more accurate than 2 ns
------------------------------------------------

*Seen:* the three supply decks of the loop (27 C at 1.08, 1.2 and 1.32 V) from the CI run at
3930f68, at ss and ff, were run again alone with other step settings. Against a 0.5 ns cap, whose
ff 1.08 V deck had a mean fPTAT period over 34 to 58 us within 0.006 % of a 0.25 ns cap's, fPTAT
over the bench's own windows was off by:

- 1 ns cap (the decks of that CI run): -0.020, +0.001 and -0.036 % at ss, -0.055, -0.089 and
  -0.042 % at ff;
- 2 ns cap: -0.067, +0.001 and -0.004 % at ss, -0.010, 0.000 and -0.020 % at ff;
- 2 ns cap with the 2.5 ns edge steps (ff only): +0.009, +0.004 and -0.104 %;
- 2 ns cap with ``trtol=3``: +0.003, +0.033 and +0.018 % at ss, +0.013, -0.006 and +0.025 % at ff.

At 1.08 V alone, ``trtol=1`` with a 2 ns cap read +0.006 % (ss) and +0.020 % (ff), with 3 ns
+0.008 and +0.016 %, with 5 ns it stopped on the NaN at 45.44 us at ss (+0.023 % at ff), and
``chgtol=1e-16`` with 2 ns +0.008 and +0.015 %. A plain 3 ns cap stopped at 1.64 us (ff, 1.08 V). The ss
1.08 V deck took 203 s of CPU with the 1 ns cap, 156 s with 2 ns, 164 s with 2 ns and
``trtol=3``, 198 s with 2 ns and ``trtol=1`` and 243 s with 2 ns and ``chgtol=1e-16``.

So the supply figure of the CI runs carried an error of the size of its own differences: with
0.5 ns it reads 0.67 %/V at ss and 0.65 %/V at ff, with 1 ns 0.84 and 0.54 %/V, and with 2 ns and
``trtol=3`` 0.92 and 0.41 %/V. The entry above, which kept the 1 ns cap because 2 ns moved the
figure, did not know the 1 ns cap's own error.

*Cause:* with its defaults (``trtol=7``) ngspice's truncation test lets through steps whose charge
error is larger than the 0.01 % that these figures need, so below the test's own step the error
depends on where the capped steps fall against the edges. Why a 1 ns cap came out worse than
2 ns was not examined; 1 ns divides the 1 us fREF period, so its steps meet every fref edge at
the same place, which may keep their error from averaging out.

*Fix:* the loop decks and the dropout deck take ``trtol=3`` and a 2 ns cap: within 0.033 % of
0.5 ns in the six decks, at 0.81 of the 1 ns cap's CPU time. The supply figure still carries
about 0.3 %/V of time-step error (0.033 % over 0.12 V), which the README states beside it. A deck
that stops on the NaN runs again at 1.8, 2.2 and 1 ns.

The model's pair cancelled out
------------------------------

*Seen:* the model took Cs2(T) as the drawn core's copy current over the block pair's V(R) and the
mirror ratio, so a 5 mV offset of V(R) moved model_agreement by 0.023 C and n -10 % by 0.005 C
(design review G6).

*Cause:* the core's own transient current set the code, and the pair's parameters only relabelled
it.

*Fix:* the model's Iptat is the pair's operating point from its own decks: model_dc gives V(R)
against a current forced at R on the drawn core, and model_cs2 the current that Cs2 draws from R;
the current where the two meet is Iptat. With a 5 mV source in series with M2's gates the model's
copy into y at 40 C rose 7.56 %, the transistor core deck's 7.60 %; with one of the five units of
the copy into y 10 % wider, 1.652 % and 1.654 %.

A DC sweep that starts from a failed operating point
----------------------------------------------------

*Seen:* model_dc at reltol=1e-5, abstol=1e-14 and vntol=1e-7 printed "gmin stepping failed" and
"source stepping failed" for the sweep's first point. Its V(R) came out 17 uV off the same point
reached from its neighbour, and at 40 nA the copy into y read -237 nA. With an op at each point
instead, the op at 80 nA failed the same way and read 344 nA.

*Cause:* ngspice's transient operating point, which follows failed stepping, did not reach the
same state. Why the stepping failed at the tighter tolerances was not examined.

*Fix:* reltol=1e-6 with the default abstol and vntol: both sweep directions agree within 0.1 uV,
and no step fails. ``ngspice.run_dc`` refuses any run whose log holds failed stepping.

A charge summed from the current missed the spike
-------------------------------------------------

*Seen:* the charge per cycle that Cs2 draws from a held R, summed from the current at ngspice's
time points, came out 7 % lower at reltol=1e-3 and a 20 ns step cap than at reltol=1e-4 and
0.5 ns.

*Cause:* Cs2 takes its charge in a spike of a few ns that the coarse points do not sample.

*Fix:* a charge meter, an F source copying the current into 1 pF, integrated by ngspice itself:
within 0.034 % of the tight run at reltol=1e-3 and 20 ns. At 1e-3 single cycles still read 0.2 %
apart, at 1e-4 0.03 %, so the decks run at 1e-4. The meter starts at 0 V (``.ic``): left to the
operating point it started at -93 kV, where reltol hid the count.

Cs2 held by an ideal source fell with the supply
------------------------------------------------

*Seen:* with R held by a voltage source, Cs2's charge per cycle fell 1.6 %/V with the supply at
tt 27 C, and the model's code 1.9 %/V, against 0.38 %/V in the loop decks. Held by Cp with a
current source and a resistor as M2's conductance, it rose 0.33, 0.64 and 0.85 %/V at 160, 320
and 640 kOhm, and the charge over R's mean moved 2.6 % between 160 and 640 kOhm.

*Cause:* where the switches' channel charge goes, and how far R has come back by the end of phr1,
depend on what holds R; an ideal source holds it as nothing in the core does.

*Fix:* model_cs2 holds R by its drawn capacitors and a current that follows M2's own law,
ilevel exp((vlevel - V(R))/nVT), with nVT from model_dc's gate and V(R), and pairs the charge with
the log-mean-exp of R's ripple, the steady V(R) at which M2 would carry the same mean current.
The model's code then sat 0.4 % above the transistors' at 27 C, agreed after trim within 0.11 C,
and moved 0.10 %/V with the supply (scratch runs of 2026-12-25 on the extraction of the CI run at
a4e67ac).

Straight lines between points 20 nA apart
-----------------------------------------

*Seen:* with model_dc at 20 nA steps and V(R) taken along straight lines in the logarithm of the
current, Cs2 as the model saw it came out 0.4 % lower at 13 and 70 C than at -5, 40 and 95 C.

*Cause:* the pair is in moderate inversion, so V(R) is not straight in the logarithm of the
current.

*Fix:* V(R), the mirror and the residue are taken along quadratics through the four points around
the operating point.

Cint read while the amplifier woke
----------------------------------

*Seen:* model_cint read Cint as 1.27 pF, half of the 2.48 pF of earlier decks.

*Cause:* the current into y started at the release, and the amplifier took about 2 us to hold y:
y and vctl rose together until 2.5 us, inside the first window.

*Fix:* the current starts at 4 us; Cint reads 2.505 pF at 13 C.

Cs2 read before R had settled
-----------------------------

*Seen:* model_cs2 started from a start that matched the final current within 0.1 % (a unit of Cs2
taken as 1.02 units of Cs1), and counted cycles 1 to 3 instead of 4 to 6: Cs2 read 0.85 % high at
every temperature and the model's agreement moved from -0.11 to +0.13 C.

*Cause:* R starts flat, and the ripple that Cs2's packets put on it lifts R's mean above the level
at which M2 carries the mean current; R takes about 1.6 us (Cp and Cs2 over M2's transconductance)
to move there, whatever the start.

*Fix:* none; model_cs2 still counts cycles 4 to 6, 1.6 s of CPU a deck.

The CI budget on a slower day
-----------------------------

*Seen:* the first CI run with model_mc (7aa9452) took 166.9 CPU-minutes, against 130 allowed.
a4e67ac's decks, which had taken 107.5 CPU-minutes the day before, took 139.6 when run again
(9ae1196) on the same day, and one ptat_settle sample deck took 31.7 s of CPU alone against about
26 s. With every ngspice, vvp and iverilog process of the rows timed, the 21 loop decks took 87
CPU-minutes and model_mc's 63 runs 14.6.

*Cause:* most of it is the machine: the same decks took 30 % more CPU time than the day before.
The rest is the model's mismatch run, 20 samples at each of three corners of about 12 s of CPU
alone, and a logic bench whose model worked out its temperature terms at every step (about 110 s
of CPU against 52).

*Fix:* the model works out its temperature and supply terms only when they move (the logic bench
64 s) and the ring's staircase is a third shorter. The run at 707f504 took 147.9 CPU-minutes,
still over the budget, which ``signoff/pending`` holds as ``ci_budget``. Reading Cs2 two cycles
earlier (a failure above) would have saved about 2.5 CPU-minutes and moved the model's code. The
five model_dc temperatures of a model_mc run in one ngspice run (a loop over ``option temp``) took
2.59 s of CPU against 3.02 s in five runs (its records were not compared): about 0.5 CPU-minutes
over CI, not taken.
