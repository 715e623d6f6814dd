#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)

import model
from hoiru import benches, ngspice, read_wrdata
from hoiru.model_params import model_parameters
from hoiru.trim import ZERO_CELSIUS, one_point_gain, temperature_errors
from hoiru.waves import MeasurementError

TRIM_TEMPERATURES = (0.0, 27.0, 55.0, 85.0)
TRIM_TEMPERATURE = 27.0
NOMINAL_VDD = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
MODEL_CORNER = "tt_1p20V_27C"
RECORD_MARGIN = 3e-6    # after a deck's window, for the fPTAT edge that closes it
# The three corners' loop benches run at once, beside the other benches, so each runs a third of
# the cores' worth of decks at a time. 24 decks of 15 us on 8 cores took 51.4 s of CPU each, and
# 8 of them 39.2 s.
LOOP_JOBS = max(1, len(os.sched_getaffinity(0)) // 3)


def deck_settings(temp_c, vdd):
    """(temperature, supply) of every deck that the rows need at a corner, each once, the
    corner's own first."""
    wanted = [(temp_c, vdd)]
    wanted += [(temp, NOMINAL_VDD) for temp in TRIM_TEMPERATURES]
    wanted += [(TRIM_TEMPERATURE, supply) for supply in SUPPLIES]
    wanted += [(85.0, vdd)]
    return list(dict.fromkeys((float(temp), round(supply, 6)) for temp, supply in wanted))


def deck_name(temp_c, vdd):
    return f"loop_{temp_c:g}c_{round(vdd * 1000)}mv"


def deck_window(setting):
    """(delay from the release, fREF cycles) of the window a deck reads its code over: 64 cycles
    in the trim's reference deck, as code_typ is defined, and 32 in every other."""
    return benches.CODE_WINDOW if setting == (TRIM_TEMPERATURE, NOMINAL_VDD) else benches.SETTLED_WINDOW


def deck_stop(setting, fref):
    """End of a deck's record: its window, and room for the edge after it (under 2.5 us)."""
    delay, cycles = deck_window(setting)
    return benches.LOOP_RELEASE + delay + cycles / fref + RECORD_MARGIN


def write_decks(work, settings, fref):
    names = []
    for temp_c, vdd in settings:
        name = deck_name(temp_c, vdd)
        deck = ngspice.compose(os.path.join(BENCHES, "loop.sp"), ROOT, temp_c=temp_c,
                               data_file=name + ".txt", vdd=vdd)
        deck = ngspice.with_stop_time(deck, deck_stop((temp_c, vdd), fref))
        with open(os.path.join(work, name + ".sp"), "w") as out:
            out.write(deck)
        names.append(name)
    return names


def deck_figures(data, fref, vref, vdd, window):
    """Settled code, power and lock state, and the wake-up time from the release."""
    release, held = benches.LOOP_RELEASE, benches.LOOP_HELD
    figures = benches.loop_figures(data, fref, vref, vdd, release, held, window)
    figures.update(benches.wakeup_figures(data, fref, vref, vdd, release, held, window))
    return figures


def row_figures(figures, corner_temp, corner_vdd):
    """The rows' figures from the figures of each deck, keyed by (temperature, supply)."""
    codes = {temp: figures[temp, NOMINAL_VDD]["code"] for temp in TRIM_TEMPERATURES}
    frequencies = {supply: figures[TRIM_TEMPERATURE, supply]["fptat_khz"] for supply in SUPPLIES}
    return {
        "codes": codes,
        "errors": temperature_errors(codes, TRIM_TEMPERATURE),
        "code_27c": codes[TRIM_TEMPERATURE],
        "code_85c": figures[85.0, corner_vdd]["code"],
        "wakeup_us": figures[corner_temp, corner_vdd]["wakeup_us"],
        "active_uw": figures[TRIM_TEMPERATURE, NOMINAL_VDD]["active_uw"],
        "frequencies": frequencies,
        "sens_pct_per_v": benches.supply_sensitivity(frequencies, NOMINAL_VDD),
    }


def print_rows(rows):
    gain = one_point_gain(rows["code_27c"], TRIM_TEMPERATURE)
    for temp, code in rows["codes"].items():
        print(f"code_{temp:g}c_1200mv = {code:.2f}")
        print(f"temperature_{temp:g}c = {gain * code - ZERO_CELSIUS:.3f}")
    for error in rows["errors"].values():
        print(f"temp_error_c = {error:.4f}")
    for supply, frequency in rows["frequencies"].items():
        print(f"fptat_27c_{round(supply * 1000)}mv_khz = {frequency:.6g}")
    for name in ("code_27c", "code_85c", "wakeup_us", "active_uw", "sens_pct_per_v"):
        print(f"{name} = {rows[name]:.6g}")


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    fref, vref = float(os.environ["SIGNOFF_FREF"]), float(os.environ["SIGNOFF_VREF"])

    settings = deck_settings(temp_c, vdd)
    names = write_decks(work, settings, fref)

    # The model's block decks run beside the loop decks at typical.
    notes = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(model_parameters, work, notes=notes) if corner == MODEL_CORNER else None
        notes += ngspice.run_decks(work, names, LOOP_JOBS)
        # The supply figure rests on differences of 0.1 to 0.3 % between three decks, and a
        # change of step cap alone moved a deck's code by 0.06 %, so the three end with one cap.
        notes += ngspice.equal_caps(work, [deck_name(TRIM_TEMPERATURE, supply) for supply in SUPPLIES],
                                    LOOP_JOBS)
        parameters = blocks.result()[0] if blocks else None
    for note in notes:
        print(note)

    figures = {}
    for setting, name in zip(settings, names):
        data = read_wrdata(os.path.join(work, name + ".txt"))
        figures[setting] = deck_figures(data, fref, vref, setting[1], deck_window(setting))
    rows = row_figures(figures, temp_c, round(vdd, 6))
    print_rows(rows)

    if parameters is not None:
        print_model(work, parameters, rows, fref, vref, vdd)


def print_model(work, parameters, rows, fref, vref, vdd):
    """The model's codes beside the transistors', its agreement, its supply sensitivity, wake-up
    and recovery from an fref stop (the last three printed only, beside the transistors'), and
    its parameters as model_defaults.svh for make model-defaults."""
    settings = {"FREF": fref, "VDD": vdd, "VREF": vref}
    with open(os.path.join(work, "model_defaults.svh"), "w") as out:
        out.write(model.defaults_text(parameters, f"{MODEL_CORNER}, run folder {os.path.abspath(work)}"))
    codes, supply_codes = model.model_codes(work, parameters, settings, supplies=True)
    differences, worst = model.agreement(codes, rows["codes"])
    for temp in TRIM_TEMPERATURES:
        print(f"code_model_{temp:g}c = {codes[temp]:.2f}")
        print(f"model_difference_{temp:g}c = {differences[temp]:.4f}")
    print(f"model_agreement_c = {worst:.4f}")
    print(f"model_sens_pct_per_v = {benches.supply_sensitivity(supply_codes, NOMINAL_VDD):.6g}")
    print(f"model_wakeup_us = {model.model_wakeup(work, parameters, settings) * 1e6:.4g}")
    print(f"model_dropout_us = {model.model_dropout(work, parameters, settings) * 1e6:.4g}")

if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
