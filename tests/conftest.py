from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
FREF = 1e6


def _square_wave(
    frequency,
    duty=0.5,
    stop=200e-6,
    *,
    first_rise=0.3e-6,
    edge_time=5e-9,
    low=0.0,
    high=1.2,
    jitter=0.0,
    noise=0.0,
    ringing=False,
    seed=1,
):
    """Trapezoidal clock sampled like a transient, with its true mid-level crossing times."""
    generator = np.random.default_rng(seed)
    period = 1.0 / frequency
    middle = (low + high) / 2
    swing = high - low

    # EDGE TIMES
    count = int((stop - first_rise) / period) + 1
    rises = first_rise + period * np.arange(count)
    falls = rises + duty * period
    if jitter:
        rises = rises + generator.normal(0.0, jitter, count)
        falls = falls + generator.normal(0.0, jitter, count)
    keep = falls + edge_time < stop
    rises, falls = rises[keep], falls[keep]

    # BREAKPOINTS
    half = edge_time / 2
    corners = [(0.0, low)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - half, low), (rise, middle)]
        if ringing:
            # overshoot past the threshold, fall back below it, then go on up
            corners += [(rise + 0.2 * half, middle + 0.05 * swing), (rise + 0.5 * half, middle - 0.05 * swing)]
        corners += [(rise + half, high), (fall - half, high), (fall, middle)]
        if ringing:
            corners += [(fall + 0.2 * half, middle - 0.05 * swing), (fall + 0.5 * half, middle + 0.05 * swing)]
        corners += [(fall + half, low)]
    corners.append((stop, low))
    corner_time, corner_level = np.array(corners).T

    # IRREGULAR SAMPLES
    # Every breakpoint is a sample, as in ngspice, so the wave is exactly linear between samples.
    steps = generator.uniform(period / 40, period / 8, int(stop / (period / 40)) + 2)
    free = np.cumsum(steps)
    time = np.union1d(corner_time, free[free < stop])
    signal = np.interp(time, corner_time, corner_level)
    if noise:
        signal = signal + generator.normal(0.0, noise * swing, len(time))
    return time, signal, rises, falls


def _approach_edges(f_initial, f_final, tau, origin, stop, offset=0.25):
    """Rising edges of a clock at f_initial that moves exponentially to f_final from origin."""

    def phase(t):
        after = np.maximum(t - origin, 0.0)
        return (
            f_initial * np.minimum(t, origin)
            + f_final * after
            + (f_initial - f_final) * tau * (1.0 - np.exp(-after / tau))
        )

    def frequency(t):
        after = np.maximum(t - origin, 0.0)
        return f_final + (f_initial - f_final) * np.exp(-after / tau)

    grid = np.linspace(0.0, stop, 200001)
    targets = np.arange(np.ceil(phase(grid[0]) - offset), np.floor(phase(grid[-1]) - offset)) + offset
    edges = np.interp(targets, phase(grid), grid)
    for _ in range(3):
        edges = edges - (phase(edges) - targets) / frequency(edges)
    return edges


@pytest.fixture
def square_wave():
    return _square_wave


@pytest.fixture
def approach_edges():
    return _approach_edges


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def fref():
    return FREF
