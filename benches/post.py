#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from hoiru import benches, design, read_wrdata
from hoiru.waves import MeasurementError

RELEASE = benches.LOOP_RELEASE
RAMP_END = 100e-6       # ptat_start supply ramp
CS2_UNIT = 74.62e-15    # a 7 um x 7 um cap_cmim unit as modelled
CS2_WIRING = 42.9e-15   # the extracted wiring of cs2
CS2 = design.cs2_units() * CS2_UNIT + CS2_WIRING
PHASE_START = 1.5e-6    # nonoverlap gaps are read after the first cycle
PHASES = {
    "ref": (("v(phr1)", "v(phr1b)"), ("v(phr2)", "v(phr2b)")),
    "ptat": (("v(php1)", "v(php1b)"), ("v(php2)", "v(php2b)")),
}
VCTL_STEPS = [(22e-6 + 12e-6 * k, 34e-6 + 12e-6 * k) for k in range(9)]
VCTL_SETTLE = 1.5e-6


def setting(name):
    value = os.environ.get("SIGNOFF_" + name)
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name} is not set")
    return float(value)


def data(name):
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def main(bench):
    vdd, temp = setting("VDD"), setting("TEMP")
    fref, vref = setting("FREF"), setting("VREF")
    if bench == "ptat_settle":
        figures = benches.ptat_settle_figures(data("ptat.txt"), fref, temp, CS2, RELEASE)
    elif bench == "ptat_late_fref":
        figures = benches.ptat_late_figures(data("ptat.txt"), fref, vdd, temp, CS2, RELEASE)
    elif bench == "loop_fref_dropout":
        figures = benches.dropout_figures(data("loop_fref_dropout.txt"), fref, vref, vdd, benches.LOOP_HELD)
    elif bench == "ptat_start":
        figures = benches.ptat_start_figures(data("ptat.txt"), fref, temp, CS2, RAMP_END)
    elif bench == "nonoverlap":
        figures = benches.nonoverlap_figures(data("phases.txt"), vdd, PHASE_START, PHASES)
    elif bench == "vco":
        window = (VCTL_STEPS[0][0], VCTL_STEPS[-1][1])
        figures = benches.vco_figures(data("vco.txt"), fref, vref, vdd, VCTL_STEPS, VCTL_SETTLE, window)
    elif bench == "pd":
        figures = {"ipd_na": benches.powerdown_current(data("pd.txt"), fref, 20e-6) * 1e9}
    else:
        raise MeasurementError(f"unknown bench {bench!r}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except MeasurementError as error:
        print(f"no figure: {error}")
        sys.exit(1)
