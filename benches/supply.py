#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from loop_run import loop_waves
from hoiru import benches
from hoiru.waves import MeasurementError

STEP = 0.12


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    vref = float(os.environ["SIGNOFF_VREF"])
    levels = {"nom": vdd, "low": round(vdd - STEP, 6), "high": round(vdd + STEP, 6)}

    # The three supplies run side by side, one ngspice thread each.
    waves = loop_waves({f"supply_{label}": {"vdd": supply} for label, supply in levels.items()})

    frequencies = {}
    for label, supply in levels.items():
        figures = benches.loop_figures(waves[f"supply_{label}"], fref, vref, supply,
                                       benches.LOOP_RELEASE, benches.LOOP_HELD)
        frequencies[supply] = figures["fptat_khz"]
        print(f"fptat_{label}_khz = {frequencies[supply]:.6g}")
    print(f"sens_pct_per_v = {benches.supply_sensitivity(frequencies, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
