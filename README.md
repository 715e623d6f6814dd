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

with Cs2:Cs1 = 22:5 units of 7 um x 7 um cap_cmim. Each drawn Cs2 unit is about 9 % larger than
the model through its plates' fringe, so the drawn 22 units do what 24 do on the schematic.
Design notes are in `doc/`: the review of the
plan (`doc/design_review.rst`), the failures met and their fixes (`doc/failures.rst`), the
device tables (`doc/tables.rst`) and the runs at the crossings of the corners (`doc/crossings.rst`).

## Results

The PTAT generator is drawn, and every row below simulates its extracted netlist (capacitance
only) with the other blocks as schematics with estimated wire loads. The figures are from the
CI run of 2026-12-24 at commit d7e4553 on a clean clone (`spec/table.md` of `signoff run
signoff/hoiru.toml`).

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| code_typ | 1805 to 1995 | 1943.4 | tt 27 C | met |
| code_85c | 1805 to 4095 | 2317.5 to 2335.8 | all, 85 C | met |
| temp_error | +-2.5 C | -0.30 to +1.35 C (ss worst, +1.35 C at 85 C) | all, 1.2 V | met |
| wakeup | at most 50 us | 23 to 31 us (31 us at tt) | all | met |
| settle_mismatch | at most 20 us | 18 to 19 us over 20 samples | ss 0 C 1.08 V | met |
| startup | at most 20 us | 0 to 1 us | all | met |
| integrator_stability | at least 45 deg | 90.3 to 90.8 deg | all | met |
| supply_sensitivity | at most 2 %/V | 1.30 (tt), 1.97 (ss), 1.96 (ff) | all, 27 C | met |
| supply_sensitivity_stretch | at most 0.8 %/V | as above | all, 27 C | missed (stretch) |
| powerdown_current | at most 100 nA | 9.7 nA | ff 85 C 1.32 V | met |
| active_power | at most 20 uW | 4.31 uW | tt 27 C | met |
| core_area | reported | 56738 um2 (bounding box of ptat_core) | | reported |
| late_fref (own row) | at most 20 us | 15 to 19 us | all | met |
| fref_dropout (own row) | at most 50 us | 48 us | tt | met |
| model, logic and flow rows | | not built yet | | open |

Every loop-length bench runs a deck that stops on the PSP NaN again with other step caps
(`doc/failures.rst`). In that run the loop deck at ff 85 C and the wake-up deck at ff (the same
deck) stopped at 17.44 us and ran to the end with a 0.5 ns cap, and the dropout deck stopped at
266.80 us with 1 ns and at 151.30 us with 0.5 ns and ran to the end with 1.5 ns. The
planted faults `dead_startup` (in the schematic and the layout) and `swapped_integrator` were
caught. `signoff/ptat_core.toml` ended SIGNOFF PASS: lock, DRC, LVS, extraction, the core's row
core_settle (16 to 19 us at the three corners, on the extraction) and the planted layout fault
`m2_source_on_d2`, which fails LVS.

## Layout

The PTAT generator (`ptat_core`) is drawn by `layout/ptat_core.py` from the kit's PCells, each
made by KLayout in its own process (`layout/pcell.py`) and placed with gdstk. `make layout` writes
`build/gds/ptat_core.gds` and the picture below (`doc/ptat_core_layout.png`, rendered by
`layout/render.py`). The other blocks are still simulated as schematics with estimated wire loads.

![ptat_core layout](doc/ptat_core_layout.png)

| Part | Arrangement |
|---|---|
| M1 and the eight M2 units (8u/10u) | 3 x 3 common centroid, M1 in the middle, a ring of dummies, a substrate tap between units |
| pMOS mirror units (1u/10u) | the 33 units of the eight branches spread over one array of four rows of nine, dummies at the row ends, well taps every two units |
| Cs2 (22 units) and Cs | one 5 x 5 array of identical 7 um units with Cs in the middle, two dummy units and a ring of dummies; every unit drops its plates to its own tracks |
| Cp | six 22.14 um plates |
| cascodes, follower, switches, start-up, pulls | rows of their own, thick-oxide rows under one ThickGateOx |

Every terminal rises on a Metal2 stub to a Metal3 track of its net over its row, and every track
ends on a Metal4 spine of its net at the left edge. The ports are labelled on the spines' Metal4.
cs2 runs beside static nets only (`doc/failures.rst`).
The layout has no DRC errors in the kit's KLayout deck and matches the schematic in LVS, and
every row of `signoff/hoiru.toml` simulates its extraction (capacitance only).

## CI time

`.ci/run` installs make and rsync, runs `make test` with an empty HOME, and prints its wall time
and the CPU time of all its processes. On this machine (8 cores):

| Run | Wall time | CPU time |
|---|---|---|
| c3aaecf, schematic core, tight tolerances (SIGNOFF OPEN) | 112 min | 665 CPU-minutes |
| e0b0523, drawn core, default tolerances (SIGNOFF FAIL hoiru, ptat_core not reached) | 49 min | 298 CPU-minutes |
| 8d1487f, every configuration (SIGNOFF FAIL hoiru, SIGNOFF PASS ptat_core), with a few core-level runs beside it | 51 min | 310 CPU-minutes |
| 80f1401, three supply decks side by side, one rerun cap (SIGNOFF FAIL hoiru on fref_dropout, SIGNOFF PASS ptat_core) | 69 min | 333 CPU-minutes |
| d7e4553, two rerun caps (SIGNOFF OPEN hoiru, SIGNOFF PASS ptat_core, `.ci/run` passes) | 93 min | 398 CPU-minutes |

Nearly all of it is about 3300 us of whole-macro transients with the 1 ns step cap, and the
reruns of decks that stop add to it. That is more than three times the budget of 100
CPU-minutes, and on 2 cores it would take well over the 120 minutes that CI allows. The dropout
deck starts last and its reruns run one after another, so it sets the wall time. It stays open in
`signoff/pending`.

## Use

```
make            # the loop at tt 1.2 V 27 C: prints code, fptat_khz and temperature_c
make test       # what CI runs: device tables, pytest, signoff run on every configuration, the pending list
make layout     # the drawn PTAT core: build/gds/ptat_core.gds and doc/ptat_core_layout.png
make crossings  # outside CI: each block's shortest bench at the six crossings, written to doc/crossings.rst
```

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout with the kit's PCells, Python 3 with pip, and `signoff`, the sign-off command. `make` and
`make test` install numpy, pytest and gdstk from `requirements.txt` first. `signoff run` judges every
row of the specification from the project's own benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `hoiru_analog` |
| `layout/` | the layout script of ptat_core, its PCell maker and its PNG renderer |
| `benches/` | ngspice decks, their post-processing, the commands that run the loop-length decks (loop, wake-up, dropout, supply, trim) and the crossing configuration |
| `hoiru/` | frequency extraction, bench figures, the one-point trim and the loop-length deck runner (Python, numpy) |
| `scripts/` | the device table sweep (`make tables`), the crossings document (`make crossings`) and the decks' edge steps |
| `tables/` | generated device tables |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
