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

ngspice stops with "timestep too small" at node pd
--------------------------------------------------

*Seen:* 4 to 5 of 20 mismatch samples of ``ptat_settle`` stopped at a random fref edge with
"Timestep too small ... trouble with node pd", and some loop decks did the same at pd release.
Other solver settings moved the failure to another sample.

*Cause:* not found. The node named is only the first that did not converge. A 100 fF pin load on pd
and rshunt alone did not cure it.

*Fix, in part:* ``chgtol=1e-16`` with ``rshunt=1e12`` in every deck let five failing samples run,
and all 20 samples at ss 0 C passed. Loop decks still stopped now and then (ff 85 C at 68 us, tt
55 C at 119 us), so every switched supply behind a power-down header got a one-unit cap_cmim
reservoir and the decks use ``abstol=1e-13``. That still left four loop decks stopped. pd sits at
0 V behind 1 kOhm, so its Newton tolerance is vntol alone (1 uV) while the gate currents of some
twenty devices act on it, and ``vntol=1e-5`` let the failing decks run through. rshunt adds at most
1 pA per volt on each node. Because this cause is inferred, a deck can still stop in this way,
which fails its row rather than passing it.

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
