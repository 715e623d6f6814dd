import numpy as np
import pytest

from hoiru import benches
from hoiru.waves import MeasurementError

VDD = 1.2
VREF = 0.6
FREF = 1e6
EDGE = 2e-9


def trapezoid(time, rises, falls, low=0.0, high=VDD):
    """Levels at the given times for a pulse train whose edges start at rises and falls."""
    corners = [(0.0, low)]
    for rise, fall in zip(rises, falls):
        corners += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    corner_time, level = np.array(corners).T
    return np.interp(time, corner_time, level)


def phase_record(gap_12, gap_21, complement_delay=0.5e-9, period=1e-6, stop=8e-6):
    """Two phases with known gaps between their 10 % points, true and complement."""
    starts_1 = 0.3e-6 + period * np.arange(int(stop / period))
    ends_1 = starts_1 + period / 2 - gap_12
    starts_2 = starts_1 + period / 2
    ends_2 = starts_1 + period - gap_21
    time = np.union1d(np.linspace(0.0, stop, 40001), np.concatenate(
        [starts_1, ends_1, starts_2, ends_2, starts_1 + EDGE, ends_1 + EDGE, starts_2 + EDGE, ends_2 + EDGE]))

    # the pulses are shifted so that the 10 % points sit exactly on the named times
    lead = 0.1 * EDGE
    one = trapezoid(time, starts_1 - lead, ends_1 - EDGE + lead)
    two = trapezoid(time, starts_2 - lead, ends_2 - EDGE + lead)
    return {
        "time": time,
        "v(ph1)": one,
        "v(ph1b)": VDD - np.interp(time - complement_delay, time, one),
        "v(ph2)": two,
        "v(ph2b)": VDD - np.interp(time - complement_delay, time, two),
    }


INSTANCE = {"ref": (("v(ph1)", "v(ph1b)"), ("v(ph2)", "v(ph2b)"))}


# NONOVERLAP

def test_gaps_known_and_unequal():
    figures = benches.nonoverlap_figures(phase_record(12e-9, 5e-9, complement_delay=0), VDD, 1.5e-6, INSTANCE)
    assert figures["ref_gap_12_ns"] == pytest.approx(12.0, abs=0.05)
    assert figures["ref_gap_21_ns"] == pytest.approx(5.0, abs=0.05)


def test_gaps_follow_swapped_phases():
    swapped = {"ref": (("v(ph2)", "v(ph2b)"), ("v(ph1)", "v(ph1b)"))}
    figures = benches.nonoverlap_figures(phase_record(12e-9, 5e-9, complement_delay=0), VDD, 1.5e-6, swapped)
    assert figures["ref_gap_12_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["ref_gap_21_ns"] == pytest.approx(12.0, abs=0.05)


def test_late_complement_shortens_gap():
    # ph1b returns to vdd 3 ns after ph1 has fallen, so phase 1 ends 3 ns later
    figures = benches.nonoverlap_figures(phase_record(8e-9, 8e-9, complement_delay=3e-9), VDD, 1.5e-6, INSTANCE)
    assert figures["ref_gap_12_ns"] == pytest.approx(5.0, abs=0.1)
    assert figures["ref_gap_21_ns"] == pytest.approx(5.0, abs=0.1)


def test_overlap_reads_negative():
    figures = benches.nonoverlap_figures(phase_record(-4e-9, 6e-9, complement_delay=0), VDD, 1.5e-6, INSTANCE)
    assert figures["ref_gap_12_ns"] == pytest.approx(-4.0, abs=0.05)
    assert figures["ref_gap_21_ns"] == pytest.approx(6.0, abs=0.05)


def test_dead_phase_fails():
    data = phase_record(8e-9, 8e-9)
    data["v(ph2)"] = np.zeros_like(data["time"])
    data["v(ph2b)"] = np.full_like(data["time"], VDD)
    with pytest.raises(benches.NotWorking):
        benches.nonoverlap_figures(data, VDD, 1.5e-6, INSTANCE)


def test_missing_phase_fails():
    data = phase_record(8e-9, 8e-9)
    del data["v(ph1b)"]
    with pytest.raises(MeasurementError, match="ph1b"):
        benches.nonoverlap_figures(data, VDD, 1.5e-6, INSTANCE)


# VCO

STEPS = [(22e-6 + 8e-6 * k, 30e-6 + 8e-6 * k) for k in range(5)]
CONTROLS = VREF + np.array([-0.2, -0.1, 0.0, 0.1, 0.2])


def vco_record(frequencies, iptat=100e-9, charge=0.2e-12):
    """Ring at one frequency on each step, hold on the step's level, constant currents."""
    rises, level_times, levels = [], [0.0], [CONTROLS[0]]
    now = 0.3e-6
    for (begin, end), frequency, control in zip(STEPS, frequencies, CONTROLS):
        while now < end:
            if now >= begin or begin == STEPS[0][0]:
                rises.append(now)
            now += 1 / frequency
        level_times += [begin, begin + 50e-9]
        levels += [levels[-1], control]
    rises = np.array(rises)
    falls = rises + 0.5e-6 * 0.4
    stop = STEPS[-1][1] + 1e-6
    time = np.union1d(np.linspace(0.0, stop, 200001), np.concatenate([rises, rises + EDGE, falls, falls + EDGE]))
    return {
        "time": time,
        "v(fptat)": trapezoid(time, rises, falls),
        "v(xvco.hold)": np.interp(time, level_times, levels),
        "iptat": np.full_like(time, iptat),
        "ics1": np.full_like(time, charge * FREF),
    }


def vco(data):
    return benches.vco_figures(data, FREF, VREF, VDD, STEPS, 1.5e-6, (STEPS[0][0], STEPS[-1][1]))


def test_vco_lock_falling_ring():
    # lock at 100 nA / 0.2 pC = 500 kHz, a quarter of the way from 520 to 440 kHz
    figures = vco(vco_record([680e3, 600e3, 520e3, 440e3, 360e3]))
    assert figures["flock_khz"] == pytest.approx(500.0, rel=1e-6)
    assert figures["fvco_min_khz"] == pytest.approx(360.0, rel=2e-3)
    assert figures["fvco_max_khz"] == pytest.approx(680.0, rel=2e-3)
    assert figures["lock_vctl_offset_mv"] == pytest.approx(25.0, abs=0.5)
    assert figures["lock_margin_pct"] == pytest.approx(28.0, abs=0.3)


def test_vco_lock_rising_ring():
    figures = vco(vco_record([360e3, 440e3, 520e3, 600e3, 680e3]))
    assert figures["lock_vctl_offset_mv"] == pytest.approx(-25.0, abs=0.5)


def test_vco_lock_outside_range():
    figures = vco(vco_record([480e3, 470e3, 460e3, 450e3, 440e3], iptat=120e-9))
    assert figures["flock_khz"] == pytest.approx(600.0, rel=1e-6)
    assert figures["lock_margin_pct"] == pytest.approx(-20.0, abs=0.3)
    assert "lock_vctl_offset_mv" not in figures


def test_vco_stopped_ring_fails():
    data = vco_record([680e3, 600e3, 520e3, 440e3, 360e3])
    data["v(fptat)"] = np.where(data["time"] > 40e-6, 0.0, data["v(fptat)"])
    with pytest.raises(benches.NotWorking, match="ring edges"):
        vco(data)


def test_vco_missing_current_fails():
    data = vco_record([680e3, 600e3, 520e3, 440e3, 360e3])
    del data["ics1"]
    with pytest.raises(MeasurementError, match="ics1"):
        vco(data)
