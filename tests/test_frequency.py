import math

import numpy as np
import pytest

from hoiru.frequency import (
    crossings,
    cycle_average,
    edge_count_frequency,
    fitted_frequency,
    last_outside,
    settle_time,
    sliding_windows,
    window_frequency,
    worst,
)
from hoiru.waves import MeasurementError

GOLDEN = 1e6 * (math.sqrt(5) - 1) / 2  # Hz, irrational ratio to fREF


# CROSSINGS
@pytest.mark.parametrize("duty", [0.25, 0.5, 0.8])
def test_rise_and_fall_are_not_swapped(square_wave, duty):
    time, signal, rises, falls = square_wave(466.7e3, duty, stop=40e-6)

    rise_times = crossings(time, signal, 0.6, "rise")
    fall_times = crossings(time, signal, 0.6, "fall")

    assert rise_times[0] == pytest.approx(0.3e-6, abs=1e-12)
    assert fall_times[0] == pytest.approx(0.3e-6 + duty / 466.7e3, abs=1e-12)
    np.testing.assert_allclose(rise_times, rises, rtol=0, atol=1e-12)
    np.testing.assert_allclose(fall_times, falls, rtol=0, atol=1e-12)


def test_jittered_edges_are_found(square_wave):
    time, signal, rises, falls = square_wave(GOLDEN, 0.25, stop=60e-6, jitter=2e-9, seed=7)

    np.testing.assert_allclose(crossings(time, signal, 0.6, "rise"), rises, rtol=0, atol=1e-12)
    np.testing.assert_allclose(crossings(time, signal, 0.6, "fall"), falls, rtol=0, atol=1e-12)


def test_ringing_counts_once(square_wave):
    time, signal, rises, falls = square_wave(466.7e3, 0.5, stop=40e-6, ringing=True)

    for edge, truth in (("rise", rises), ("fall", falls)):
        np.testing.assert_allclose(crossings(time, signal, 0.6, edge), truth, rtol=0, atol=1e-12)
        assert len(crossings(time, signal, 0.6, edge, hysteresis=0.0)) >= 2 * len(truth)


def test_noise_counts_once(square_wave):
    time, signal, rises, falls = square_wave(466.7e3, 0.8, stop=40e-6, noise=0.01, seed=3)

    np.testing.assert_allclose(crossings(time, signal, 0.6, "rise"), rises, rtol=0, atol=0.5e-9)
    np.testing.assert_allclose(crossings(time, signal, 0.6, "fall"), falls, rtol=0, atol=0.5e-9)


def test_crossings_refuse_bad_arguments(square_wave):
    time, signal, _, _ = square_wave(466.7e3, 0.5, stop=10e-6)

    with pytest.raises(MeasurementError, match="edge must be 'rise' or 'fall'"):
        crossings(time, signal, 0.6, "rising")
    with pytest.raises(MeasurementError, match="samples"):
        crossings(time, signal[:-1], 0.6)
    with pytest.raises(MeasurementError, match="at least 2"):
        crossings(time[:1], signal[:1], 0.6)
    with pytest.raises(MeasurementError, match="NaN or inf"):
        crossings(time, np.where(time > 5e-6, np.nan, signal), 0.6)


# WINDOW FREQUENCY
@pytest.mark.parametrize("frequency", [466.7e3, GOLDEN])
@pytest.mark.parametrize("duty", [0.25, 0.5, 0.8])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_window_frequency_with_fractional_ends(square_wave, fref, frequency, duty, edge):
    time, signal, _, _ = square_wave(frequency, duty, stop=150e-6)
    edges = crossings(time, signal, 0.6, edge)

    for start, cycles in ((70e-6, 64), (12.345e-6, 8), (100.5e-6, 37)):
        periods = cycles / fref * frequency
        assert 0.05 < periods % 1 < 0.95
        assert window_frequency(edges, start, cycles, fref) == pytest.approx(frequency, rel=1e-4)


def test_double_frequency_reads_double(square_wave, fref):
    slow = crossings(*square_wave(466.7e3, 0.25, stop=150e-6)[:2], 0.6)
    fast = crossings(*square_wave(2 * 466.7e3, 0.25, stop=150e-6)[:2], 0.6)

    ratio = window_frequency(fast, 70e-6, 64, fref) / window_frequency(slow, 70e-6, 64, fref)

    assert ratio == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("seed", [11, 12, 13])
def test_jittered_window_frequency(square_wave, fref, seed):
    time, signal, _, _ = square_wave(GOLDEN, 0.8, stop=150e-6, jitter=2e-9, seed=seed)
    edges = crossings(time, signal, 0.6, "rise")

    assert window_frequency(edges, 70e-6, 64, fref) == pytest.approx(GOLDEN, rel=1e-3)


def test_fractional_ends_follow_straddling_periods():
    edges = np.array([0.0, 1.0, 3.0, 4.0]) * 1e-6

    # half of the 1 us period before the first edge, half of the 1 us period after the last
    assert edge_count_frequency(edges, 0.5e-6, 3.5e-6) == pytest.approx(2.0 / 3e-6, rel=1e-12)


def test_single_edge_is_refused(fref):
    time = np.linspace(0.0, 100e-6, 1001)
    signal = np.where(time > 20e-6, 1.2, 0.0)
    edges = crossings(time, signal, 0.6, "rise")

    assert len(edges) == 1
    with pytest.raises(MeasurementError, match=r"1 edge\(s\) in the record, at least 2"):
        window_frequency(edges, 10e-6, 64, fref)


def test_no_edge_in_window_is_refused():
    edges = np.array([0.0, 10e-6, 20e-6])

    with pytest.raises(MeasurementError, match=r"0 edge\(s\) in the window"):
        edge_count_frequency(edges, 2e-6, 3e-6)
    with pytest.raises(MeasurementError, match=r"1 edge\(s\) in the window"):
        edge_count_frequency(edges, 2e-6, 12e-6)


def test_window_past_the_record_is_refused(square_wave, fref):
    time, signal, _, _ = square_wave(466.7e3, 0.5, stop=100e-6)
    edges = crossings(time, signal, 0.6, "rise")

    # a clock that stops must not read as a slow clock
    with pytest.raises(MeasurementError, match="past the last edge"):
        window_frequency(edges, 70e-6, 64, fref)
    with pytest.raises(MeasurementError, match="before or on the first edge"):
        window_frequency(edges, 0.1e-6, 8, fref)
    with pytest.raises(MeasurementError, match="not after start"):
        edge_count_frequency(edges, 20e-6, 20e-6)


# FITTED FREQUENCY
def wobbling_edges(frequency, fref, amplitude, stop=150e-6):
    """Rising edges of a clock at frequency whose phase wobbles by amplitude seconds in step with
    fref, as a ring in a loop that corrects it once a reference cycle."""
    nominal = 0.3e-6 + np.arange(int(stop * frequency)) / frequency
    return nominal + amplitude * np.sin(2 * np.pi * fref * nominal)


@pytest.mark.parametrize("frequency", [466.7e3, GOLDEN])
def test_fitted_frequency_averages_a_wobble(fref, frequency):
    edges = wobbling_edges(frequency, fref, 5e-9)

    # the edges sample the wobble, so over a short window it aliases into a slow one; 32 cycles
    # hold it near 1e-4 for a wobble of 0.25 % of the period
    for start, cycles in ((70e-6, 64), (45e-6, 32), (100.5e-6, 32)):
        assert fitted_frequency(edges, start, cycles, fref) == pytest.approx(frequency, rel=2e-4)


def test_fitted_double_frequency_reads_double(fref):
    slow = wobbling_edges(466.7e3, fref, 5e-9)
    fast = wobbling_edges(2 * 466.7e3, fref, 5e-9)

    ratio = fitted_frequency(fast, 45e-6, 32, fref) / fitted_frequency(slow, 45e-6, 32, fref)

    assert ratio == pytest.approx(2.0, rel=1e-4)


def test_fitted_frequency_of_a_ramp_is_its_middle(fref):
    # period 2.0 us at the first edge, shrinking 0.2 % a period: the fit reads the middle
    periods = 2.0e-6 * (1 - 0.002) ** np.arange(80)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    start, cycles = 20.5e-6, 32
    middle = np.interp(start + cycles / fref / 2, edges[1:], 1 / periods)
    assert fitted_frequency(edges, start, cycles, fref) == pytest.approx(middle, rel=2e-3)


def test_fitted_frequency_refuses_a_short_or_stopped_record(fref):
    edges = wobbling_edges(466.7e3, fref, 5e-9, stop=100e-6)

    with pytest.raises(MeasurementError, match="past the last edge"):
        fitted_frequency(edges, 70e-6, 64, fref)
    with pytest.raises(MeasurementError, match="a fit needs at least 4"):
        fitted_frequency(edges, 10e-6, 6, fref)
    with pytest.raises(MeasurementError, match="NaN or inf"):
        fitted_frequency(np.where(edges > 50e-6, np.nan, edges), 20e-6, 16, fref)


# SLIDING WINDOWS AND SETTLING
def test_sliding_window_grid(square_wave, fref):
    edges = crossings(*square_wave(466.7e3, 0.5, stop=40e-6)[:2], 0.6)

    ends, frequencies = sliding_windows(edges, 2e-6, 22e-6, 8, fref)

    np.testing.assert_allclose(ends, np.arange(10, 23) * 1e-6, rtol=0, atol=1e-15)
    np.testing.assert_allclose(frequencies, 466.7e3, rtol=1e-9)
    ends, _ = sliding_windows(edges, 2e-6, 22e-6, 8, fref, step_cycles=4)
    np.testing.assert_allclose(ends, [10e-6, 14e-6, 18e-6, 22e-6], rtol=0, atol=1e-15)
    with pytest.raises(MeasurementError, match="no window"):
        sliding_windows(edges, 2e-6, 9e-6, 8, fref)


@pytest.mark.parametrize("initial", [1.3, 0.5])
def test_wakeup_settle_time(approach_edges, fref, initial):
    final_frequency = 466.7e3
    tau, origin, window = 3e-6, 5e-6, 8e-6
    edges = approach_edges(initial * final_frequency, final_frequency, tau, origin, 200e-6)

    final = window_frequency(edges, origin + 100e-6, 64, fref)
    ends, frequencies = sliding_windows(edges, origin, origin + 100e-6, 8, fref)
    measured = settle_time(ends, frequencies, final, 0.01, origin)

    # An 8 us window average of the exponential is within 1 % from this end time on (15.0 us
    # and 16.6 us). Both lie clear of the 1 us window grid, so the edge count is not at a tie.
    gap = abs(initial - 1.0) * tau * (math.exp(window / tau) - 1.0) / window
    expected = tau * math.log(gap / 0.01)
    assert expected <= measured <= expected + 1e-6


def test_settle_time_waits_for_the_last_excursion():
    ends = np.array([1.0, 2.0, 3.0, 4.0, 5.0])

    assert settle_time(ends, [1.5, 0.995, 1.02, 0.999, 1.0], 1.0, 0.01, 0.5) == pytest.approx(3.5)
    assert settle_time(ends, [-1.5, -0.995, -1.02, -0.999, -1.0], -1.0, 0.01, 0.5) == pytest.approx(3.5)
    assert settle_time(ends, [1.0, 1.0, 1.0, 1.0, 1.0], 1.0, 0.01, 0.5) == pytest.approx(0.5)


def test_never_settled_is_refused():
    with pytest.raises(MeasurementError, match="never settled"):
        settle_time([1.0, 2.0, 3.0], [1.5, 1.0, 1.2], 1.0, 0.01, 0.0)
    with pytest.raises(MeasurementError, match="never settled"):
        last_outside([1.0, 2.0, 3.0], [1.5, 1.0, 1.2], 1.0, 0.01, 0.0)


# CYCLE AVERAGE AND LAST OUTSIDE
def test_cycle_average_of_a_ramp():
    time = np.sort(np.random.default_rng(5).uniform(0.0, 10e-6, 500))
    time = np.concatenate(([0.0], time, [10e-6]))

    ends, means = cycle_average(time, 2.0 * time, 1e-6, 0.25e-6, 9.75e-6)

    np.testing.assert_allclose(ends, np.arange(1, 10) * 1e-6 + 0.25e-6, rtol=0, atol=1e-15)
    np.testing.assert_allclose(means, 2.0 * (ends - 0.5e-6), rtol=1e-12)


@pytest.mark.parametrize("duty", [0.25, 0.8])
def test_cycle_average_of_a_clock(square_wave, duty):
    time, signal, _, _ = square_wave(1e6, duty, stop=20e-6, high=2e-6)

    _, means = cycle_average(time, signal, 1e-6, 2e-6, 18e-6)

    np.testing.assert_allclose(means, duty * 2e-6, rtol=1e-9)


def test_cycle_average_needs_coverage():
    time = np.linspace(1e-6, 10e-6, 100)

    with pytest.raises(MeasurementError, match="not the window"):
        cycle_average(time, time, 1e-6, 0.0, 5e-6)
    with pytest.raises(MeasurementError, match="not the window"):
        cycle_average(time, time, 1e-6, 2e-6, 12e-6)


@pytest.mark.parametrize("initial", [3.0, 0.2])
def test_ptat_settle_last_outside(initial):
    current, tau, origin, period = 1e-6, 4e-6, 2e-6, 1e-6
    generator = np.random.default_rng(21)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(2e-9, 8e-9, 22000))))
    time = time[time <= 90e-6]
    after = np.maximum(time - origin, 0.0)
    iptat = current + (initial - 1.0) * current * np.exp(-after / tau)

    ends, means = cycle_average(time, iptat, period, origin, origin + 80e-6)
    final = means[(ends > origin + 60e-6)].mean()
    measured = last_outside(ends, means, final, 0.01, origin)

    # a 1 us average of the exponential is within 1 % from this end time on
    gap = abs(initial - 1.0) * tau * (math.exp(period / tau) - 1.0) / period
    expected = tau * math.log(gap / 0.01)
    assert expected - period <= measured < expected


def test_last_outside_counts_only_after_origin():
    times = [1.0, 2.0, 3.0, 4.0]

    assert last_outside(times, [1.0, 1.0, 1.0, 1.0], 1.0, 0.01, 0.0) == 0.0
    assert last_outside(times, [5.0, 1.0, 1.0, 1.0], 1.0, 0.01, 1.5) == 0.0
    assert last_outside(times, [5.0, 0.9, 1.0, 1.0], 1.0, 0.01, 1.5) == pytest.approx(0.5)


# WORST
def test_worst_keeps_sign_in_both_orders():
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0
    assert worst(np.array([0.4, -0.1, 1.7])) == pytest.approx(1.7)
    assert worst([-3.0, 2.0], key=lambda value: value) == 2.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError, match="NaN"):
        worst([1.0, math.nan])
