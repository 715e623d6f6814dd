import math

import numpy as np

from hoiru.frequency import (
    crossings,
    cycle_average,
    last_outside,
    settle_time,
    window_frequency,
)
from hoiru.trim import temperature_errors
from hoiru.waves import MeasurementError, column

BOLTZMANN_OVER_Q = 8.617333e-5
LOOP_WINDOW_DELAY = 40e-6     # the loop locks in about 30 us; the window halves show it
LOOP_WINDOW_CYCLES = 64
WAKEUP_FINAL_DELAY = 40e-6
WAKEUP_WINDOW_CYCLES = 8
DROPOUT_FINAL_DELAY = 40e-6
DROPOUT_MIN_CYCLES = 10
DROPOUT_START_NODE = "v(xdut.xcore.s)"
PTAT_FINAL_WINDOW = (30e-6, 42e-6)
DESIGN_N_EFF = 1.11     # n_eff of the 8u/10u pair, from the DC pair sweep


class NotWorking(MeasurementError):
    """The circuit is not seen working, so no figure is printed."""


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def mean_between(time, signal, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"record {time[0]:.3g} to {time[-1]:.3g} s does not cover {start:.3g} to {stop:.3g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return float(np.trapezoid(v, t) / (stop - start))


def rising_edges(data, node, vdd):
    time = column(data, "time")
    return crossings(time, column(data, node), vdd / 2, "rise")


# LOOP

def lock_checks(data, start, stop, vref, held):
    """Mean y within 2 mV of vref and the held vctl within 100 mV of vref over the window."""
    time = column(data, "time")
    y = mean_between(time, column(data, "v(xdut.y)"), start, stop)
    if abs(y - vref) > 2e-3:
        raise NotWorking(f"mean y is {y:.4f} V, not within 2 mV of vref {vref} V")
    hold = mean_between(time, column(data, held), start, stop)
    if abs(hold - vref) > 0.1:
        raise NotWorking(f"held vctl is {hold:.4f} V, not within 100 mV of vref {vref} V")
    return y, hold


def settled_frequency(edges, start, fref):
    """fPTAT over the 64 fREF cycles from start, refused unless its two halves agree within 0.1 %."""
    fptat = window_frequency(edges, start, LOOP_WINDOW_CYCLES, fref)
    half = LOOP_WINDOW_CYCLES // 2
    first = window_frequency(edges, start, half, fref)
    second = window_frequency(edges, start + half / fref, half, fref)
    if abs(first / second - 1) > 1e-3:
        raise NotWorking(f"window halves differ: {first:.1f} Hz and {second:.1f} Hz")
    return fptat


def window_figures(data, fref, vref, vdd, start, held):
    """Code, power and lock state over the 64 fREF cycles from start, once both halves agree."""
    edges = rising_edges(data, "v(fptat)", vdd)
    stop = start + LOOP_WINDOW_CYCLES / fref
    fptat = settled_frequency(edges, start, fref)
    y, hold = lock_checks(data, start, stop, vref, held)
    time = column(data, "time")
    supply = -mean_between(time, column(data, "i(vdd)"), start, stop)
    return {
        "code": 4096 * fptat / fref,
        "fptat_khz": fptat / 1e3,
        "active_uw": vdd * supply * 1e6,
        "y_offset_mv": (y - vref) * 1e3,
        "vctl_held_v": hold,
    }


def loop_figures(data, fref, vref, vdd, release, held):
    return window_figures(data, fref, vref, vdd, release + LOOP_WINDOW_DELAY, held)


def stepped_supply_figures(data, fref, vref, vdd, held, windows):
    """fPTAT in each window of a supply staircase, keyed by the supply that the window asks for.

    windows holds (supply, start) pairs. The supply read over each window must sit within 1 mV
    of the one asked for, so a deck and its windows that disagree give no figure."""
    time = column(data, "time")
    frequencies = {}
    for supply, start in windows:
        stop = start + LOOP_WINDOW_CYCLES / fref
        read = mean_between(time, column(data, "v(vdd)"), start, stop)
        if abs(read - supply) > 1e-3:
            raise MeasurementError(f"supply is {read:.4f} V over the window at {start:.3g} s, not {supply:.4f} V")
        frequencies[supply] = window_figures(data, fref, vref, vdd, start, held)["fptat_khz"]
    return frequencies


def packet_figures(data, vref, vdd, start, stop):
    """Residue of y at the end of each ph1 and the step of vctl across each packet."""
    time = column(data, "time")
    y = column(data, "v(xdut.y)")
    vctl = column(data, "v(xdut.vctl)")
    ends = crossings(time, column(data, "v(xdut.php1)"), vdd / 2, "fall")
    ends = ends[(ends > start) & (ends < stop)]
    if len(ends) < 4:
        raise MeasurementError(f"only {len(ends)} ph1 phases between {start:.3g} and {stop:.3g} s")
    residue = np.interp(ends, time, y) - vref
    steps = np.abs(np.diff(np.interp(ends, time, vctl)))
    return {
        "y_residue_mv": float(np.max(np.abs(residue)) * 1e3),
        "vctl_step_mv": float(np.mean(steps) * 1e3),
    }


def recovery_time(edges, origin, final_start, fref):
    """Time from origin to the end of the first 8-cycle window after which every window stays
    within 1 % of fPTAT over the 64 cycles from final_start."""
    final = settled_frequency(edges, final_start, fref)
    period = 1 / fref
    last_start = final_start + (LOOP_WINDOW_CYCLES - WAKEUP_WINDOW_CYCLES) * period
    # windows that open before the ring's first edge count as unsettled
    first = max(0, math.ceil((edges[0] - origin) / period + 1e-9))
    ends, values = [], []
    for k in range(first, int(round((last_start - origin) / period)) + 1):
        start = origin + k * period
        ends.append(start + WAKEUP_WINDOW_CYCLES * period)
        # a window holding under two edges has a ring far from final, so it reads as 0 Hz
        inside = np.count_nonzero((edges >= start) & (edges <= ends[-1]))
        values.append(window_frequency(edges, start, WAKEUP_WINDOW_CYCLES, fref) if inside >= 2 else 0.0)
    if not ends:
        raise MeasurementError(f"no {WAKEUP_WINDOW_CYCLES}-cycle window between {origin:.3g} and {last_start:.3g} s")
    return settle_time(np.array(ends), np.array(values), final, 0.01, origin), final


def wakeup_figures(data, fref, vref, vdd, release, held):
    edges = rising_edges(data, "v(fptat)", vdd)
    final_start = release + WAKEUP_FINAL_DELAY
    lock_checks(data, final_start, final_start + LOOP_WINDOW_CYCLES / fref, vref, held)
    wakeup, final = recovery_time(edges, release, final_start, fref)
    return {"wakeup_us": wakeup * 1e6, "final_khz": final / 1e3}


def reference_gap(data, fref, vdd):
    """Last fREF rise before the longest gap and the first rise after it."""
    reference = rising_edges(data, "v(fref)", vdd)
    if len(reference) < 2:
        raise MeasurementError(f"{len(reference)} fref edge(s) in the record, a gap needs 2")
    gaps = np.diff(reference)
    index = int(np.argmax(gaps))
    if gaps[index] < DROPOUT_MIN_CYCLES / fref:
        raise MeasurementError(
            f"longest fref gap is {gaps[index] * 1e6:.3g} us, not the {DROPOUT_MIN_CYCLES} cycles of a dropout"
        )
    return float(reference[index]), float(reference[index + 1])


def dropout_figures(data, fref, vref, vdd, held):
    stop, origin = reference_gap(data, fref, vdd)
    edges = rising_edges(data, "v(fptat)", vdd)
    final_start = origin + DROPOUT_FINAL_DELAY
    lock_checks(data, final_start, final_start + LOOP_WINDOW_CYCLES / fref, vref, held)
    recover, final = recovery_time(edges, origin, final_start, fref)

    # the loop must be locked before fref stops, otherwise the recovery shows nothing
    before = window_frequency(edges, stop - WAKEUP_WINDOW_CYCLES / fref, WAKEUP_WINDOW_CYCLES, fref)
    if abs(before / final - 1) > 0.01:
        raise NotWorking(
            f"fPTAT before the gap is {before / 1e3:.2f} kHz, not within 1 % of the final {final / 1e3:.2f} kHz"
        )
    time = column(data, "time")
    return {
        "recover_us": recover * 1e6,
        "final_khz": final / 1e3,
        "before_khz": before / 1e3,
        "gap_us": (origin - stop) * 1e6,
        "s_at_restart_v": float(np.interp(origin, time, column(data, DROPOUT_START_NODE))),
    }


# PTAT GENERATOR

def ptat_final(data, fref, temp_c, cs2, origin):
    """Per-cycle Iptat and its final value, checked against fREF*Cs2*n_eff*VT*ln 8 within 25 %."""
    time = column(data, "time")
    iptat = column(data, "iptat")
    period = 1 / fref
    stop = origin + PTAT_FINAL_WINDOW[1]
    ends, means = cycle_average(time, iptat, period, origin, stop)
    final = mean_between(time, iptat, origin + PTAT_FINAL_WINDOW[0], stop)
    expected = fref * cs2 * DESIGN_N_EFF * thermal_voltage(temp_c) * math.log(8)
    if not (0.75 * expected <= final <= 1.25 * expected):
        raise NotWorking(f"final Iptat {final * 1e9:.2f} nA is not within 25 % of {expected * 1e9:.2f} nA")
    return ends, means, final


def ptat_settle_figures(data, fref, temp_c, cs2, release):
    ends, means, final = ptat_final(data, fref, temp_c, cs2, release)
    time = column(data, "time")
    start, stop = (release + t for t in PTAT_FINAL_WINDOW)
    vt = thermal_voltage(temp_c)
    vr = mean_between(time, column(data, "v(xdut.r)"), start, stop)
    vd1 = mean_between(time, column(data, "v(xdut.d1)"), start, stop)
    vd2 = mean_between(time, column(data, "v(xdut.d2)"), start, stop)
    return {
        "settle_us": last_outside(ends, means, final, 0.01, release) * 1e6,
        "iptat_na": final * 1e9,
        "n_eff": vr / (vt * math.log(8)),
        "vds_m1_vt": vd1 / vt,
        "vds_m2_vt": (vd2 - vr) / vt,
    }


def ptat_late_figures(data, fref, vdd, temp_c, cs2, release):
    reference = rising_edges(data, "v(fref)", vdd)
    reference = reference[reference > release]
    if len(reference) == 0:
        raise MeasurementError(f"no fref edge after the release at {release:.3g} s")
    origin = float(reference[0])
    ends, means, final = ptat_final(data, fref, temp_c, cs2, origin)
    time = column(data, "time")
    before = mean_between(time, column(data, "iptat"), origin - 1 / fref, origin)
    return {
        "settle_us": last_outside(ends, means, final, 0.01, origin) * 1e6,
        "iptat_na": final * 1e9,
        "absent_us": (origin - release) * 1e6,
        "iptat_before_pct": before / final * 100,
        "s_at_edge_v": float(np.interp(origin, time, column(data, "v(xdut.s)"))),
    }


def half_supply(data, final):
    """Supply at the first rise of Iptat through half its final value."""
    time = column(data, "time")
    iptat = column(data, "iptat")
    if iptat[0] >= final / 2:
        raise MeasurementError(f"Iptat starts at {iptat[0] * 1e9:.3g} nA, already over half of {final * 1e9:.3g} nA")
    edges = crossings(time, iptat, final / 2, "rise")
    if len(edges) == 0:
        raise MeasurementError(f"Iptat never reaches half of {final * 1e9:.3g} nA")
    return float(np.interp(edges[0], time, column(data, "v(vdd)")))


def ptat_start_figures(data, fref, temp_c, cs2, ramp_end):
    try:
        ends, means, final = ptat_final(data, fref, temp_c, cs2, ramp_end)
    except NotWorking:
        # a core that never reached its current reads as unsettled over the whole record
        time = column(data, "time")
        return {"start_us": (time[-1] - ramp_end) * 1e6}
    return {
        "start_us": last_outside(ends, means, final, 0.01, ramp_end) * 1e6,
        "iptat_na": final * 1e9,
        "half_supply_v": half_supply(data, final),
    }


# SUPPLY AND POWER-DOWN

def supply_sensitivity(frequencies, vdd):
    """Largest abs(f(V)/f(vdd) - 1)/abs(V - vdd) in %/V over the other supplies."""
    if vdd not in frequencies:
        raise MeasurementError(f"no frequency at the nominal supply {vdd} V")
    others = [v for v in frequencies if v != vdd]
    if not others:
        raise MeasurementError("no supply other than the nominal one")
    nominal = frequencies[vdd]
    return max(abs(frequencies[v] / nominal - 1) / abs(v - vdd) * 100 for v in others)


def powerdown_current(data, fref, start):
    time = column(data, "time")
    return -mean_between(time, column(data, "i(vdd)"), start, start + 10 / fref)


# TRIM

def trim_errors(codes):
    return temperature_errors(codes, trim_temp=27.0)
