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

All figures are from the schematic (estimated wire loads, no layout yet), from
`signoff run signoff/hoiru.toml` run on 2026-12-22 at 23:45 UTC. Rows marked open are listed with
their reasons in `signoff/pending`.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| code_typ | 1805 to 1995 | 1911.6 | tt 27 C | met |
| code_85c | 1805 to 4095 | 2278.7 (ss); no figure at tt and ff | all, 85 C | open: ngspice stops |
| temp_error | +-2.5 C | no figure | all, 1.2 V | open: ngspice stops |
| wakeup | at most 50 us | 32 us (tt), 26 us (ss); no figure at ff | all | open: ngspice stops |
| settle_mismatch | at most 20 us | 15 to 16 us, 20 samples | ss 0 C 1.08 V | met |
| startup | at most 20 us | 0 us | all | met |
| integrator_stability | at least 45 deg | 89.4 to 90.2 deg (gain 46 to 49 dB) | all | met |
| supply_sensitivity | at most 2 %/V | no figure | all | open: ngspice stops |
| powerdown_current | at most 100 nA | 7.9 nA | ff 85 C 1.32 V | met |
| active_power | at most 20 uW | 4.13 uW | tt 27 C | met |
| model, logic and flow rows | | not built yet | | open |

Other figures from the same run: fPTAT 466.7 kHz at tt 27 C, Iptat 106.7 nA at ss 0 C and
115.3 nA at ff 85 C, n_eff 1.10 to 1.13 over the mismatch samples, VDS of M1 and M2 at 11.3 and
8.8 VT at ss 0 C. An earlier trim run at tt (2026-12-22, 22:40 UTC) read codes 1743.38, 1911.53 and
2089.18 at 0, 27 and 55 C, which is +0.60 C at 0 C and -0.11 C at 55 C after the 27 C trim.

## Use

```
make            # the loop at tt 1.2 V 27 C: prints code, fptat_khz and temperature_c
make test       # what CI runs: device tables, pytest, signoff run on every configuration, the pending list
make crossings  # outside CI: each block's shortest bench at the six crossings, written to doc/crossings.rst
```

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy and pytest, and `signoff`, the sign-off command. `signoff run` judges every
row of the specification from the project's own benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `hoiru_analog` |
| `benches/` | ngspice decks, their post-processing, the trim command and the crossing configuration |
| `hoiru/` | frequency extraction, bench figures and the one-point trim (Python, numpy) |
| `scripts/` | the device table sweep (`make tables`) and the crossings document (`make crossings`) |
| `tables/` | generated device tables |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
