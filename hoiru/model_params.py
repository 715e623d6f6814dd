"""The real-number model's parameters, each from a short deck of the block that it describes.

The code is 4096 fPTAT / fREF, and the loop locks where the copy of Iptat into y equals the charge
that Cs1 takes from y in each fPTAT cycle:

    Iptat = fREF Q2(V(R))          the pair's V(R) at Iptat, drawn through Cs2 (model_dc, model_cs2)
    mirror Iptat = fPTAT Q1        the copy into y (model_dc), Cs1's charge at y (model_ftoi)
    y = vref + residue             the integrator's offset and Iptat over its gm (model_dc)

The pair's figures are taken at FIT_TEMPERATURES and Cs2's and Cs1's at SWITCH_TEMPERATURES, none
of which is a temperature that the model is checked at, and fitted over temperature as the
model's equations have it. At the corner that
holds the model's agreement, the supply terms come from the same decks at 27 C and three supplies,
and the ring, Cint and the core's timing from their own decks.
"""
import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hoiru import design, ngspice
from hoiru.benches import mean_between, reference_gap, step_frequencies, thermal_voltage
from hoiru.frequency import crossings, cycle_average, last_outside
from hoiru.netlist import NetlistError, logical_lines
from hoiru.waves import MeasurementError, column, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LN8 = math.log(8)

# DRAWN COUNTS, from the netlists
CS2_UNITS = design.cs2_units()
CS1_UNITS = design.cs1_units()

# TEMPERATURES AND SUPPLIES
CHECK_TEMPERATURES = (0.0, 27.0, 55.0, 85.0)     # the model's codes, against the transistors'
FIT_TEMPERATURES = (-5.0, 13.0, 40.0, 70.0, 95.0)      # model_dc
SWITCH_TEMPERATURES = (-5.0, 40.0, 95.0)                # model_cs2 and model_ftoi
SUPPLY_TEMPERATURE = 27.0
SUPPLIES = (1.08, 1.2, 1.32)
RING_TEMPERATURES = (13.0, 70.0)
CINT_TEMPERATURES = (13.0, 70.0)

# MODEL_DC
DC_SCALE = "i-sweep"
MIRROR_SPAN = 0.05          # a copy further than this from the sink is a failed operating point

# MODEL_CS2 AND MODEL_FTOI
# Each clock starts at 0.3 us. model_cs2 counts cycles 4 to 6, after R has settled, model_ftoi
# cycles 0 to 2. The charge meter is read at the end of the phase in each cycle of a range, so a
# range of three cycles counts the charge of its last two.
SWITCH_START = 0.3e-6
QMETER = 1e-12              # F of the charge meter Cq
MIN_PACKETS = 3             # ends of the phase, two whole cycles
CS2_CYCLES = (4, 6)
FTOI_CYCLES = (0, 2)
# Where model_cs2 starts R: the pair's operating point with Cs2 at this many F a unit. R then finds
# its own level; a start 3 % off leaves the charge per cycle about 0.05 % off.
CS2_UNIT_GUESS = 76e-15

# MODEL_CINT
CINT_WINDOWS = ((5e-6, 6.8e-6), (8e-6, 9.8e-6))   # icore in, then out of y

# MODEL_CORE TIMING
RELEASE = 1e-6
CORE_FINAL_WINDOW = (31e-6, 43e-6)      # before fref stops at 44.3 us
RESTART_RECORD = 59e-6                  # from the first fref edge back to the end of the record
SETTLE_TOLERANCE = 0.01

# MODEL_RING STAIRCASE
RING_STEPS = [(4e-6, 12e-6)] + [(12e-6 + 8e-6 * k, 20e-6 + 8e-6 * k) for k in range(6)]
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


# PAIR, MIRROR AND RESIDUE (MODEL_DC)

def dc_curves(data):
    """V(R), the copy into y over the current at R, and y - vref, against the current at R."""
    current = column(data, DC_SCALE)
    vr = column(data, "v(xdut.r)")
    mirror = column(data, "icopy") / current
    if len(current) < 3 or not np.all(current > 0):
        raise MeasurementError(f"the DC sweep holds {len(current)} points, not 3 or more positive currents")
    wrong = np.abs(mirror - 1) > MIRROR_SPAN
    if wrong.any():
        index = int(np.argmax(wrong))
        raise MeasurementError(
            f"the copy into y is {mirror[index]:.4g} of the {current[index] * 1e9:.4g} nA at R, "
            f"more than {MIRROR_SPAN:.0%} away: a failed operating point"
        )
    if np.any(np.diff(vr) <= 0):
        raise MeasurementError("V(R) does not rise with the current at R")
    return {"current": current, "vr": vr, "gate": column(data, "v(xdut.g)"), "mirror": mirror,
            "residue": column(data, "residue")}


def slope_voltage(curves, current):
    """n VT of M2 at current: the rise of its gate over its source, g - V(R), for each e-fold of
    the current, along the DC sweep."""
    log_current = np.log(curves["current"])
    slope = np.gradient(curves["gate"] - curves["vr"], log_current)
    value = float(np.interp(math.log(current), log_current, slope))
    if not value > 0:
        raise MeasurementError(f"M2's gate falls against V(R) as the current rises, at {current * 1e9:.4g} nA")
    return value


def operating_point(curves, line, fref):
    """The core's operating point: the current at which the pair's V(R) draws through Cs2 what the
    pair carries, Iptat = fref (slope V(R) + intercept). V(R), the mirror and the residue are
    taken along quadratics in the logarithm of the current through the four points around it:
    straight lines between points 20 nA apart put V(R) up to 0.4 % off."""
    slope, intercept = line
    current = curves["current"]
    excess = fref * (slope * curves["vr"] + intercept) - current
    changes = np.nonzero(np.diff(np.sign(excess)))[0]
    if len(changes) != 1:
        raise MeasurementError(
            f"Cs2 draws the pair's current {len(changes)} times between {current[0] * 1e9:.4g} and "
            f"{current[-1] * 1e9:.4g} nA, not once"
        )
    k = int(changes[0])
    first = max(0, min(k - 1, len(current) - 4))
    near = slice(first, first + 4)
    x = np.log(current[near])
    fits = {name: np.polyfit(x, curves[name][near], 2) for name in ("vr", "mirror", "residue")}

    def gap(log_current):
        return fref * (slope * np.polyval(fits["vr"], log_current) + intercept) - math.exp(log_current)

    low, high = math.log(current[k]), math.log(current[k + 1])
    for _ in range(60):
        middle = (low + high) / 2
        if np.sign(gap(middle)) == np.sign(gap(low)):
            low = middle
        else:
            high = middle
    root = (low + high) / 2
    point = {"iptat": math.exp(root)}
    for name, fit in fits.items():
        point[name] = float(np.polyval(fit, root))
    return point


# CS2 AND CS1 (MODEL_CS2, MODEL_FTOI)

def cycle_span(first, last, frequency):
    """Start of cycle first and end of cycle last, counted from SWITCH_START."""
    return SWITCH_START + first / frequency, SWITCH_START + (last + 1) / frequency


def cycle_charges(data, phase, vdd, frequency, cycles):
    """Charge per cycle taken from the held node, for each (first, last) range of cycles counted
    from SWITCH_START, read from the charge meter at the ends of the phase inside the range."""
    time = column(data, "time")
    meter = column(data, "v(qmeter)")
    ends = crossings(time, column(data, phase), vdd / 2, "fall")
    charges = []
    for first, last in cycles:
        start, stop = cycle_span(first, last, frequency)
        inside = ends[(ends > start) & (ends < stop)]
        if len(inside) < MIN_PACKETS:
            raise MeasurementError(
                f"{len(inside)} ends of {phase} between {start * 1e6:.3g} and {stop * 1e6:.3g} us, "
                f"at least {MIN_PACKETS} are needed"
            )
        counted = np.interp(inside, time, meter)
        charge = -(counted[-1] - counted[0]) * QMETER / (len(inside) - 1)
        if not charge > 0:
            raise MeasurementError(f"the held node took {charge:.4g} C a cycle; it must give charge")
        charges.append(float(charge))
    return charges


def cs2_capacitance(data, vdd, fref, nvt):
    """Cs2 as the pair sees it in model_cs2: the charge per cycle that M2 gives over the level of
    R at which a steady M2 would give that current, the log-mean-exp of R's ripple. This is the
    V(R) of model_dc at the same current, since there R is steady."""
    charge, = cycle_charges(data, "v(phr1)", vdd, fref, (CS2_CYCLES,))
    time, level = column(data, "time"), column(data, "v(r)")
    start, stop = cycle_span(*CS2_CYCLES, fref)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"under 3 points of R between {start * 1e6:.3g} and {stop * 1e6:.3g} us")
    weights = np.exp(-(level[inside] - level[inside].mean()) / nvt)
    effective = level[inside].mean() - nvt * math.log(
        np.trapezoid(weights, time[inside]) / (time[inside][-1] - time[inside][0]))
    if not effective > 0:
        raise MeasurementError(f"R sits at {effective * 1e3:.4g} mV")
    return charge / effective


def cs2_branch(netlist):
    """A subcircuit cs2_branch (phr1 phr2 r vss) of ptat_core's switched capacitor as the netlist
    that signoff gives has it: every element on the node cs2 (the cap units, both switches and,
    when ptat_core is drawn, the wiring that its extraction found), and every capacitor on R (Cp
    and its wiring), whose far plate goes to vss where it sits on a node that the subcircuit does
    not have. The pair's M2 and the re-arm switch's gate on R are left out."""
    try:
        lines = logical_lines(open(netlist).read())
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error.strerror}") from None
    except NetlistError as error:
        raise MeasurementError(f"{netlist}: {error}") from None
    inside, found, body = False, False, []
    ports = {"cs2", "phr1", "phr2", "r", "vss"}
    for line in lines:
        # logical_lines leaves the rest of a line after $ in place, which ngspice also reads as a
        # comment
        line = line.split("$")[0]
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ptat_core"
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and "cs2" in fields[1:]:
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            strange = sorted(set(nodes) - ports)
            if strange:
                raise MeasurementError(f"{fields[0]} joins cs2 to {', '.join(strange)}, which cs2_branch does not have")
            body.append(line)
        elif inside and "r" in fields[1:3] and (keyword.startswith("c") or "cap_cmim" in fields):
            body.append(" ".join([fields[0]] + [n if n in ports else "vss" for n in fields[1:3]] + fields[3:]))
    if not found:
        raise MeasurementError(f"{netlist} has no subcircuit ptat_core")
    units = sum(1 for line in body if "cap_cmim" in line.split() and "cs2" in line.split())
    if units != CS2_UNITS:
        raise MeasurementError(f"ptat_core in {netlist} has {units} cap units on cs2, its schematic {CS2_UNITS}")
    if not any("cap_cmim" in line.split() and "r" in line.split()[1:3] for line in body):
        raise MeasurementError(f"ptat_core in {netlist} has no cap unit on R")
    return "\n".join([".subckt cs2_branch phr1 phr2 r vss", *body, ".ends cs2_branch"]) + "\n"


# INTEGRATOR (MODEL_CINT)

def cint_figure(data, icore):
    """Cint from the change of vctl's slope when icore into y turns into icore out of it."""
    time, vctl = column(data, "time"), column(data, "v(vctl)")
    slopes = []
    for start, stop in CINT_WINDOWS:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasurementError(f"under 3 points of vctl between {start * 1e6:.3g} and {stop * 1e6:.3g} us")
        slopes.append(float(np.polyfit(time[inside], vctl[inside], 1)[0]))
    change = slopes[1] - slopes[0]
    if not change > 0:
        raise MeasurementError(
            f"vctl's slope went from {slopes[0]:.4g} to {slopes[1]:.4g} V/s when the current into y "
            "turned; it must rise"
        )
    return 2 * icore / change


# PTAT GENERATOR TIMING (MODEL_CORE)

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
    final = mean_between(time, iptat, *CORE_FINAL_WINDOW)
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
        "delay": delay,
        "tau": tau,
        "decay_tau": decay,
        "restart_delay": restart_delay,
        "restart_tau": restart_tau,
    }


# RING (MODEL_RING)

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


# FITS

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


def line_fit(temperatures, values):
    """Value at 27 C and slope against temperature, through two or more temperatures."""
    if len(temperatures) < 2:
        raise MeasurementError(f"{len(temperatures)} temperature(s) for a line, at least 2 are needed")
    slope, at_27 = np.polyfit(np.asarray(temperatures, dtype=float) - 27.0, values, 1)
    return float(at_27), float(slope)


def supply_slope(values):
    """d value / d vdd over SUPPLIES, {supply: value}, by least squares."""
    supplies = np.array(sorted(values))
    return float(np.polyfit(supplies, [values[s] for s in supplies], 1)[0])


def temperature_parameters(figures, vdd):
    """The model's PTAT-generator and loop parameters from the figures at each temperature,
    {temperature: figures of block_figures}, at the supply vdd; Cs1 where it has a figure."""
    temps = sorted(figures)
    pair = pair_fit(temps, [figures[t]["vr"] for t in temps])
    fits = {}
    for name in ("cs2", "mirror", "residue", "cs1"):
        where = [t for t in temps if name in figures[t]]
        fits[name] = quadratic_fit(where, [figures[t][name] for t in where])
    return {
        "VDD_FIT": vdd,
        "PAIR_N": pair[0],
        "PAIR_OFFSET": pair[1],
        "PAIR_CURVE": pair[2],
        "CS2_UNITS": float(CS2_UNITS),
        "CS2_UNIT": fits["cs2"][0],
        "CS2_SLOPE": fits["cs2"][1] / fits["cs2"][0],
        "CS2_CURVE": fits["cs2"][2] / fits["cs2"][0],
        "MIRROR": fits["mirror"][0],
        "MIRROR_SLOPE": fits["mirror"][1] / fits["mirror"][0],
        "MIRROR_CURVE": fits["mirror"][2] / fits["mirror"][0],
        "RESIDUE": fits["residue"][0],
        "RESIDUE_SLOPE": fits["residue"][1],
        "RESIDUE_CURVE": fits["residue"][2],
        "CS1_UNITS": float(CS1_UNITS),
        "CS1_UNIT": fits["cs1"][0],
        "CS1_SLOPE": fits["cs1"][1] / fits["cs1"][0],
        "CS1_CURVE": fits["cs1"][2] / fits["cs1"][0],
    }


def supply_parameters(figures):
    """Supply terms from the figures at SUPPLY_TEMPERATURE, {supply: figures}: V(R) and the
    residue in V/V, the rest relative to their value at the middle supply, in 1/V."""
    middle = sorted(figures)[len(figures) // 2]
    terms = {}
    for name, key, relative in (("vr", "PAIR_SUPPLY", False), ("residue", "RESIDUE_SUPPLY", False),
                                ("cs2", "CS2_SUPPLY", True), ("mirror", "MIRROR_SUPPLY", True),
                                ("cs1", "CS1_SUPPLY", True)):
        slope = supply_slope({s: figures[s][name] for s in figures})
        terms[key] = slope / figures[middle][name] if relative else slope
    return terms


# DECKS AND RUNS

def deck_name(kind, temp_c, vdd):
    return f"model_{kind}_{temp_c:g}c_{round(vdd * 1000)}mv"


def write_deck(work, name, body, params, temp_c=None, vdd=None, stop=None):
    deck = ngspice.compose(os.path.join(ROOT, "benches", body), ROOT, temp_c=temp_c, vdd=vdd,
                           data_file=name + ".txt", params=params)
    if stop is not None:
        deck = ngspice.with_stop_time(deck, stop)
    with open(os.path.join(work, name + ".sp"), "w") as out:
        out.write(deck)
    return name


def run(work, names, jobs, notes):
    """Each deck alone, at most jobs at a time: a transient through run_decks, with its reruns, and
    a DC deck (model_dc) through run_dc."""
    def one(name):
        if name.startswith("model_dc_"):
            return ngspice.run_dc(work, name)
        return ngspice.run_decks(work, [name])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(one, names):
            notes.extend(result)


def record(work, name, scale="time"):
    return read_wrdata(os.path.join(work, name + ".txt"), scale)


def along_temperature(values, settings):
    """A value at each (temperature, supply) of settings: its own where it was simulated there,
    else along a quadratic over the temperatures where it was simulated at that supply."""
    result = {}
    for temp_c, vdd in settings:
        if (temp_c, vdd) in values:
            result[temp_c, vdd] = values[temp_c, vdd]
            continue
        temps = sorted(t for t, v in values if v == vdd)
        result[temp_c, vdd] = quadratic_at(quadratic_fit(temps, [values[t, vdd] for t in temps]), temp_c)
    return result


def block_figures(work, dc_settings, switch_settings, fref, vref, jobs=1, notes=None):
    """The figures of the model's equations at each (temperature, supply) of dc_settings, from
    model_dc there and model_cs2 at switch_settings, and Cs1 (cs1, fptat) from model_ftoi at
    switch_settings alone. Returns {(temperature, supply): {name: value}}."""
    notes = [] if notes is None else notes
    with open(os.path.join(work, "cs2_branch.spice"), "w") as out:
        out.write(cs2_branch(os.environ["SIGNOFF_NETLIST"]))

    # PAIR, MIRROR AND RESIDUE
    run(work, [write_deck(work, deck_name("dc", t, v), "model_dc.sp", {}, t, v) for t, v in dc_settings],
        jobs, notes)
    curves = {(t, v): dc_curves(record(work, deck_name("dc", t, v), DC_SCALE)) for t, v in dc_settings}

    # CS2, with R started where the pair would hold it with Cs2 at its guess
    names, slopes = [], {}
    for t, v in switch_settings:
        start = operating_point(curves[t, v], (CS2_UNITS * CS2_UNIT_GUESS, 0.0), fref)
        slopes[t, v] = slope_voltage(curves[t, v], start["iptat"])
        names.append(write_deck(work, deck_name("cs2", t, v), "model_cs2.sp",
                                {"ilevel": start["iptat"], "vlevel": start["vr"], "nvt": slopes[t, v]}, t, v,
                                cycle_span(*CS2_CYCLES, fref)[1]))
    run(work, names, jobs, notes)
    capacitances = {(t, v): cs2_capacitance(record(work, deck_name("cs2", t, v)), v, fref, slopes[t, v])
                    for t, v in switch_settings}
    capacitances = along_temperature(capacitances, dc_settings)

    figures = {}
    for t, v in dc_settings:
        point = operating_point(curves[t, v], (capacitances[t, v], 0.0), fref)
        figures[t, v] = {
            "iptat": point["iptat"],
            "vr": point["vr"],
            "cs2": capacitances[t, v] / CS2_UNITS,
            "mirror": point["mirror"],
            "residue": point["residue"],
        }

    # CS1, clocked near the lock with a unit of Cs1 taken as a unit of Cs2 for the clock alone
    names, clocks = [], {}
    for t, v in switch_settings:
        figure = figures[t, v]
        level = vref + figure["residue"]
        clocks[t, v] = figure["mirror"] * figure["iptat"] / (CS1_UNITS * figure["cs2"] * level)
        names.append(write_deck(work, deck_name("ftoi", t, v), "model_ftoi.sp",
                                {"vy": level, "fptat": clocks[t, v]}, t, v,
                                cycle_span(*FTOI_CYCLES, clocks[t, v])[1]))
    run(work, names, jobs, notes)

    for t, v in switch_settings:
        figure = figures[t, v]
        charge, = cycle_charges(record(work, deck_name("ftoi", t, v)), "v(php1)", v, clocks[t, v], (FTOI_CYCLES,))
        figure["cs1"] = charge / (CS1_UNITS * (vref + figure["residue"]))
        figure["fptat"] = figure["mirror"] * figure["iptat"] / charge
    return figures


def code_parameters(work, jobs=1, notes=None, supplies=False):
    """The parameters that set the model's code at the corner in work: the PTAT generator and the
    loop at the corner's supply, and with supplies the supply terms from SUPPLY_TEMPERATURE at
    SUPPLIES. Returns (parameters, figures)."""
    fref, vref, vdd = corner_setting("FREF"), corner_setting("VREF"), corner_setting("VDD")
    dc_settings = [(t, vdd) for t in FIT_TEMPERATURES]
    switch_settings = [(t, vdd) for t in SWITCH_TEMPERATURES]
    if supplies:
        dc_settings += [(SUPPLY_TEMPERATURE, s) for s in SUPPLIES]
        switch_settings += [(SUPPLY_TEMPERATURE, s) for s in SUPPLIES]
    figures = block_figures(work, dc_settings, switch_settings, fref, vref, jobs, notes)
    parameters = temperature_parameters({t: figures[t, v] for t, v in dc_settings if v == vdd
                                         and t != SUPPLY_TEMPERATURE}, vdd)
    if supplies:
        parameters.update(supply_parameters({s: figures[SUPPLY_TEMPERATURE, s] for s in SUPPLIES}))
    return parameters, figures


def model_parameters(work, jobs=2, notes=None):
    """Every parameter of model/hoiru_model.sv at the corner in work, under its name there: the
    code's, the supply terms, and the ring, Cint and the core's timing from their own decks.
    Notes on decks run again go into notes."""
    notes = [] if notes is None else notes
    fref, vref = corner_setting("FREF"), corner_setting("VREF")
    vdd = corner_setting("VDD")

    write_deck(work, "model_core", "model_core.sp", {})
    with ThreadPoolExecutor(max_workers=1) as pool:
        core_run = pool.submit(run, work, ["model_core"], 1, notes)
        parameters, figures = code_parameters(work, max(1, jobs - 1), notes, supplies=True)

        # RING AND CINT at the core's current there, from the fit
        currents = {t: figures[t, vdd]["iptat"] for t in FIT_TEMPERATURES}
        fit = quadratic_fit(sorted(currents), [currents[t] for t in sorted(currents)])
        names = [write_deck(work, deck_name("ring", t, vdd), "model_ring.sp",
                            {"icore": quadratic_at(fit, t)}, t) for t in RING_TEMPERATURES]
        names += [write_deck(work, deck_name("cint", t, vdd), "model_cint.sp",
                             {"icore": quadratic_at(fit, t)}, t) for t in CINT_TEMPERATURES]
        run(work, names, max(1, jobs - 1), notes)
        core_run.result()

    core = core_figures(record(work, "model_core"), fref, vdd)
    ring_current = quadratic_at(fit, 27.0)
    rings = {t: ring_figures(record(work, deck_name("ring", t, vdd)), vref, vdd) for t in RING_TEMPERATURES}
    ring = {}
    for name in ("f0", "gain", "fmin", "fmax"):
        at_27, slope = line_fit(RING_TEMPERATURES, [rings[t][name] / rings[t]["current"] for t in RING_TEMPERATURES])
        ring[name] = (at_27 * ring_current, slope / at_27)
    cint = line_fit(CINT_TEMPERATURES, [
        cint_figure(record(work, deck_name("cint", t, vdd)), quadratic_at(fit, t)) for t in CINT_TEMPERATURES
    ])
    parameters.update({
        "CORE_DELAY": core["delay"],
        "CORE_TAU": core["tau"],
        "CORE_DECAY_TAU": core["decay_tau"],
        "CORE_RESTART_DELAY": core["restart_delay"],
        "CORE_RESTART_TAU": core["restart_tau"],
        "CINT": cint[0],
        "CINT_SLOPE": cint[1] / cint[0],
        "RING_CURRENT": ring_current,
        "RING_F0": ring["f0"][0],
        "RING_F0_SLOPE": ring["f0"][1],
        "RING_GAIN": ring["gain"][0],
        "RING_GAIN_SLOPE": ring["gain"][1],
        "RING_FMIN": ring["fmin"][0],
        "RING_FMIN_SLOPE": ring["fmin"][1],
        "RING_FMAX": ring["fmax"][0],
        "RING_FMAX_SLOPE": ring["fmax"][1],
    })
    return parameters, figures
