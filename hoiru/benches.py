import math

import numpy as np

from hoiru.frequency import (
    NeverSettled,
    crossings,
    cycle_average,
    fitted_frequency,
    last_outside,
    settle_time,
    window_frequency,
)
from hoiru.trim import temperature_errors
from hoiru.waves import MeasurementError, column

BOLTZMANN_OVER_Q = 8.617333e-5
LOOP_RELEASE = 1e-6           # pd falls at 1 us in every loop deck
LOOP_HELD = "v(xdut.xvco.hold)"
# LOOP WINDOWS: (delay from the release, fREF cycles)
# The trim's reference deck (27 C, 1.2 V) reads its code over 64 fREF cycles from 40 us, as
# code_typ is defined. Every other deck reads it over 32 cycles from 44 us and so ends at 80 us,
# not 108 us. From the release the loop enters 0.01 % of its final fPTAT near 40 us at ss 0 C
# 1.08 V (time constant near 5.5 us), and a 32-cycle fit then spreads under 0.005 %.
CODE_WINDOW = (40e-6, 64)
SETTLED_WINDOW = (44e-6, 32)
WAKEUP_WINDOW_CYCLES = 8
DROPOUT_FINAL_DELAY = 60e-6   # after the 50 us limit, so a recovery near the limit stays out of the window
DROPOUT_FINAL_CYCLES = 32
DROPOUT_MIN_CYCLES = 10
DROPOUT_START_NODE = "v(xdut.xcore.s)"
PTAT_FINAL_WINDOW = (24e-6, 32e-6)   # after the 20 us limit; at ss 0 C its mean is 0.002 % from that of 30 to 42 us
DESIGN_N_EFF = 1.11     # n_eff of the 8u/10u pair, from the DC pair sweep
PHASE_OFF_LEVEL = 0.1   # share of vdd a phase may leave its off rail and still count as off
MIN_PHASE_CYCLES = 3
MIN_RING_EDGES = 2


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


def settled_frequency(edges, start, fref, cycles):
    """fPTAT fitted over the cycles fREF cycles from start, refused unless the fits of its two
    halves agree within 0.1 %."""
    fptat = fitted_frequency(edges, start, cycles, fref)
    half = cycles // 2
    first = fitted_frequency(edges, start, half, fref)
    second = fitted_frequency(edges, start + half / fref, half, fref)
    if abs(first / second - 1) > 1e-3:
        raise NotWorking(f"window halves differ: {first:.1f} Hz and {second:.1f} Hz")
    return fptat


def window_figures(data, fref, vref, vdd, start, held, cycles):
    """Code, power and lock state over the cycles fREF cycles from start, once both halves agree."""
    edges = rising_edges(data, "v(fptat)", vdd)
    stop = start + cycles / fref
    fptat = settled_frequency(edges, start, fref, cycles)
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


def loop_figures(data, fref, vref, vdd, release, held, window=CODE_WINDOW):
    delay, cycles = window
    return window_figures(data, fref, vref, vdd, release + delay, held, cycles)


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


def recovery_time(edges, origin, final_start, fref, cycles):
    """Time from origin to the end of the first 8-cycle window after which every window stays
    within 1 % of the settled fPTAT over the cycles fREF cycles from final_start."""
    final = settled_frequency(edges, final_start, fref, cycles)
    period = 1 / fref
    last_start = final_start + (cycles - WAKEUP_WINDOW_CYCLES) * period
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


def wakeup_figures(data, fref, vref, vdd, release, held, window=CODE_WINDOW):
    delay, cycles = window
    edges = rising_edges(data, "v(fptat)", vdd)
    final_start = release + delay
    lock_checks(data, final_start, final_start + cycles / fref, vref, held)
    wakeup, final = recovery_time(edges, release, final_start, fref, cycles)
    return {"wakeup_us": wakeup * 1e6, "final_khz": final / 1e3}


def reference_gap(data, fref, vdd):
    """Last fREF rise before the longest gap and the first rise after it."""
    return longest_gap(rising_edges(data, "v(fref)", vdd), fref)


def longest_gap(reference, fref):
    """Of fREF's rises, the last before the longest gap and the first after it; the gap must be
    a dropout of DROPOUT_MIN_CYCLES."""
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
    lock_checks(data, final_start, final_start + DROPOUT_FINAL_CYCLES / fref, vref, held)
    recover, final = recovery_time(edges, origin, final_start, fref, DROPOUT_FINAL_CYCLES)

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
    time = column(data, "time")
    try:
        ends, means, final = ptat_final(data, fref, temp_c, cs2, release)
        settle = last_outside(ends, means, final, 0.01, release)
    except (NotWorking, NeverSettled):
        # a core that never reached its current, or still moves at the end, reads as unsettled
        # over the whole record, as in ptat_start_figures
        return {"settle_us": (time[-1] - release) * 1e6}
    start, stop = (release + t for t in PTAT_FINAL_WINDOW)
    vt = thermal_voltage(temp_c)
    vr = mean_between(time, column(data, "v(xdut.r)"), start, stop)
    vd1 = mean_between(time, column(data, "v(xdut.d1)"), start, stop)
    vd2 = mean_between(time, column(data, "v(xdut.d2)"), start, stop)
    return {
        "settle_us": settle * 1e6,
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
        start = last_outside(ends, means, final, 0.01, ramp_end)
    except (NotWorking, NeverSettled):
        # a core that never reached its current, or still moves at the end, reads as unsettled
        # over the whole record
        time = column(data, "time")
        return {"start_us": (time[-1] - ramp_end) * 1e6}
    return {
        "start_us": start * 1e6,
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


# NONOVERLAP

def phase_activity(data, true, complement, vdd):
    """How far a phase has left its off state, as a share of vdd, taking the further of its pair."""
    return np.maximum(column(data, true) / vdd, 1 - column(data, complement) / vdd)


def phase_gaps(time, first, second, start, level=PHASE_OFF_LEVEL, least=MIN_PHASE_CYCLES):
    """Smallest time from the end of the first phase to the start of the second, in s.

    A phase is active while its activity is above level. A negative gap is an overlap."""
    hysteresis = level / 2
    first_starts = crossings(time, first, level, "rise", hysteresis)
    first_ends = crossings(time, first, level, "fall", hysteresis)
    second_starts = crossings(time, second, level, "rise", hysteresis)
    second_starts = second_starts[second_starts > start]
    if len(second_starts) < least:
        raise NotWorking(f"{len(second_starts)} phase starts after {start:.3g} s, at least {least} are needed")
    gaps = []
    for begin in second_starts:
        earlier = first_starts[first_starts < begin]
        if len(earlier) == 0:
            raise NotWorking(f"the other phase never started before {begin:.6g} s")
        later = first_ends[first_ends > earlier[-1]]
        if len(later) == 0:
            raise NotWorking(f"the other phase never ended after {earlier[-1]:.6g} s")
        gaps.append(begin - later[0])
    return float(min(gaps))


def nonoverlap_figures(data, vdd, start, instances):
    """Smallest gap on both edges of each instance, in ns, from (true, complement) pairs."""
    time = column(data, "time")
    figures = {}
    for name, (phase1, phase2) in instances.items():
        one = phase_activity(data, *phase1, vdd)
        two = phase_activity(data, *phase2, vdd)
        figures[f"{name}_gap_12_ns"] = phase_gaps(time, one, two, start) * 1e9
        figures[f"{name}_gap_21_ns"] = phase_gaps(time, two, one, start) * 1e9
    return figures


# VCO

def step_frequencies(data, vdd, steps, settle):
    """Ring frequency and mean held vctl on each (start, stop) step of the vctl staircase."""
    time = column(data, "time")
    edges = rising_edges(data, "v(fptat)", vdd)
    hold = column(data, "v(xvco.hold)")
    controls, frequencies = [], []
    for begin, end in steps:
        inside = edges[(edges >= begin + settle) & (edges <= end)]
        if len(inside) < MIN_RING_EDGES:
            raise NotWorking(
                f"{len(inside)} ring edges between {begin + settle:.3g} and {end:.3g} s, "
                f"at least {MIN_RING_EDGES} are needed"
            )
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
        controls.append(mean_between(time, hold, begin + settle, end))
    return np.array(controls), np.array(frequencies)


def lock_control(controls, frequencies, target):
    """Held vctl at which the ring runs at target, between the two steps that bracket it."""
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    above = frequencies >= target
    brackets = np.flatnonzero(above[:-1] != above[1:])
    if len(brackets) == 0:
        return None
    if len(brackets) > 1:
        raise NotWorking(f"the ring passes {target:.6g} Hz more than once over the staircase")
    k = brackets[0]
    share = (target - frequencies[k]) / (frequencies[k + 1] - frequencies[k])
    return float(controls[k] + share * (controls[k + 1] - controls[k]))


def vco_figures(data, fref, vref, vdd, steps, settle, window):
    """Ring range, the lock frequency Iptat/Q1 and the held vctl at which the ring gives it.

    Q1 is the charge per cycle of a Cs1 clocked at fref, so fPTAT at lock is Iptat/Q1."""
    time = column(data, "time")
    iptat = mean_between(time, column(data, "iptat"), *window)
    charge = mean_between(time, column(data, "ics1"), *window) / fref
    if not (iptat > 0 and charge > 0):
        raise NotWorking(f"Iptat {iptat:.3g} A and Cs1 current {charge * fref:.3g} A must both be positive")
    target = iptat / charge
    controls, frequencies = step_frequencies(data, vdd, steps, settle)
    low, high = frequencies.min(), frequencies.max()
    figures = {
        "fvco_min_khz": low / 1e3,
        "fvco_max_khz": high / 1e3,
        "flock_khz": target / 1e3,
        "iptat_na": iptat * 1e9,
        "cs1_charge_fc": charge * 1e15,
        "lock_margin_pct": min(target - low, high - target) / target * 100,
    }
    control = lock_control(controls, frequencies, target)
    if control is not None:
        figures["lock_vctl_offset_mv"] = (control - vref) * 1e3
    return figures
