# Hoiru

Hoiru is an on-die temperature sensor macro on IHP SG13G2 for an optical-link transceiver. A
frequency-locked loop sets a clock, fPTAT, proportional to absolute temperature, and a counter
turns fPTAT into a 12-bit code over 4096 cycles of the 1 MHz reference. A gain fitted at 27 C
turns the code into a temperature. The macro runs from the 1.2 V core supply (1.08 to 1.32 V)
over 0 to 85 C and spends most of its life powered down.

```
            fref 1 MHz                                   vref 0.6 V
                |                                            |
          [nonoverlap]--phr1,phr2--+              +----------+----------+
                                   |              |                     |
   pd --> [ptat_core] Cs2 SC resistor, start-up   |                     |
             | iptat_int          | iptat_vco, ibias_vco                |
             v                    v                                     v
        y --[integrator]--vctl-->[vco]--fptat--+--> fptat (to the counter)
        ^   amplifier, Cint, Cy  held vctl vs vref                      |
        |                                                               |
      [ftoi] Cs1 switched at fPTAT <--php1,php2--[nonoverlap]<----------+
```

A subthreshold pair (M1, and M2 of eight units) forces n_eff VT ln 8 across a switched-capacitor
resistor Cs2 clocked at fREF, so Iptat = fREF Cs2 n_eff VT ln 8. The integrator holds y at vref
while Cs1, clocked at fPTAT, takes fPTAT Cs1 vref out of y, so in lock

    code = 4096 fPTAT / fREF = 4096 (Cs2/Cs1) n_eff VT ln 8 / vref

with Cs2:Cs1 = 24:5 units of 7 um x 7 um cap_cmim. Design notes are in `doc/`: the review of the
plan (`doc/design_review.rst`), the failures met and their fixes (`doc/failures.rst`), the
device tables (`doc/tables.rst`) and the runs at the crossings of the corners (`doc/crossings.rst`).

## Results

Every figure is from the schematic (estimated wire loads, no layout yet). Most come from the CI run
of 2026-12-23 at commit 42b5aa3, which was stopped after 82 minutes, before the supply, dropout,
pd and late-fref benches and the faults had finished. The rest come from `signoff sim` runs of the
same circuits earlier that day, as marked. Rows that fail are listed with their reasons in
`signoff/pending`.

| Row | Limit | Figure | Corners | Run | Status |
|---|---|---|---|---|---|
| code_typ | 1805 to 1995 | no figure | tt 27 C | CI | open: ngspice stops at 70.29 us |
| code_85c | 1805 to 4095 | 2311.1 (tt), 2322.5 (ss), 2297.4 (ff) | all, 85 C | CI | met |
| temp_error | +-2.5 C | ss +0.69, +0.18, +1.44 C and ff +0.71, -0.16, +0.69 C at 0, 55, 85 C; no figure at tt | all, 1.2 V | CI | open: ngspice stops at tt |
| wakeup | at most 50 us | no figure at tt; 21 us (ss), 26 us (ff) | all | CI | open: ngspice stops at tt |
| settle_mismatch | at most 20 us | 17 us on all 20 samples | ss 0 C 1.08 V | CI | met |
| startup | at most 20 us | 0 us (half Iptat at 0.76, 0.89 and 0.51 V of supply) | all | CI | met |
| integrator_stability | at least 45 deg | 90.3 to 90.8 deg (gain 48.5 to 51.6 dB) | all | CI | met |
| supply_sensitivity | at most 2 %/V | 1.22 (tt), 1.89 (ss), 1.32 (ff) | all, 27 C | sim | met |
| supply_sensitivity_stretch | at most 0.8 %/V | as above | all, 27 C | sim | missed (stretch) |
| late_fref (own row) | at most 20 us | 16 (tt), 15 (ss), 17 (ff) us | all | sim | met |
| active_power | at most 20 uW | no figure at tt 27 C; 4.98 uW at tt 85 C from the same bench | tt 27 C | CI | open: ngspice stops |
| powerdown_current | at most 100 nA | not run on these circuits; 0.3 to 7.5 nA at the six crossings of e69bb9d | ff 85 C 1.32 V | | |
| fref_dropout (own row) | at most 50 us | not run on these circuits | tt | | |
| model, logic and flow rows | | not built yet | | | open |

The supply figures are from `signoff sim` runs of the supply bench without the start-up re-arm
device XMR, which moves Iptat by 1 pA at 1.08 and 1.32 V, the ss and ff ones with a 2 ns step cap.
The late-fref figures are from runs of the circuits as committed in 42b5aa3.
Other figures of the CI run: fPTAT 560.9, 564.2 and 567.0 kHz at 85 C (ff, tt, ss), Iptat 105.4
to 110.5 nA and n_eff 1.102 to 1.137 over the mismatch samples at ss 0 C.

## CI time

`.ci/run` installs make and rsync, runs `make test` with an empty HOME, and prints its wall time
and the CPU time of all its processes. The CI run at 42b5aa3 was stopped after 82 minutes of wall
time on 8 cores, having used 477 CPU-minutes (`time`, user and system), with about 20 loop-length
decks done and the 3 supply decks just started. Each loop-length deck of 108 us took 23 to 28
CPU-minutes with the 1 ns step cap, so the whole run needs roughly 700 CPU-minutes, seven times the
budget of 100, and far more than 120 minutes on 2 cores. Nearly all of it is the 3200 us of
whole-macro transients (the 4 loop runs, the trim's 12, the wake-up's 3, the supply staircase at
3 corners and the fref dropout). This is open in
`signoff/pending`.

## Use

```
make            # the loop at tt 1.2 V 27 C: prints code, fptat_khz and temperature_c
make test       # what CI runs: device tables, pytest, signoff run on every configuration, the pending list
make crossings  # outside CI: each block's shortest bench at the six crossings, written to doc/crossings.rst
```

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with pip, and `signoff`, the sign-off command. `make` and `make test` install numpy and
pytest from `requirements.txt` first. `signoff run` judges every
row of the specification from the project's own benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `hoiru_analog` |
| `benches/` | ngspice decks, their post-processing, the trim command and the crossing configuration |
| `hoiru/` | frequency extraction, bench figures and the one-point trim (Python, numpy) |
| `scripts/` | the device table sweep (`make tables`), the crossings document (`make crossings`) and the decks' edge steps |
| `tables/` | generated device tables |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
