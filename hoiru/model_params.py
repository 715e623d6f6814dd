import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hoiru import design, ngspice
from hoiru.benches import mean_between, reference_gap, step_frequencies, thermal_voltage
from hoiru.frequency import crossings, cycle_average, last_outside
from hoiru.waves import MeasurementError, column, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LN8 = math.log(8)

# DRAWN COUNTS, from the netlists
CS2_UNITS = design.cs2_units()
CS1_UNITS = design.cs1_units()

# MODEL_CORE TIMING
RELEASE = 1e-6
CORE_FINAL_WINDOW = (31e-6, 43e-6)      # before fref stops at 44.3 us
RESTART_RECORD = 59e-6                  # from the first fref edge back to the end of the record
SETTLE_TOLERANCE = 0.01

# MODEL_BLOCKS TIMING
TEMPERATURES = (0.0, 27.0, 55.0, 85.0)
BALANCED_WINDOW = (4e-6, 15e-6)
STEP_WINDOW = (16.5e-6, 26.5e-6)        # istep is added at 15 us
MIN_PACKETS = 3
RESIDUE_SPAN = 1e-3                     # V of vctl drift below which the residue is a plain mean
STEP_SHARE = 0.1                        # istep over the core's current

# MODEL_RING STAIRCASE
RING_STEPS = [(4e-6, 16e-6)] + [(16e-6 + 12e-6 * k, 28e-6 + 12e-6 * k) for k in range(6)]
RING_LEVELS = (-0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.3)
RING_SETTLE = 1.5e-6
RING_GAIN_SPAN = 0.05                   # V either side of vref for the gain
RING_LEVEL_TOLERANCE = 0.01             # V between a step's held vctl and its level


def corner_setting(name):
    value = os.environ.get("SIGNOFF_" + name)
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name} is {value!r}, not a number") from None


# PTAT GENERATOR

def rise_fit(ends, means, final, origin):
    """Delay and time constant of a first-order rise that crosses half of final and enters 1 % of
    it at the same times as the per-cycle means, both from origin."""
    if not final > 0:
        raise MeasurementError(f"final current {final:.4g} A is not positive")
    half = crossings(ends, means, final / 2, "rise", hysteresis=0.0)
    half = half[half > origin]
    if len(half) == 0:
        raise MeasurementError(f"the current never rises through half of {final * 1e9:.4g} nA")
    half_time = float(half[0] - origin)
    settle = last_outside(ends, means, final, SETTLE_TOLERANCE, origin)
    tau = (settle - half_time) / math.log(0.5 / SETTLE_TOLERANCE)
    if not tau > 0:
        raise MeasurementError(
            f"settling at {settle * 1e6:.3g} us is not after the half-way point at {half_time * 1e6:.3g} us"
        )
    delay = half_time - tau * math.log(2)
    if delay < 0:
        # a rise steeper than first order at its start: no delay, and the 1 % point kept
        delay, tau = 0.0, settle / math.log(1 / SETTLE_TOLERANCE)
    return delay, tau


def settled_current(data):
    time = column(data, "time")
    return mean_between(time, column(data, "iptat"), *CORE_FINAL_WINDOW)


def decay_time(time, current, start, stop, final):
    """Time from start for the current to fall to final/e, before stop."""
    inside = (time >= start) & (time <= stop)
    falls = crossings(time[inside], current[inside], final / math.e, "fall", hysteresis=0.0)
    if len(falls) == 0:
        raise MeasurementError(
            f"Iptat does not fall to 1/e of {final * 1e9:.4g} nA between {start * 1e6:.4g} and {stop * 1e6:.4g} us"
        )
    return float(falls[0] - start)


def core_figures(data, fref, vdd):
    time = column(data, "time")
    iptat = column(data, "iptat")
    period = 1 / fref
    final = settled_current(data)
    vr = mean_between(time, column(data, "v(xdut.r)"), *CORE_FINAL_WINDOW)
    ends, means = cycle_average(time, iptat, period, RELEASE, CORE_FINAL_WINDOW[1])
    delay, tau = rise_fit(ends, means, final, RELEASE)

    last, back = reference_gap(data, fref, vdd)
    decay = decay_time(time, iptat, last + period, back, final)

    if time[-1] < back + RESTART_RECORD:
        raise MeasurementError(f"the record ends {(time[-1] - back) * 1e6:.3g} us after fref returns")
    ends, means = cycle_average(time, iptat, period, back, back + RESTART_RECORD)
    restart_delay, restart_tau = rise_fit(ends, means, final, back)
    return {
        "iptat": final,
        "vr": vr,
        "delay": delay,
        "tau": tau,
        "decay_tau": decay,
        "restart_delay": restart_delay,
        "restart_tau": restart_tau,
    }


# FTOI, INTEGRATOR AND MIRROR

def packet_ends(data, vdd, window):
    ends = crossings(column(data, "time"), column(data, "v(php1)"), vdd / 2, "fall")
    ends = ends[(ends > window[0]) & (ends < window[1])]
    if len(ends) < MIN_PACKETS:
        raise MeasurementError(
            f"{len(ends)} ph1 ends between {window[0] * 1e6:.3g} and {window[1] * 1e6:.3g} us, "
            f"at least {MIN_PACKETS} are needed"
        )
    return ends


def whole_cycles(data, name, ends):
    """Mean of a current over the whole fPTAT cycles between the first and last ph1 end."""
    return mean_between(column(data, "time"), column(data, name), ends[0], ends[-1])


def control_slope(data, ends):
    """Slope of vctl in V/s, fitted through its values at the ends of ph1."""
    vctl = np.interp(ends, column(data, "time"), column(data, "v(vctl)"))
    return float(np.polyfit(ends, vctl, 1)[0])


def blocks_figures(data, vdd):
    time = column(data, "time")
    ends = packet_ends(data, vdd, BALANCED_WINDOW)
    icore = whole_cycles(data, "icore", ends)
    icopy = whole_cycles(data, "icopy", ends)
    iin = whole_cycles(data, "iin", ends)
    iftoi = whole_cycles(data, "iftoi", ends)
    if not (icore > 0 and icopy > 0 and iin > 0 and iftoi > 0):
        raise MeasurementError(
            f"core {icore:.4g} A, copy {icopy:.4g} A, input {iin:.4g} A and Cs1 current {iftoi:.4g} A "
            "must all be positive"
        )
    charge = float(iftoi * (ends[-1] - ends[0]) / (len(ends) - 1))
    vref = np.interp(ends, time, column(data, "v(vref)"))
    residue = np.interp(ends, time, column(data, "v(y)")) - vref
    control = np.interp(ends, time, column(data, "v(vctl)")) - vref

    # The amplifier's finite gain moves y with vctl, and vctl drifts as far as fptat misses the
    # lock, so the residue is taken at vctl = vref along its fit against vctl.
    if np.ptp(control) >= RESIDUE_SPAN:
        residue_at_vref = float(np.polyval(np.polyfit(control, residue, 1), 0.0))
    else:
        residue_at_vref = float(np.mean(residue))

    # CINT FROM THE CURRENT STEP
    stepped = packet_ends(data, vdd, STEP_WINDOW)
    added = (whole_cycles(data, "iin", stepped) - whole_cycles(data, "iftoi", stepped)) - (iin - iftoi)
    slope_change = control_slope(data, stepped) - control_slope(data, ends)
    if not (added > 0 and slope_change < 0):
        raise MeasurementError(
            f"{added:.4g} A more into y moved the slope of vctl by {slope_change:.4g} V/s; "
            "more current must make it fall"
        )
    return {
        "vr": mean_between(time, column(data, "v(r)"), ends[0], ends[-1]),
        "icore": icore,
        "mirror": icopy / icore,
        "charge": charge,
        "residue": residue_at_vref,
        "cint": added / -slope_change,
    }


def pair_fit(temperatures, vr):
    """n, offset and curvature of V(R) = n VT ln 8 + offset + curve (T - 27 C)^2, least squares
    over temperature."""
    temperatures = np.asarray(temperatures, dtype=float)
    if len(temperatures) < 3:
        raise MeasurementError(f"{len(temperatures)} temperature(s) for the pair fit, at least 3 are needed")
    scale = np.array([thermal_voltage(t) for t in temperatures]) * LN8
    terms = np.column_stack((scale, np.ones_like(scale), (temperatures - 27.0) ** 2))
    n, offset, curve = np.linalg.lstsq(terms, np.asarray(vr, dtype=float), rcond=None)[0]
    return float(n), float(offset), float(curve)


def pair_at(fit, temp_c):
    n, offset, curve = fit
    return n * thermal_voltage(temp_c) * LN8 + offset + curve * (temp_c - 27.0) ** 2


def quadratic_fit(temperatures, values):
    """Value at 27 C, slope and curvature against temperature."""
    if len(temperatures) < 3:
        raise MeasurementError(f"{len(temperatures)} temperature(s) for a quadratic fit, at least 3 are needed")
    curve, slope, at_27 = np.polyfit(np.asarray(temperatures, dtype=float) - 27.0, values, 2)
    return float(at_27), float(slope), float(curve)


def quadratic_at(fit, temp_c):
    at_27, slope, curve = fit
    return at_27 + slope * (temp_c - 27.0) + curve * (temp_c - 27.0) ** 2


# RING

def ring_figures(data, vref, vdd):
    controls, frequencies = step_frequencies(data, vdd, RING_STEPS, RING_SETTLE)
    misplaced = np.abs(controls - vref - np.array(RING_LEVELS)) > RING_LEVEL_TOLERANCE
    if misplaced.any():
        raise MeasurementError(
            f"held vctl on the staircase is {np.round(controls - vref, 3).tolist()} V from vref, "
            f"not {list(RING_LEVELS)}"
        )
    near = np.abs(controls - vref) <= RING_GAIN_SPAN * 1.5
    if np.count_nonzero(near) < 2:
        raise MeasurementError(f"{np.count_nonzero(near)} staircase levels within {RING_GAIN_SPAN} V of vref")
    gain, f0 = np.polyfit(controls[near] - vref, frequencies[near], 1)
    time = column(data, "time")
    return {
        "current": mean_between(time, column(data, "icore"), RING_STEPS[0][0], RING_STEPS[-1][1]),
        "f0": float(f0),
        "gain": float(gain),
        "fmin": float(frequencies.min()),
        "fmax": float(frequencies.max()),
    }


# DECKS AND RUNS

def write_deck(work, name, body, params, temp_c=None):
    deck = ngspice.compose(os.path.join(ROOT, "benches", body), ROOT, temp_c=temp_c,
                           data_file=name + ".txt", params=params)
    with open(os.path.join(work, name + ".sp"), "w") as out:
        out.write(deck)


def run(work, names, jobs, notes):
    """Each deck through run_decks alone, at most jobs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(lambda name: ngspice.run_decks(work, [name]), names):
            notes.extend(result)


def record(work, name):
    return read_wrdata(os.path.join(work, name + ".txt"))


def settle_name(temp_c):
    return f"model_settle_{temp_c:g}C"


def block_name(temp_c):
    return f"model_blocks_{temp_c:g}C"


def model_parameters(work, jobs=2, notes=None):
    """Writes and runs the model's block decks at the corner in work, and returns the parameters
    of model/hoiru_model.sv under their names there. Notes on decks run again go into notes."""
    notes = [] if notes is None else notes
    fref, vref = corner_setting("FREF"), corner_setting("VREF")
    vdd, corner_temp = corner_setting("VDD"), corner_setting("TEMP")
    if corner_temp not in TEMPERATURES:
        raise MeasurementError(f"corner temperature {corner_temp:g} C is not one of the block decks' {TEMPERATURES}")

    # CORE FIRST
    # The core runs settled at the other temperatures beside its release and dropout deck, and
    # the other decks then run the pair, the copies and the ring at the core's own current.
    others = [t for t in TEMPERATURES if t != corner_temp]
    write_deck(work, "model_core", "model_core.sp", {})
    for temp_c in others:
        write_deck(work, settle_name(temp_c), "model_settle.sp", {}, temp_c)
    run(work, ["model_core"] + [settle_name(t) for t in others], jobs, notes)
    core = core_figures(record(work, "model_core"), fref, vdd)
    currents = {t: settled_current(record(work, settle_name(t))) for t in others}
    currents[corner_temp] = core["iptat"]

    # BLOCKS AND RING
    # fptat is set near the lock from Cs1 as a share of Cs2. An error of a few % only tilts vctl
    # over the record.
    write_deck(work, "model_ring", "model_ring.sp", {"icore": core["iptat"]})
    charge_per_volt = core["iptat"] / core["vr"] / fref * CS1_UNITS / CS2_UNITS
    for temp_c in TEMPERATURES:
        current = currents[temp_c]
        write_deck(work, block_name(temp_c), "model_blocks.sp", {
            "icore": current,
            "fptat": current / (charge_per_volt * vref),
            "istep": STEP_SHARE * current,
        }, temp_c)
    run(work, ["model_ring"] + [block_name(t) for t in TEMPERATURES], jobs, notes)
    ring = ring_figures(record(work, "model_ring"), vref, vdd)
    blocks = {t: blocks_figures(record(work, block_name(t)), vdd) for t in TEMPERATURES}

    # FITS
    # Cs2 is what the core's copy into y makes of the pair's V(R) at each temperature.
    pair = pair_fit(TEMPERATURES, [blocks[t]["vr"] for t in TEMPERATURES])
    mirror = blocks[corner_temp]["mirror"]
    cs2 = quadratic_fit(TEMPERATURES, [
        currents[t] / (mirror * fref * CS2_UNITS * pair_at(pair, t)) for t in TEMPERATURES
    ])
    residue = quadratic_fit(TEMPERATURES, [blocks[t]["residue"] for t in TEMPERATURES])
    levels = np.array([CS1_UNITS * (vref + quadratic_at(residue, t)) for t in TEMPERATURES])
    charges = np.array([blocks[t]["charge"] for t in TEMPERATURES])
    cs1_unit = float(np.dot(levels, charges) / np.dot(levels, levels))

    return {
        "CS2_UNITS": float(CS2_UNITS),
        "CS2_UNIT": cs2[0],
        "CS2_SLOPE": cs2[1] / cs2[0],
        "CS2_CURVE": cs2[2] / cs2[0],
        "PAIR_N": pair[0],
        "PAIR_OFFSET": pair[1],
        "PAIR_CURVE": pair[2],
        "MIRROR_INT": mirror,
        "CORE_DELAY": core["delay"],
        "CORE_TAU": core["tau"],
        "CORE_DECAY_TAU": core["decay_tau"],
        "CORE_RESTART_DELAY": core["restart_delay"],
        "CORE_RESTART_TAU": core["restart_tau"],
        "VDD": vdd,
        "VREF": vref,
        "CS1_UNITS": float(CS1_UNITS),
        "CS1_UNIT": cs1_unit,
        "RESIDUE": residue[0],
        "RESIDUE_SLOPE": residue[1],
        "RESIDUE_CURVE": residue[2],
        "CINT": blocks[corner_temp]["cint"],
        "RING_CURRENT": ring["current"],
        "RING_F0": ring["f0"],
        "RING_GAIN": ring["gain"],
        "RING_FMIN": ring["fmin"],
        "RING_FMAX": ring["fmax"],
    }
