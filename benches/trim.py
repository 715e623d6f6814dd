#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from hoiru import benches, read_wrdata
from hoiru.waves import MeasurementError

TEMPERATURES = (0.0, 27.0, 55.0, 85.0)
HELD = "v(xdut.xvco.hold)"
RELEASE = 1e-6


def loop_deck(temp_c, data_file):
    """The loop bench at one temperature, on the corner's header and netlist."""
    header = open(os.environ["SIGNOFF_HEADER"]).read().splitlines()
    header = [line for line in header if not line.lower().startswith(".temp")]
    body = open(os.path.join(ROOT, "benches", "loop.sp")).read().splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    body = [line.replace("spice/hoiru_analog.spice", os.path.join(ROOT, "spice", "hoiru_analog.spice"))
            .replace("benches/edge_steps.spice", os.path.join(ROOT, "benches", "edge_steps.spice"))
            .replace("wrdata loop.txt", f"wrdata {data_file}") for line in body]
    lines = [f"Hoiru loop at {temp_c:g} C for the one-point trim"] + header
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}", f".temp {temp_c:g}"] + body + [".end"]
    return "\n".join(lines) + "\n"


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    vref = float(os.environ["SIGNOFF_VREF"])
    names = {temp_c: f"trim_{temp_c:g}C" for temp_c in TEMPERATURES}
    for temp_c, name in names.items():
        with open(os.path.join(work, name + ".sp"), "w") as deck:
            deck.write(loop_deck(temp_c, name + ".txt"))

    # The four temperatures run side by side, one ngspice thread each.
    runs = {}
    for temp_c, name in names.items():
        log = open(os.path.join(work, name + ".log"), "w")
        runs[temp_c] = (subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=work, stdout=log,
                                         stderr=subprocess.STDOUT), log)
    failed = []
    for temp_c, (run, log) in runs.items():
        if run.wait() != 0:
            failed.append(f"{temp_c:g} C")
        log.close()
    if failed:
        raise MeasurementError(f"ngspice failed at {', '.join(failed)}, see the trim_*.log files")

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
