#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from hoiru import benches, ngspice, read_wrdata
from hoiru.waves import MeasurementError

TEMPERATURES = (0.0, 27.0, 55.0, 85.0)
HELD = "v(xdut.xvco.hold)"
RELEASE = 1e-6


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    vref = float(os.environ["SIGNOFF_VREF"])
    names = {temp_c: f"trim_{temp_c:g}C" for temp_c in TEMPERATURES}
    for temp_c, name in names.items():
        deck = ngspice.compose(os.path.join(ROOT, "benches", "loop.sp"), ROOT,
                               f"Hoiru loop at {temp_c:g} C for the one-point trim", temp_c, name + ".txt")
        with open(os.path.join(work, name + ".sp"), "w") as out:
            out.write(deck)

    # The four temperatures run side by side, one ngspice thread each.
    for note in ngspice.run_decks(work, list(names.values())):
        print(note)

    codes = {}
    for temp_c, name in names.items():
        wave = read_wrdata(os.path.join(work, name + ".txt"))
        codes[temp_c] = benches.loop_figures(wave, fref, vref, vdd, RELEASE, HELD)["code"]
        print(f"code_{temp_c:g}c = {codes[temp_c]:.2f}")
    for temp_c, error in benches.trim_errors(codes).items():
        print(f"temp_error_c = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
