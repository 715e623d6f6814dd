#!/usr/bin/env python3
"""model_mc: the real-number model's temperature error after a one-point trim at 27 C, at 0, 27, 55
and 85 C, at the corner and mismatch sample that signoff gives.

The parameters that set the code come from the short block decks (model_dc at FIT_TEMPERATURES,
model_cs2 and model_ftoi at SWITCH_TEMPERATURES), each simulated here with the run's mismatch;
Icarus then runs the model. The ring, Cint and the core's timing stay at the model's defaults:
they set how the loop settles, not where it settles, and the bench reads settled codes only."""
import os
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import model
from hoiru.model_params import CHECK_TEMPERATURES, code_parameters, corner_setting
from hoiru.trim import temperature_errors
from hoiru.waves import MeasurementError

MODEL_STEP = 20e-9


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    settings = {name: corner_setting(name) for name in ("FREF", "VDD", "VREF")}
    notes = []
    parameters, figures = code_parameters(work, jobs=1, notes=notes)
    for note in notes:
        print(note)
    for (temp_c, vdd), figure in sorted(figures.items()):
        if "fptat" in figure:
            print(f"blocks at {temp_c:g} C: fPTAT {figure['fptat'] / 1e3:.3f} kHz, "
                  f"code {4096 * figure['fptat'] / settings['FREF']:.2f}")
    # 20 ns steps: the codes at 5 ns were the same to the last printed digit, at a fifth of the time
    codes, _ = model.model_codes(work, parameters, settings, step=MODEL_STEP)
    errors = temperature_errors(codes)
    for temp_c in CHECK_TEMPERATURES:
        print(f"code_{temp_c:g}c = {codes[temp_c]:.2f}")
    for temp_c in CHECK_TEMPERATURES:
        print(f"temp_error_c = {errors[temp_c]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
