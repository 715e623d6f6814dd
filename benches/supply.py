#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from hoiru import benches, ngspice, read_wrdata
from hoiru.waves import MeasurementError

STEP = 0.12
HELD = "v(xdut.xvco.hold)"
RELEASE = 1e-6


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    vref = float(os.environ["SIGNOFF_VREF"])
    levels = {"nom": vdd, "low": round(vdd - STEP, 6), "high": round(vdd + STEP, 6)}
    for label, supply in levels.items():
        deck = ngspice.compose(os.path.join(ROOT, "benches", "loop.sp"), ROOT,
                               f"Hoiru loop at {supply:g} V for the supply sensitivity",
                               data_file=f"supply_{label}.txt", vdd=supply)
        with open(os.path.join(work, f"supply_{label}.sp"), "w") as out:
            out.write(deck)

    # The three supplies run side by side, one ngspice thread each.
    for note in ngspice.run_decks(work, [f"supply_{label}" for label in levels]):
        print(note)

    frequencies = {}
    for label, supply in levels.items():
        wave = read_wrdata(os.path.join(work, f"supply_{label}.txt"))
        frequencies[supply] = benches.loop_figures(wave, fref, vref, supply, RELEASE, HELD)["fptat_khz"]
        print(f"fptat_{label}_khz = {frequencies[supply]:.6g}")
    print(f"sens_pct_per_v = {benches.supply_sensitivity(frequencies, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
