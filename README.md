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

with Cs2:Cs1 = 23:5 units of 7 um x 7 um cap_cmim. The kit's unit already holds its plates'
fringe, so the drawn Cs2 adds only its wiring (about 43 fF, 2.5 %). Cs1 is still a schematic
device with estimated wiring. When it is drawn in the same array as Cs2, its own wiring and the
shared unit's mismatch enter the ratio, so the code will move and the count of Cs2 will be set
again there. Each count is written once, in the netlist that LVS compares the layout with: the
layout script, the core benches and the model read it from there (`hoiru/design.py`).

Design notes are in `doc/`: the review of the
plan (`doc/design_review.rst`), the failures met and their fixes (`doc/failures.rst`), the
device tables (`doc/tables.rst`) and the runs at the crossings of the corners (`doc/crossings.rst`).

## Results

The PTAT generator is drawn, and every transistor row below simulates its extracted netlist
(capacitance only) with the other blocks as schematics with estimated wire loads. The figures are
from the CI run of 2026-12-25 at commit 707f504 on a clean clone (`spec/table.md` of `signoff run
signoff/hoiru.toml`). The datasheet (`doc/datasheet.rst`) has the same table with its plots.

| Row | Limit | Figure | Corners | Source | Status |
|---|---|---|---|---|---|
| code_typ | 1805 to 1995 | 1894.2 | tt 27 C | transistors | met |
| code_85c | 1805 to 4095 | 2254.8 to 2280.3 | all, 85 C | transistors | met |
| temp_error | +-2.5 C | 0 to +1.80 C (ss worst, at 85 C) | all, 1.2 V | transistors | met |
| wakeup | at most 50 us | 19 to 30 us (30 us at ss), with the decks' rshunt | all | transistors | met |
| settle_mismatch | at most 20 us | 15 us in each of 20 samples | ss 0 C 1.08 V | transistors | met |
| startup | at most 20 us | 1 us (tt, ff), 15 us (ss), vref rising with the supply | all | transistors | met |
| integrator_stability | at least 45 deg | 86.8 to 87.7 deg | all | transistors | met |
| supply_sensitivity | at most 2 %/V | 0.38 (tt), 0.92 (ss), 0.41 (ff), each +-0.3 of time-step error | all, 27 C | transistors | met |
| supply_sensitivity_stretch | at most 0.8 %/V | as above | all, 27 C | transistors | met at tt and ff, missed at ss (stretch) |
| powerdown_current | at most 100 nA | 6.83 nA from vdd, vref's current not counted | ff 85 C 1.32 V | transistors | met |
| active_power | at most 20 uW | 6.25 uW | tt 27 C | transistors | met |
| model_agreement | +-1 C | -0.11 C | tt | model against transistors | met |
| model_mismatch_stretch | +-2.5 C | -0.51 to +2.67 C over 20 samples (1 of 20 past +2.5 C) | tt | model | missed (stretch) |
| logic_bench | 0 failures | 0 | | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus | met |
| flow_violations | 0 | 0 | | OpenROAD flow | met |
| flow_setup | at least 0 ns | 898.7 ns | slow and fast | OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.097 ns | slow and fast | OpenROAD flow | met |
| logic_area | reported | 8578.5 um2 (core area) | | OpenROAD flow | reported |
| core_area | reported | 71952 um2 (bounding box of ptat_core) | | drawn layout | reported |
| late_fref (own row) | at most 20 us | 13 to 14 us, with the decks' rshunt | all | transistors | met |
| fref_dropout (own row) | at most 50 us | 46 us | tt | transistors | met |
| model_error (own row) | +-2.5 C | 0 to +1.87 C (ss worst, at 85 C) | all | model | met |
| model_mismatch_corners (own row) | +-2.5 C | -0.61 to +2.92 C over 20 samples each (2 at ss and 3 at ff past +2.5 C) | ss, ff | model | missed (stretch) |

Every whole-loop row reads the `loop` bench (`benches/loop.py`). At each corner it runs, in its own
run folder and a third of the cores' worth at a time, one deck from the pd release for each
setting its rows need (6 at tt, 8 at ss, 7 at ff). fPTAT is the inverse slope of a straight line
fitted to the times of its edges: over 64 fREF cycles from 40 us in the trim's reference deck
(27 C, 1.2 V), as code_typ is defined, and over 32 cycles from 44 us in every other deck, whose
record then ends at 80 us. Each window's two halves must agree within 0.1 %, and y and the held
vctl must sit at their lock values.

The loop decks run with a 2 ns step cap and `trtol=3`. Against a 0.5 ns cap their fPTAT sat
within 0.033 % in six supply decks at ss and ff, where the 1 ns cap of earlier runs was off by up
to 0.089 % (`doc/failures.rst`), so each supply figure carries about 0.3 %/V of time-step error
(0.033 % over 0.12 V); the figures of the 1 ns runs (0.95, 0.84 and 0.54 %/V) carried as much.
The supply row is met at every corner since XSG, the switch that empties Cs2, was narrowed to
6 um so that its charge on Cs2 balances XSR's (`doc/failures.rst`). In that run one loop deck
(ff, 0 C, 1.2 V) stopped on the NaN at 8.64 us and ran to its end again with a 1.8 ns cap. The planted faults
`swapped_integrator`, `logic_valid_set_only` and `ftoi_thin_ph2_switch` were caught (the last
moved the model's error at 85 C to -3.54 C at tt and -20.9 C at ff). `signoff/ptat_core.toml` ended
SIGNOFF PASS: lock, DRC, LVS, extraction, the core's row core_settle (13 to 15 us at the three
corners, on the extraction), the clocks' largest coupling to the core's quiet nets (0.46 fF, cs2
to phr2, against 0.5 fF), the planted layout fault `m2_source_on_d2`, which fails LVS, and the
planted circuit fault `dead_startup` (in the schematic and the layout), which fails core_settle at
every corner. The hoiru configuration ended SIGNOFF PASS. `signoff/pending` still lists the parts
not built yet, the CI budget and the antenna check's tool gap.

### Conditions of the figures

Every loop and core deck runs with `.options rshunt=1e12`, which puts 1 TOhm from every node to
ground, and two figures rest on that shunt at ss 0 C 1.08 V. There the power-down presets of y
and vctl (XKYN, XKYP, XKCN and XKCP, all sg13_hv) sit below threshold with 0.6 V on both sides,
and the shunt holds y and vctl at vref through a long power-down. Without it, leakage pulls y and
vctl well below vref, and the wake-up is longer than 30 us. In `ptat_late_fref` the shunt also
re-arms the start-up while fref is absent. Without it, at ss 0 C 1.08 V the core restarts only
regeneratively from the first fref edge, and late_fref fails there.

In power-down the presets tie y and vctl to vref, so vref supplies their leakage. The power-down
figure is the current from vdd, and the current drawn from vref is not counted in it. The `pd`
deck at ff 85 C 1.32 V with vref's source current saved (outside CI, 2026-12-26) gave 11.6 nA
from vref against 6.8 nA from vdd.

The start-up figures are for vref rising with the supply, as `ptat_start` drives it. At power-up
vref must rise with vdd, never ahead of it, or pd must be held high until vdd is up. While vdd is
below a vref that is already up, vref feeds the core backwards through XKYP and the core's copy
into y and charges the start-up node s before the core conducts, and with pd low only leakage
discharges s. In runs outside CI (2026-12-26, the sources of d4c93e9, ss 0 C 1.08 V, vref at
0.6 V from the start of a 100 us ramp, pd low), the PTAT generator alone reached half its current
163 us after the ramp (169 us without the shunt), and the whole macro's fptat started 108 us
after it, against the 20 us of the start-up row. With pd held high through the same ramp and
released 50 us after it, fPTAT was within 1 % of its final value about 40 us after the release.

## Model

`model/hoiru_model.sv` is a real-number model of the analog macro for Icarus, with the ports of
`spice/hoiru_analog.spice`: vdd, vss and vref are real and read at every step, pd, fref and fptat
are logic, and fptat is unknown while pd is unknown. It steps every 5 ns and reads like the loop's
equations:

    V(R)  = n VT ln 8 + offset + curve (T - 27 C)^2 + k (vdd - vdd_fit)
    Iptat = fREF Cs2(T, vdd) V(R)                       fREF measured from the fref pin
    Iout  = fPTAT Cs1(T, vdd) (vref + residue(T, vdd))
    Cint dvctl/dt = Iout - mirror(T, vdd) Iptat
    fPTAT = ring(vctl, T) Iptat / Iring

The core starts after a delay and settles with one time constant, decays while fref is absent,
and starts again through its start-up (a longer delay) only once it has fallen under 1 % of its
current; after a shorter gap it resumes from where it was. In power-down every state resets and
fptat stays low.

Each parameter comes from a short deck of the block it describes (`hoiru/model_params.py`,
`benches/model_*.sp`), simulated on the cells that signoff gives, so the drawn core's extraction:

| Parameter | Deck | What it simulates |
|---|---|---|
| V(R): n, offset, curve | model_dc | the drawn core in DC with Cs2's switches open and a current swept at R, at -5, 13, 40, 70 and 95 C |
| mirror | model_dc | the core's copy into y over the current at R |
| residue | model_dc | y - vref with the integrator amplifier as a follower that sinks the copy of Iptat, biased from the core's own copy |
| Cs2 | model_cs2 | Cs2, its switches and the capacitors on R as drawn, clocked by fREF through the nonoverlap block, R held by a current that follows M2's own law (the slope factor from model_dc); at -5, 40 and 95 C |
| Iptat | model_dc with model_cs2 | the current at which the pair's V(R) draws through Cs2 what the pair carries |
| Cs1 | model_ftoi | ftoi clocked near the lock through the nonoverlap block, y held at vref plus the residue; at -5, 40 and 95 C |
| supply terms | the three above | at 27 C and 1.08, 1.2 and 1.32 V |
| Cint | model_cint | the integrator with its loop open, a current into y and then out of it, at 13 and 70 C |
| ring | model_ring | the ring on a vctl staircase at the core's current, at 13 and 70 C |
| core timing | model_core | the core from the release, through a 100 us stop of fref and its return, at 27 C |

None of the fit temperatures is one that the model is checked at (0, 27, 55 and 85 C). Charges
are counted by a meter that ngspice integrates itself, and model_dc refuses a run whose operating
point needed stepping that failed (`doc/failures.rst`).

At tt the `loop` bench (`benches/loop.py`) runs all of these beside the loop decks, runs the model
from 0 to 85 C (`benches/model.py`), trims both at 27 C and prints the largest difference of the
trimmed temperatures as `model_agreement_c`. Beside the transistors' figures it prints the model's
own supply sensitivity, wake-up and recovery from the 100 us fref stop (not gated), and it writes
the parameters as `model_defaults.svh` in its run folder; `make model-defaults RUN=... RUN_LABEL=...`
copies them into `model/hoiru_model_defaults.svh`, the model's defaults, which name the run.

`model_mc` (`benches/model_mc.py`) runs the code's decks (model_dc, model_cs2, model_ftoi) with
the run's mismatch and prints the model's own trimmed temperature error at 0, 27, 55 and 85 C. The
ring, Cint and core timing stay at the defaults: they set how the loop settles, not where. The
specification's stretch row `model_mismatch_stretch` reads it over 20 samples at typical; the
project's own rows read it without mismatch at every corner (`model_error`, +-2.5 C) and over 20
samples at ss and ff (`model_mismatch_corners`, stretch). A run takes about 12 s of CPU alone
and 16 s beside the other benches in CI; the model steps every 20 ns there (its codes at 5 ns
were the same to the last printed digit).

Outside CI, on the scratch runs of 2026-12-25 on the extraction of the CI run at a4e67ac:

- a 5 mV source in series with M2's gates moved the model's copy into y at 40 C by +7.56 % and the
  transistor core deck's (44 us, the core alone) by +7.60 %; one unit of the five of the copy into
  y 10 % wider moved them by +1.652 % and +1.654 %;
- over 20 mismatch seeds at tt, the core's Iptat at -5 C spread 1.35 % (one sigma) in the
  transistor core deck and 1.31 % in the model's decks, and its rise from -5 to 95 C 0.333 % and
  0.376 %; over the first 5 seeds alone the spreads read 2.01 % and 0.67 %, 0.450 % and 0.164 %;
- ftoi's XS2 drawn as `sg13_lv_nmos w=8u l=0.13u` (the planted fault `ftoi_thin_ph2_switch`) moved
  the model's error at 85 C from +1.33 to -3.54 C at tt and from +1.39 to -20.9 C at ff, and from
  +1.88 to +1.49 C at ss.

## Logic

`rtl/hoiru_counter.sv` turns fPTAT into the code. After rst_n or pd is released it waits 64 fREF
cycles for the loop, opens a gate of 4096 fREF cycles, and counts clk_ptat edges through a
two-flop gate synchroniser, saturating at 4095. 16 cycles after the gate closes the count is
static and is copied into code. Before each gate a clk_ref register clears the count and the
synchroniser, so a stopped fptat reads 0 and never repeats an old code.

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | fREF, 1 MHz |
| clk_ptat | in | fPTAT from the macro |
| rst_n | in | asynchronous reset, low |
| pd | in | power-down, high; clears valid at once and restarts the settling wait |
| code[11:0] | out | fPTAT cycles in the last gate |
| valid | out | high only for a count from 1000 to 4094 from a gate in which fptat never stopped for 32 fREF cycles |
| seq[1:0] | out | counts delivered codes, so a reader sees updates stop when fref stops |

The first code arrives 4180 fREF cycles after release and one follows every 4116 cycles. The
Icarus bench (`benches/logic_tb.sv`, run by `benches/logic.py`) drives the counter from the model,
stepped every 20 ns there (52 s of CPU against 199 s at the model's own 5 ns), and checks the codes at 0, 27, 55 and 85 C within one count of the model's fPTAT, valid through
wake-up, after pd and after reset in the middle of a gate, clk_ptat held low after a valid code,
fref stopped for 100 us, and both clocks at the ends of their ranges. It prints its failures and
the number of unknown output bits after reset and after pd. The counter goes through the kit's
stock OpenROAD flow (`flow/hoiru_counter/`, run by `benches/flow.py`) with the slow and fast
Liberty corners, and is then timed one corner at a time with a 5 % derate.

## Layout

The PTAT generator (`ptat_core`) is drawn by `layout/ptat_core.py` from the kit's PCells, each
made by KLayout in its own process (`layout/pcell.py`) and placed with gdstk. `make layout` writes
`build/gds/ptat_core.gds` and the picture below (`doc/ptat_core_layout.png`, rendered by
`layout/render.py`). The other blocks are still simulated as schematics with estimated wire loads.

![ptat_core layout](doc/ptat_core_layout.png)

| Part | Arrangement |
|---|---|
| M1 and the eight M2 units (8u/10u) | 3 x 3 common centroid, M1 in the middle, a ring of dummies, a substrate tap between units |
| pMOS mirror units (1u/10u) | 33 units in three rows of eleven, each branch common-centroid about the middle slot (the start-up copy in it), a dummy at each row end, well taps between units |
| Cs2 (23 units) and Cs | one array of identical 7 um units in a ring of dummies, top plates joined on TopMetal1 and bottom plates on Metal5, one riser; Cs, half a unit, in a corner of the ring |
| Cp | six 18.1 um plates (3.0 pF) |
| cascodes, follower, switches, start-up, pulls | rows of their own, thick-oxide rows under one ThickGateOx |

Every terminal rises on a Metal2 stub to a Metal3 track of its net over its row, and every track
ends on a Metal4 spine of its net at the left edge. The ports are labelled on the spines' Metal4.
The clocks phr1 and phr2 run between vss shields at the left edge, away from r, g, a1, s and
cs2, and the `couplings` bench prints each of those nets' extracted capacitance to each clock.
The script asserts the net of every unit at every slot of the pair, the mirror and the capacitor
array, so a swap that LVS cannot see stops it.
The layout has no DRC errors in the kit's KLayout deck and matches the schematic in LVS, and
every row of `signoff/hoiru.toml` simulates its extraction (capacitance only).

## CI time

`.ci/run` installs make, rsync and GNU time, runs `make test` with an empty HOME, and prints its wall time
and the CPU time of all its processes. On this machine (8 cores):

| Run | Wall time | CPU time |
|---|---|---|
| c3aaecf, schematic core, tight tolerances (SIGNOFF OPEN) | 112 min | 665 CPU-minutes |
| e0b0523, drawn core, default tolerances (SIGNOFF FAIL hoiru, ptat_core not reached) | 49 min | 298 CPU-minutes |
| 8d1487f, every configuration (SIGNOFF FAIL hoiru, SIGNOFF PASS ptat_core), with a few core-level runs beside it | 51 min | 310 CPU-minutes |
| 80f1401, three supply decks side by side, one rerun cap (SIGNOFF FAIL hoiru on fref_dropout, SIGNOFF PASS ptat_core) | 69 min | 333 CPU-minutes |
| d7e4553, two rerun caps (SIGNOFF OPEN hoiru, SIGNOFF PASS ptat_core, `.ci/run` passes) | 93 min | 398 CPU-minutes |
| 8c7dacb, shared loop decks without edge steps, with the model, logic and flow (SIGNOFF OPEN hoiru, SIGNOFF PASS ptat_core, `.ci/run` passes) | 40 min | 190 CPU-minutes |
| 637a753, the same benches with the datasheet's sources added (same figures, SIGNOFF OPEN hoiru, SIGNOFF PASS ptat_core, `.ci/run` passes) | 47 min | 220 CPU-minutes |
| c373052's sources, one loop bench, no shared decks, the balanced switches (SIGNOFF PASS hoiru, SIGNOFF PASS ptat_core, `.ci/run` passes; run before those sources were committed under their present hashes) | 55 min | 272 CPU-minutes |
| ad16d84, fitted 32-cycle windows, a third of the cores' decks at a time per loop bench, shorter dropout and core records (same verdicts) | 32 min | 175 CPU-minutes |
| 3930f68, the start-up fault on core_settle (same verdicts) | 30 min | 164 CPU-minutes |
| a4e67ac, loop decks at a 2 ns cap with trtol=3, edge steps 2 ns apart, the logic bench's model at 20 ns (same verdicts) | 18.6 min | 107.5 CPU-minutes |
| 9ae1196 (a4e67ac's decks, comments only after it), run again on 2026-12-25 (same verdicts) | 23.9 min | 139.6 CPU-minutes |
| 7aa9452, the model from its blocks, model_mc at three corners, the ftoi fault (SIGNOFF PASS hoiru and ptat_core) | 29.1 min | 166.9 CPU-minutes |
| 707f504, the model's steps cheaper, the ring's staircase shorter (same verdicts) | 24.6 min | 147.9 CPU-minutes |
| 707f504 on 2 cores (`taskset -c 0,1`, same verdicts) | 68.1 min | 132.1 CPU-minutes |
| 3b46c08, one netlist reader and the model's dropout through the shared gap finder (same verdicts and figures) | 21.8 min | 133.6 CPU-minutes |
| d227482, documents and a comment only after 3b46c08, run on 2026-12-26 (same verdicts and figures) | 25.2 min | 153.7 CPU-minutes |

The runs of 2026-12-25 cost more than those of the day before for the same work: 9ae1196, whose
decks are a4e67ac's, took 139.6 CPU-minutes against 107.5, and single decks ran slower alone too
(a ptat_settle sample deck 31.7 s of CPU against about 26 s). 7aa9452 and 707f504 differ only in
the model's cached terms and the ring's shorter staircase, about 3 CPU-minutes by their own
timings, yet took 166.9 and 147.9 CPU-minutes, so a run of these sources varies by about a tenth
from one run to the next on this machine.

The last run (707f504, GNU time around `.ci/run`: 8782 s user, 91 s system, 24 min 37 s wall,
exit 0) ended SIGNOFF PASS for hoiru (the 19 rows, the three faults) and for ptat_core. One loop
deck (ff, 0 C, 1.2 V) stopped on the NaN at 8.64 us and ran again at 1.8 ns. In a run of the
same rows at 7aa9452 with every ngspice, vvp and iverilog process timed, those processes took
143.5 CPU-minutes: the 21 loop decks 87 (ss 31.8, ff 29.8, tt 25.3), the dropout deck 8.7, the
three start-up decks 9.8, the 20 settling samples 11.3, the late-fref decks 3.1, model_mc 14.6
(63 runs, each about 4.6 s of model_cs2, 4.2 s of model_dc, 3.3 s of model_ftoi and 0.5 s of
Icarus), the model's decks at tt in the loop bench 6.8 (the two ring decks 3.7 and the core deck
2.8 of it) and the logic bench's Icarus run 1.9 (before its model cached its terms).

That is over the budget of 130 CPU-minutes, which the same decks met the day before (107.5), and
within 35 minutes on 8 cores. The clean-clone run at 3b46c08 (code refactored, figures
unchanged) took 133.6 CPU-minutes (7927 s user, 88 s system) and 21.8 minutes, exit 0, SIGNOFF
PASS for hoiru and ptat_core: still over the budget. Against a4e67ac's decks run on the same day
(139.6), that work adds about 8 CPU-minutes (6 %) in the 3b46c08 run and 27 in the one before;
`signoff/pending` holds the budget as `ci_budget`. 707f504 confined to 2 cores
(`taskset -c 0,1` around `.ci/run` on a clean clone, empty HOME, 2026-12-25; short simulations
ran on the other six cores now and then) took 68.1 minutes and 132.1 CPU-minutes (7833 s user,
92 s system), with the same verdicts and the same NaN rerun, inside the 120 minutes that CI
allows and 2 CPU-minutes over the budget: fewer runs side by side cost less CPU time for the
same work.

The last run, at d227482 on 2026-12-26 (a clean clone, empty HOME, 8 cores), differs from
3b46c08 only in documents and one comment. It took 153.7 CPU-minutes (9116 s user, 105 s system)
and 25.2 minutes, exit 0, with the same verdicts, figures and NaN rerun, so the same work cost
15 % more CPU time than at 3b46c08.

## Use

```
make            # the loop bench at tt: the code and the temperature trimmed at 27 C, at 0, 27, 55 and 85 C, and every other loop figure
make test       # what CI runs: device tables, pytest, signoff run on every configuration, the pending list
make layout     # the drawn PTAT core: build/gds/ptat_core.gds and doc/ptat_core_layout.png
make crossings  # outside CI: each block's shortest bench at the six crossings, written to doc/crossings.rst
make datasheet RUN=build/signoff/hoiru RUN_LABEL="..."  # outside CI: the datasheet's plots and table from a finished run
make model-defaults RUN=build/signoff/hoiru RUN_LABEL="..."  # outside CI: the model's defaults from the loop bench at tt in a finished run
```

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout with the kit's PCells, Icarus Verilog (iverilog and vvp), Yosys with read_slang, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), GNU time, Python 3 with pip,
and `signoff`, the sign-off command. `make` and
`make test` install numpy, pytest and gdstk from `requirements.txt` first. `signoff run` judges every
row of the specification from the project's own benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `hoiru_analog` |
| `layout/` | the layout script of ptat_core, its PCell maker and its PNG renderer |
| `benches/` | ngspice decks, their post-processing, the commands that run the loop-length decks (loop, which also runs the model at tt, and the fref dropout), the logic and flow benches, and the crossing configuration |
| `hoiru/` | frequency extraction, bench figures, the one-point trim, the deck runner and the model's parameter fits (Python, numpy) |
| `scripts/` | the device table sweep (`make tables`), the crossings document (`make crossings`) and the decks' edge steps |
| `tables/` | generated device tables |
| `model/` | the real-number model of the analog macro |
| `rtl/` | the counter logic |
| `flow/` | the counter's OpenROAD flow configuration, constraints and timing script |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
