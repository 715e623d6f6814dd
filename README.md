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
plan (`doc/design_review.rst`), the failures met and their fixes (`doc/failures.rst`) and the
device tables (`doc/tables.rst`).

## Results

RESULTS_TABLE

## Use

```
make            # the loop at tt 1.2 V 27 C: prints code, fptat_khz and temperature_c
make test       # what CI runs: device tables, pytest, signoff run on every configuration, the pending list
```

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy and pytest, and `signoff`, the sign-off command. `signoff run` judges every
row of the specification from the project's own benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `hoiru_analog` |
| `benches/` | ngspice decks, their post-processing and the trim command |
| `hoiru/` | frequency extraction, bench figures and the one-point trim (Python, numpy) |
| `scripts/` | the device table sweep (`make tables`) |
| `tables/` | generated device tables |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
