Hoiru temperature sensor macro
==============================

Hoiru is an on-die temperature sensor macro on IHP SG13G2 for an optical-link transceiver. A
frequency-locked loop sets a clock, fPTAT, proportional to absolute temperature, and the counter
logic turns it into a 12-bit code over 4096 cycles of the 1 MHz reference:

    code = 4096 fPTAT / fREF = 4096 (Cs2/Cs1) n_eff VT ln 8 / vref

A gain fitted at 27 C (a one-point trim) turns the code into a temperature. The code is near 1894
at 27 C and 2269 at 85 C at typical, about 6.5 counts a degree (CI run of 2026-12-25 at 707f504).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Function
   * - vdd, vss
     - analog
     - supply
     - 1.2 V core supply and ground
   * - pd
     - analog, logic
     - in
     - power-down, high; gates both clocks and cuts every analog branch
   * - fref
     - analog
     - in
     - 1 MHz reference clock
   * - vref
     - analog
     - in
     - 0.6 V reference. In power-down it supplies the leakage of the nodes that the presets hold
       at vref (y and vctl).
   * - fptat
     - analog
     - out
     - PTAT clock, rail to rail, to the counter's clk_ptat
   * - clk_ref, clk_ptat
     - logic
     - in
     - fREF and fPTAT
   * - rst_n
     - logic
     - in
     - asynchronous reset, low
   * - code[11:0]
     - logic
     - out
     - fPTAT cycles in the last 4096-cycle gate
   * - valid
     - logic
     - out
     - high for a code from 1000 to 4094 from a gate in which fptat ran throughout
   * - seq[1:0]
     - logic
     - out
     - counts delivered codes

Operating conditions
--------------------

- Supply 1.08 to 1.32 V (sg13_lv core supply), 0 to 85 C.
- fREF 1 MHz, vref 0.6 V, both supplied by the chip.
- At power-up vref must rise with vdd, never ahead of it, or pd must be held high until vdd is
  up. With vref at 0.6 V before vdd rises and pd low, the PTAT generator started over 100 us
  after a 100 us ramp at ss 0 C 1.08 V, against the 20 us allowed (runs outside CI of
  2026-12-26).
- The first code arrives 4180 fREF cycles (4.2 ms) after pd or rst_n is released, and one follows
  every 4116 cycles. The loop is within 1 % of its final fPTAT within 50 us of the release.

Performance
-----------

Every row of the specification is judged by ``signoff run signoff/hoiru.toml``. The PTAT generator
is simulated from its extracted layout (capacitance only), the other analog blocks from their
schematics with estimated wire loads, the model rows from the real-number model (against the
transistors, and alone from the short block decks that give its parameters, with and without
mismatch), and the logic rows from Icarus and the OpenROAD flow. The last four rows are the
project's own. "Worst" is the figure furthest
towards the limit, at the corner in "Where".

.. include:: datasheet_table.rst

Plots
-----

Each plot names the run that made it. ``make datasheet RUN=... RUN_LABEL=...`` regenerates the
plots and the table above from a finished signoff run.

.. image:: datasheet_code.png

.. image:: datasheet_error.png

.. image:: datasheet_wakeup.png

.. image:: ptat_core_layout.png

Limitations
-----------

- Supply sensitivity meets its 2 %/V limit at every corner (0.38 to 0.92 %/V) but not the
  0.8 %/V stretch at ss. Each figure carries about 0.3 %/V of the simulator's time-step error
  (fPTAT within 0.033 % of a 0.5 ns step cap, over a 0.12 V step).
- The start-up figures are for vref rising with the supply. After a 100 us supply ramp at ss 0 C
  1.08 V the PTAT generator reaches half its current only at the end of the ramp and settles
  15 us later, against 20 us allowed.
- Every loop and core deck puts 1 TOhm from every node to ground (ngspice's rshunt), and the
  wake-up figures (19 to 30 us) hold with it. At ss 0 C 1.08 V the presets of y and vctl sit
  below threshold, and the shunt holds y and vctl at vref in power-down. Without it, after a
  long power-down the presets let y and vctl fall well below vref, and the wake-up is longer
  than 30 us.
- The late-fref figure (13 to 14 us) also holds with that shunt. Without it, at ss 0 C 1.08 V
  the start-up is not re-armed while fref is absent, and this row, which no requirement sets,
  fails there.
- The power-down current (6.83 nA at ff 85 C 1.32 V) is the current from vdd. The current that
  vref supplies in power-down is not counted in it (11.6 nA at ff 85 C 1.32 V in a run outside
  CI of 2026-12-26).
- Cs1 is not drawn yet. When it is drawn beside Cs2 its wiring enters the gain, and the code moves.
- The model's temperature error under mismatch (a stretch row) passes the stretch's 2.5 C in 1
  of 20 samples at typical (+2.67 C), 2 of 20 at ss and 3 of 20 at ff (+2.92 C at worst);
  without mismatch it is +1.87 C at worst (ss).
- The real-number model takes each parameter from a short deck of its block. At typical its code
  sits 0.4 % above the transistors' and its trimmed temperature within 0.11 C of theirs; it
  wakes in 18 us against the transistors' 29 us, recovers from a 100 us stop of fref in 44 us
  against 46 us, and moves 0.10 %/V with the supply against 0.38 %/V.
- ngspice's devices are silent in transient, so no noise figure is given.
