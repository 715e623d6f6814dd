#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from loop_run import loop_waves
from hoiru import benches
from hoiru.waves import MeasurementError

TEMPERATURES = (0.0, 27.0, 55.0, 85.0)


def trim_codes(prefix, fref, vref, vdd):
    """Code at each temperature of TEMPERATURES, from the loop decks run once for all benches,
    side by side with one ngspice thread each. Their copies are named PREFIX_<T>C."""
    waves = loop_waves({f"{prefix}_{temp_c:g}C": {"temp_c": temp_c} for temp_c in TEMPERATURES})
    return {temp_c: benches.loop_figures(waves[f"{prefix}_{temp_c:g}C"], fref, vref, vdd,
                                         benches.LOOP_RELEASE, benches.LOOP_HELD)["code"]
            for temp_c in TEMPERATURES}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    vref = float(os.environ["SIGNOFF_VREF"])
    codes = trim_codes("trim", fref, vref, vdd)
    for temp_c in TEMPERATURES:
        print(f"code_{temp_c:g}c = {codes[temp_c]:.2f}")
    for temp_c, error in benches.trim_errors(codes).items():
        print(f"temp_error_c = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
