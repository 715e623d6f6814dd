import math

import numpy as np

from hoiru.waves import MeasurementError


def crossings(time, signal, threshold, edge="rise", hysteresis=None):
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = _samples(time, "time")
    signal = _samples(signal, "signal")
    if len(time) != len(signal):
        raise MeasurementError(f"time has {len(time)} samples and signal has {len(signal)}")
    if len(time) < 2:
        raise MeasurementError(f"{len(time)} sample(s), at least 2 are needed to find crossings")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not math.isfinite(threshold):
        raise MeasurementError(f"threshold {threshold} is not finite")
    if hysteresis is None:
        hysteresis = 0.1 * (signal.max() - signal.min())
    if not (math.isfinite(hysteresis) and hysteresis >= 0):
        raise MeasurementError(f"hysteresis {hysteresis} must be finite and not negative")

    # falling edges are found as rising edges of the inverted signal
    if edge == "fall":
        signal = -signal
        threshold = -threshold

    # CANDIDATE CROSSINGS
    before = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    if len(before) == 0:
        return np.empty(0)

    # HYSTERESIS
    # A crossing counts only if the signal was armed (at or below threshold - hysteresis)
    # at some sample since the previous crossing, so ringing around the threshold counts once.
    armed = np.cumsum(signal <= threshold - hysteresis)
    armed_before = np.concatenate(([0], armed[before[:-1]]))
    before = before[armed[before] > armed_before]

    # INTERPOLATION
    start_time, stop_time = time[before], time[before + 1]
    start_value, stop_value = signal[before], signal[before + 1]
    fraction = (threshold - start_value) / (stop_value - start_value)
    return start_time + fraction * (stop_time - start_time)


def edge_count_frequency(edges, start, stop):
    edges = _samples(edges, "edge times")
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError(f"window [{start}, {stop}] is not finite")
    if stop <= start:
        raise MeasurementError(f"window stop {stop:.9g} s is not after start {start:.9g} s")
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} edge(s) in the record, at least 2 are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times are not strictly increasing")

    # A window that runs past the record would read a stopped clock as a slow one.
    if edges[0] >= start:
        raise MeasurementError(
            f"window starts at {start:.9g} s, before or on the first edge at {edges[0]:.9g} s"
        )
    if edges[-1] <= stop:
        raise MeasurementError(
            f"window ends at {stop:.9g} s, past the last edge at {edges[-1]:.9g} s "
            "(clock stopped or record too short)"
        )
    inside = np.count_nonzero((edges >= start) & (edges <= stop))
    if inside < 2:
        raise MeasurementError(
            f"{inside} edge(s) in the window [{start:.9g}, {stop:.9g}] s, at least 2 are needed"
        )

    # Cycle count is linear in time between edges, so the fractional cycles at the window
    # ends are taken from the periods that straddle start and stop.
    cycle = np.arange(len(edges), dtype=float)
    count = np.interp(stop, edges, cycle) - np.interp(start, edges, cycle)
    return float(count / (stop - start))


def fitted_frequency(edges, start, cycles, fref):
    """Frequency over the cycles fREF periods from start, as the inverse slope of a straight line
    fitted to the times of the edges inside the window against their count. A locked ring's edges
    wobble in step with fREF, and the count's fractional ends take that wobble in full, while the
    fit spreads it over every edge: over 32-cycle windows of a settled loop deck at tt 27 C the fit
    spread 0.003 % and the count 0.02 % (doc/failures.rst)."""
    _positive(cycles, "cycles")
    _positive(fref, "fref")
    stop = start + cycles / fref
    edges = _samples(edges, "edge times")
    # the same record checks as the edge count, so a stopped clock never reads as a slow one
    edge_count_frequency(edges, start, stop)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 4:
        raise MeasurementError(
            f"{len(inside)} edge(s) in the window [{start:.9g}, {stop:.9g}] s, a fit needs at least 4"
        )
    count = np.arange(len(inside), dtype=float)
    period = np.polyfit(count, inside - inside[0], 1)[0]
    return float(1 / period)


def window_frequency(edges, start, cycles, fref):
    _positive(cycles, "cycles")
    _positive(fref, "fref")
    return edge_count_frequency(edges, start, start + cycles / fref)


def sliding_windows(edges, start, stop, cycles, fref, step_cycles=1):
    _positive(cycles, "cycles")
    _positive(fref, "fref")
    _positive(step_cycles, "step_cycles")
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError(f"window range [{start}, {stop}] is not finite")
    length = cycles / fref
    step = step_cycles / fref

    # the small allowance keeps a window that ends exactly on stop despite rounding
    count = math.floor((stop - start - length) / step + 1e-9) + 1
    if count < 1:
        raise MeasurementError(
            f"no window of {cycles} cycles fits between {start:.9g} s and {stop:.9g} s"
        )

    begins = start + step * np.arange(count)
    frequencies = np.array(
        [edge_count_frequency(edges, begin, begin + length) for begin in begins]
    )
    return begins + length, frequencies


def settle_time(window_ends, values, final, tolerance, origin):
    window_ends, values = _series(window_ends, values, "window ends")
    inside = _within(values, final, tolerance)
    if not inside[-1]:
        raise MeasurementError(
            f"never settled: the last window (end {window_ends[-1]:.9g} s) is {values[-1]:.6g}, "
            f"outside {tolerance:g} of {final:.6g}"
        )
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if len(outside) else 0
    return float(window_ends[first] - origin)


class NeverSettled(MeasurementError):
    """The last sample of a series is still outside the tolerance of its final value."""


def last_outside(times, values, final, tolerance, origin):
    times, values = _series(times, values, "times")
    inside = _within(values, final, tolerance)
    if not inside[-1]:
        raise NeverSettled(
            f"never settled: the last sample (at {times[-1]:.9g} s) is {values[-1]:.6g}, "
            f"outside {tolerance:g} of {final:.6g}"
        )
    outside = np.flatnonzero(~inside & (times > origin))
    if len(outside) == 0:
        return 0.0
    return float(times[outside[-1]] - origin)


def cycle_average(time, signal, period, start, stop):
    time = _samples(time, "time")
    signal = _samples(signal, "signal")
    if len(time) != len(signal) or len(time) < 2:
        raise MeasurementError(
            f"time has {len(time)} samples and signal has {len(signal)}, need equal and at least 2"
        )
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    _positive(period, "period")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window [{start}, {stop}] is empty or not finite")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"data cover {time[0]:.9g} to {time[-1]:.9g} s, not the window {start:.9g} to {stop:.9g} s"
        )
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasurementError(
            f"no whole period of {period:.9g} s between {start:.9g} and {stop:.9g} s"
        )

    # TRAPEZOIDAL INTEGRAL
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    bounds = start + period * np.arange(count + 1)
    bounds[-1] = min(bounds[-1], stop)
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    level = np.interp(bounds, time, signal)
    at_bounds = integral[index] + (bounds - time[index]) * (signal[index] + level) / 2

    return bounds[1:], np.diff(at_bounds) / period


def worst(values, key=abs):
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    keys = [key(value) for value in values]
    if any(item != item for item in keys):
        raise MeasurementError(f"NaN among the values {values}")
    return values[keys.index(max(keys))]


def _samples(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} are not numbers") from None
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains NaN or inf")
    return values


def _series(times, values, name):
    times = _samples(times, name)
    values = _samples(values, "values")
    if len(times) != len(values) or len(times) == 0:
        raise MeasurementError(f"{name} has {len(times)} entries and values has {len(values)}")
    return times, values


def _within(values, final, tolerance):
    if not (math.isfinite(final) and final != 0):
        raise MeasurementError(f"final value {final} must be finite and not zero")
    _positive(tolerance, "tolerance")
    return np.abs(values - final) <= tolerance * abs(final)


def _positive(value, name):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be a positive number, not {value!r}")
