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

Every figure is from the schematic (estimated wire loads, no layout yet) and from the CI run of
2026-12-23 at commit 08102ba, which took every row at every corner. In that run each loop-length
deck that stopped on the PSP NaN ran once more with a 0.8 ns step cap. Only the three decks that
run the whole macro at tt 27 C from release stopped, and `signoff` did not judge the loop and
wake-up decks whose logs held the stop. Their figures below are read from the reruns' records
with `benches/post.py` and marked "rerun". The retry was then taken out (`doc/failures.rst`), so
these rows are open in `signoff/pending`. The CI run at commit c3aaecf, with one run for each
deck, gave the same figures for every deck that did not stop.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| code_typ | 1805 to 1995 | 1932.11 (rerun) | tt 27 C | open: ngspice stops at 70.29 us |
| code_85c | 1805 to 4095 | 2311.1 (tt), 2322.5 (ss), 2297.4 (ff) | all, 85 C | met |
| temp_error | +-2.5 C | tt +0.53, +0.01, +0.87 C (rerun); ss +0.38, +0.18, +1.44 C; ff +0.71, -0.16, +0.69 C, at 0, 55 and 85 C | all, 1.2 V | open at tt |
| wakeup | at most 50 us | 32 us (tt, rerun), 21 us (ss), 26 us (ff) | all | open at tt |
| settle_mismatch | at most 20 us | 17 us on all 20 samples | ss 0 C 1.08 V | met |
| startup | at most 20 us | 0 us (half Iptat at 0.76, 0.89 and 0.51 V of supply at tt, ss and ff) | all | met |
| integrator_stability | at least 45 deg | 90.3 to 90.8 deg (gain 48.5 to 51.6 dB) | all | met |
| supply_sensitivity | at most 2 %/V | 1.20 (tt), 1.91 (ss), 1.32 (ff) | all, 27 C | met |
| supply_sensitivity_stretch | at most 0.8 %/V | as above | all, 27 C | missed (stretch) |
| powerdown_current | at most 100 nA | 10.0 nA | ff 85 C 1.32 V | met |
| active_power | at most 20 uW | 4.14 uW (rerun) | tt 27 C | open: ngspice stops |
| late_fref (own row) | at most 20 us | 16 (tt), 15 (ss), 17 (ff) us | all | met |
| fref_dropout (own row) | at most 50 us | 41 us | tt | met |
| model, logic and flow rows | | not built yet | | open |

The planted fault `dead_startup` gives 44 us at ss, but its ff run stops on the PSP NaN, so
`signoff` does not count it as caught, and it is listed in `signoff/pending`. The fault
`swapped_integrator` is caught. Other figures of the run: fPTAT 560.9, 564.2 and 567.0 kHz at
85 C (ff, tt, ss), Iptat 105.4 to 110.5 nA over the mismatch samples at ss 0 C.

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
| 08102ba, with the 0.8 ns reruns of the three tt 27 C decks | 108 min | 648 CPU-minutes |
| c3aaecf, one run for each deck (SIGNOFF OPEN, exit 0), with a few core-level runs beside it for part of the time | 112 min | 665 CPU-minutes |

Nearly all of it is about 3100 us of whole-macro transients (4 loop runs, the trim's 12, 3 wake-up
runs, the supply staircase of 289 us at 3 corners and the 256 us fref dropout), at about 8 s of CPU
for each us alone with the 1 ns step cap and more with every core busy. That is more than six times
the budget of 100 CPU-minutes, and would not finish in 120 minutes on 2 cores. It stays open in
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
