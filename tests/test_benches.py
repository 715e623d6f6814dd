import math

import numpy as np
import pytest

from hoiru import benches
from hoiru.waves import MeasurementError

VREF = 0.6
VDD = 1.2
FREF = 1e6
RELEASE = 1e-6
HELD = "v(xdut.xvco.hold)"


def loop_record(square_wave, frequency, y_offset=0.0, hold=VREF, stop=140e-6, supply_current=5e-6):
    time, fptat, _, _ = square_wave(frequency, stop=stop)
    return {
        "time": time,
        "v(fptat)": fptat,
        "v(xdut.y)": np.full_like(time, VREF + y_offset),
        "v(xdut.vctl)": np.full_like(time, VREF),
        HELD: np.full_like(time, hold),
        "i(vdd)": np.full_like(time, -supply_current),
    }


# LOOP

def test_loop_code_and_power(square_wave):
    data = loop_record(square_wave, 466.7e3)
    figures = benches.loop_figures(data, FREF, VREF, VDD, RELEASE, HELD)
    assert figures["code"] == pytest.approx(4096 * 0.4667, rel=1e-4)
    assert figures["fptat_khz"] == pytest.approx(466.7, rel=1e-4)
    assert figures["active_uw"] == pytest.approx(6.0, rel=1e-6)


def test_settled_window_reads_the_same_code(square_wave):
    # 32 cycles from 44 us fit inside a record that ends at 80 us
    data = loop_record(square_wave, 466.7e3, stop=80e-6)
    figures = benches.loop_figures(data, FREF, VREF, VDD, RELEASE, HELD, benches.SETTLED_WINDOW)
    assert figures["code"] == pytest.approx(4096 * 0.4667, rel=1e-4)
    with pytest.raises(MeasurementError, match="past the last edge"):
        benches.loop_figures(data, FREF, VREF, VDD, RELEASE, HELD, benches.CODE_WINDOW)


def test_loop_code_doubles_with_frequency(square_wave):
    low = benches.loop_figures(loop_record(square_wave, 300e3), FREF, VREF, VDD, RELEASE, HELD)
    high = benches.loop_figures(loop_record(square_wave, 600e3), FREF, VREF, VDD, RELEASE, HELD)
    assert high["code"] / low["code"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_loop_refuses_y_away_from_vref(square_wave, offset):
    with pytest.raises(benches.NotWorking, match="mean y"):
        benches.loop_figures(loop_record(square_wave, 466.7e3, y_offset=offset), FREF, VREF, VDD, RELEASE, HELD)


def test_loop_refuses_railed_hold(square_wave):
    with pytest.raises(benches.NotWorking, match="held vctl"):
        benches.loop_figures(loop_record(square_wave, 466.7e3, hold=VDD), FREF, VREF, VDD, RELEASE, HELD)


def test_loop_refuses_drifting_frequency(approach_edges):
    # a clock still moving 1 % across the window is not locked
    edges = approach_edges(440e3, 460e3, 60e-6, 0.0, 150e-6)
    time = np.sort(np.concatenate((edges, edges + 1e-6)))
    fptat = np.tile([VDD, 0.0], len(edges))[: len(time)]
    time = np.concatenate(([0.0], time))
    fptat = np.concatenate(([0.0], fptat))
    data = {"time": time, "v(fptat)": fptat, "v(xdut.y)": np.full_like(time, VREF),
            HELD: np.full_like(time, VREF), "i(vdd)": np.zeros_like(time)}
    for window in (benches.CODE_WINDOW, benches.SETTLED_WINDOW):
        with pytest.raises(benches.NotWorking, match="halves"):
            benches.loop_figures(data, FREF, VREF, VDD, RELEASE, HELD, window)


def test_loop_refuses_stopped_clock(square_wave):
    data = loop_record(square_wave, 466.7e3, stop=100e-6)
    data["time"] = np.append(data["time"], 140e-6)
    for name in data:
        if name != "time":
            data[name] = np.append(data[name], data[name][-1])
    with pytest.raises(MeasurementError):
        benches.loop_figures(data, FREF, VREF, VDD, RELEASE, HELD)


def test_loop_missing_vector(square_wave):
    data = loop_record(square_wave, 466.7e3)
    del data[HELD]
    with pytest.raises(MeasurementError, match="hold"):
        benches.loop_figures(data, FREF, VREF, VDD, RELEASE, HELD)


# WAKE-UP

def wakeup_record(edges, stop):
    # high for 0.2 us after each rise, with 1 ns edges
    time = np.sort(np.concatenate(([0.0], edges, edges + 1e-9, edges + 0.2e-6, edges + 0.2e-6 + 1e-9, [stop])))
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge + 1e-9) & (time <= edge + 0.2e-6)] = VDD
    return {"time": time, "v(fptat)": level, "v(xdut.y)": np.full_like(time, VREF),
            HELD: np.full_like(time, VREF)}


@pytest.mark.parametrize("start", [300e3, 650e3])
def test_wakeup_time_of_exponential_approach(approach_edges, start):
    final, tau = 466.7e3, 3e-6
    edges = approach_edges(start, final, tau, RELEASE, 175e-6)
    figures = benches.wakeup_figures(wakeup_record(edges, 175e-6), FREF, VREF, VDD, RELEASE, HELD)
    # the 8-cycle average settles to 1 % a little after ln(|start/final - 1|/0.01) tau
    expected = tau * math.log(abs(start / final - 1) / 0.01) + 8e-6
    assert figures["final_khz"] == pytest.approx(466.7, rel=1e-4)
    assert expected - 4e-6 < figures["wakeup_us"] * 1e-6 < expected + 2e-6


# PTAT GENERATOR

def ptat_record(final, tau, stop, temp_c=27.0):
    time = np.linspace(0.0, stop, 40001)
    after = np.maximum(time - RELEASE, 0.0)
    iptat = final * (1 - np.exp(-after / tau))
    vt = benches.thermal_voltage(temp_c)
    return {"time": time, "iptat": iptat, "v(xdut.r)": np.full_like(time, 1.1 * vt * math.log(8)),
            "v(xdut.d1)": np.full_like(time, 0.3), "v(xdut.d2)": np.full_like(time, 0.32)}


def test_ptat_settle_time_and_neff():
    cs2 = 24 * 74.6e-15
    final = FREF * cs2 * benches.thermal_voltage(27.0) * math.log(8) * 1.1
    figures = benches.ptat_settle_figures(ptat_record(final, 2e-6, 82e-6), FREF, 27.0, cs2, RELEASE)
    # last 1 us cycle whose mean is 1 % off: exp(-t/tau) about 1 %, 9.2 us
    assert 8e-6 < figures["settle_us"] * 1e-6 < 11e-6
    assert figures["n_eff"] == pytest.approx(1.1, rel=1e-6)
    assert figures["vds_m1_vt"] == pytest.approx(0.3 / benches.thermal_voltage(27.0), rel=1e-6)
    assert figures["vds_m2_vt"] < figures["vds_m1_vt"]


def test_ptat_dead_core_reads_unsettled_over_the_record():
    cs2 = 24 * 74.6e-15
    figures = benches.ptat_settle_figures(ptat_record(1e-12, 2e-6, 34e-6), FREF, 27.0, cs2, RELEASE)
    assert figures == {"settle_us": pytest.approx(33.0)}


def test_ptat_core_still_rising_at_the_end_reads_unsettled():
    cs2 = 24 * 74.6e-15
    final = FREF * cs2 * benches.thermal_voltage(27.0) * math.log(8) * 1.1
    # with a 10 us time constant the last cycle is still more than 1 % off the mean of 24 to 32 us
    figures = benches.ptat_settle_figures(ptat_record(final, 10e-6, 34e-6), FREF, 27.0, cs2, RELEASE)
    assert figures == {"settle_us": pytest.approx(33.0)}
    # with a 2 us one it settles in about 9 us
    figures = benches.ptat_settle_figures(ptat_record(final, 2e-6, 34e-6), FREF, 27.0, cs2, RELEASE)
    assert 8 < figures["settle_us"] < 11


def test_ptat_core_30_pct_low_reads_unsettled():
    cs2 = 24 * 74.6e-15
    final = FREF * cs2 * benches.thermal_voltage(27.0) * math.log(8) * 1.1
    figures = benches.ptat_settle_figures(ptat_record(0.7 * final, 2e-6, 34e-6), FREF, 27.0, cs2, RELEASE)
    assert figures == {"settle_us": pytest.approx(33.0)}
    with pytest.raises(benches.NotWorking, match="25 %"):
        benches.ptat_final(ptat_record(0.7 * final, 2e-6, 34e-6), FREF, 27.0, cs2, RELEASE)


# SUPPLY

@pytest.mark.parametrize("order", [(1.08, 1.2, 1.32), (1.32, 1.2, 1.08)])
def test_supply_picks_larger_side_in_both_orders(order):
    values = {1.08: 99.0, 1.2: 100.0, 1.32: 100.5}
    frequencies = {v: values[v] for v in order}
    assert benches.supply_sensitivity(frequencies, 1.2) == pytest.approx(1.0 / 0.12, rel=1e-9)


def test_supply_needs_nominal():
    with pytest.raises(MeasurementError):
        benches.supply_sensitivity({1.08: 1.0, 1.32: 1.0}, 1.2)


# POWER-DOWN

def test_powerdown_current_mean():
    time = np.linspace(0, 31e-6, 3101)
    current = np.where(time < 20e-6, -1e-3, -50e-9)
    data = {"time": time, "i(vdd)": current}
    assert benches.powerdown_current(data, FREF, 20.5e-6) == pytest.approx(50e-9, rel=1e-9)


def test_powerdown_record_too_short():
    time = np.linspace(0, 25e-6, 101)
    with pytest.raises(MeasurementError, match="cover"):
        benches.powerdown_current({"time": time, "i(vdd)": np.zeros_like(time)}, FREF, 20e-6)


def test_wakeup_counts_sparse_early_windows_as_unsettled(approach_edges):
    # the ring starts slow: edges 10 us apart for the first 30 us, then the final frequency
    final = 466.7e3
    early = np.arange(2e-6, 32e-6, 10e-6)
    late = 32e-6 + np.arange(0, 175e-6 - 32e-6, 1 / final)
    edges = np.concatenate((early, late[1:]))
    figures = benches.wakeup_figures(wakeup_record(edges, 175e-6), FREF, VREF, VDD, RELEASE, HELD)
    # the first clean window opens on the first fREF edge after the late edge at 34.14 us (35 us)
    # and closes 8 us later, 42 us after the release at 1 us
    assert figures["wakeup_us"] == pytest.approx(42.0, abs=1.0)


def test_ptat_start_dead_core_reads_unsettled_over_the_record():
    cs2 = 24 * 74.6e-15
    record = ptat_record(1e-12, 2e-6, 182e-6)
    figures = benches.ptat_start_figures(record, FREF, 27.0, cs2, 100e-6)
    assert figures == {"start_us": pytest.approx(82.0)}


# LATE FREF

CS2 = 24 * 74.6e-15
LATE_FIRST_EDGE = 201.3e-6


def clock_level(time, rises, high_time):
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise + 1e-9) & (time <= rise + high_time)] = VDD
    return level


def late_fref_record(tau, floor=0.05, restart=True, stop=284e-6):
    """Iptat at `floor` of final while fref is absent, then an exponential approach from the first edge."""
    final = FREF * CS2 * benches.DESIGN_N_EFF * benches.thermal_voltage(27.0) * math.log(8)
    rises = np.arange(LATE_FIRST_EDGE, stop - 1e-6, 1 / FREF)
    marks = np.concatenate((rises, rises + 1e-9, rises + 0.5e-6, rises + 0.5e-6 + 1e-9))
    time = np.union1d(np.linspace(0.0, stop, 28401), marks)
    after = np.maximum(time - LATE_FIRST_EDGE, 0.0)
    iptat = final * (1 - (1 - floor) * np.exp(-after / tau)) if restart else np.full_like(time, floor * final)
    return {"time": time, "iptat": iptat, "v(fref)": clock_level(time, rises, 0.5e-6),
            "v(xdut.s)": np.full_like(time, 0.3), "v(xdut.g)": np.zeros_like(time),
            "v(xdut.r)": np.zeros_like(time)}, final


def test_late_fref_settling_from_first_edge():
    record, final = late_fref_record(2e-6)
    figures = benches.ptat_late_figures(record, FREF, VDD, 27.0, CS2, RELEASE)
    # cycle k is off by 0.95 tau (1 - exp(-1/tau)) exp(-k/tau), so the last one outside 1 % is k = 8
    assert figures["settle_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["absent_us"] == pytest.approx(200.3, abs=0.01)
    assert figures["iptat_before_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["iptat_na"] == pytest.approx(final * 1e9, rel=1e-3)
    assert figures["s_at_edge_v"] == pytest.approx(0.3)


def test_late_fref_slower_core_reads_longer():
    record, _ = late_fref_record(4e-6)
    figures = benches.ptat_late_figures(record, FREF, VDD, 27.0, CS2, RELEASE)
    assert figures["settle_us"] == pytest.approx(18.0, abs=0.01)


def test_late_fref_core_that_never_restarts_gives_no_figure():
    record, _ = late_fref_record(2e-6, restart=False)
    with pytest.raises(benches.NotWorking, match="25 %"):
        benches.ptat_late_figures(record, FREF, VDD, 27.0, CS2, RELEASE)


def test_late_fref_needs_an_edge_after_release():
    record, _ = late_fref_record(2e-6)
    record["v(fref)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError, match="no fref edge"):
        benches.ptat_late_figures(record, FREF, VDD, 27.0, CS2, RELEASE)


def test_late_fref_missing_start_node():
    record, _ = late_fref_record(2e-6)
    del record["v(xdut.s)"]
    with pytest.raises(MeasurementError, match="xdut.s"):
        benches.ptat_late_figures(record, FREF, VDD, 27.0, CS2, RELEASE)


# FREF DROPOUT

DROPOUT_STOP = 47.3e-6      # last fref rise before the gap
DROPOUT_ORIGIN = 148.3e-6   # first fref rise after it
DROPOUT_END = 276e-6


def dropout_record(ring_edges, final=466.7e3):
    rises = np.concatenate((np.arange(0.3e-6, DROPOUT_STOP + 1e-9, 1 / FREF),
                            np.arange(DROPOUT_ORIGIN, DROPOUT_END - 1e-6, 1 / FREF)))
    marks = np.concatenate((rises, rises + 1e-9, rises + 0.5e-6, rises + 0.5e-6 + 1e-9,
                            ring_edges, ring_edges + 1e-9, ring_edges + 0.2e-6, ring_edges + 0.2e-6 + 1e-9))
    time = np.union1d(np.linspace(0.0, DROPOUT_END, 2741), marks)
    return {"time": time, "v(fptat)": clock_level(time, ring_edges, 0.2e-6),
            "v(fref)": clock_level(time, rises, 0.5e-6), "v(xdut.y)": np.full_like(time, VREF),
            HELD: np.full_like(time, VREF), "v(xdut.xcore.s)": np.full_like(time, 0.4)}


def ring_edges(final=466.7e3, resume=12.25e-6, before=None):
    """A ring at final that stops from the gap until `resume` after the first fref edge."""
    early = np.arange(0.2e-6, DROPOUT_STOP + 2e-6, 1 / (before or final))
    late = DROPOUT_ORIGIN + resume + np.arange(0, DROPOUT_END - DROPOUT_ORIGIN - resume, 1 / final)
    return np.concatenate((early, late))


def test_dropout_recovery_from_first_edge_after_gap():
    figures = benches.dropout_figures(dropout_record(ring_edges()), FREF, VREF, VDD, HELD)
    # the window from 13 us is the first clear of the stopped ring, and it ends at 21 us
    assert figures["recover_us"] == pytest.approx(21.0, abs=1e-3)
    assert figures["final_khz"] == pytest.approx(466.7, rel=1e-4)
    assert figures["before_khz"] == pytest.approx(466.7, rel=1e-4)
    assert figures["gap_us"] == pytest.approx(101.0, abs=1e-3)
    assert figures["s_at_restart_v"] == pytest.approx(0.4)


def test_dropout_later_resume_reads_later():
    figures = benches.dropout_figures(dropout_record(ring_edges(resume=30.25e-6)), FREF, VREF, VDD, HELD)
    assert figures["recover_us"] == pytest.approx(39.0, abs=1e-3)


@pytest.mark.parametrize("tau", [3e-6, 6e-6])
def test_dropout_exponential_recovery(approach_edges, tau):
    final = 466.7e3
    early = np.arange(0.2e-6, DROPOUT_STOP + 2e-6, 1 / final)
    late = approach_edges(300e3, final, tau, DROPOUT_ORIGIN, DROPOUT_END + 5e-6)
    late = late[(late > DROPOUT_ORIGIN) & (late < DROPOUT_END)]
    figures = benches.dropout_figures(dropout_record(np.concatenate((early, late))), FREF, VREF, VDD, HELD)
    expected = tau * math.log((1 - 300 / 466.7) / 0.01) + 8e-6
    assert expected - 4e-6 < figures["recover_us"] * 1e-6 < expected + 2e-6


def test_dropout_ring_that_never_restarts_gives_no_figure():
    edges = ring_edges()
    with pytest.raises(MeasurementError, match="stopped"):
        benches.dropout_figures(dropout_record(edges[edges < DROPOUT_ORIGIN]), FREF, VREF, VDD, HELD)


def test_dropout_ring_still_drifting_gives_no_figure(approach_edges):
    early = np.arange(0.2e-6, DROPOUT_STOP + 2e-6, 1 / 466.7e3)
    late = approach_edges(300e3, 466.7e3, 100e-6, DROPOUT_ORIGIN, DROPOUT_END + 5e-6)
    late = late[(late > DROPOUT_ORIGIN) & (late < DROPOUT_END)]
    # the final window is still moving, so its halves disagree
    with pytest.raises(benches.NotWorking, match="window halves differ"):
        benches.dropout_figures(dropout_record(np.concatenate((early, late))), FREF, VREF, VDD, HELD)


def test_dropout_loop_not_locked_before_gap():
    with pytest.raises(benches.NotWorking, match="before the gap"):
        benches.dropout_figures(dropout_record(ring_edges(before=440e3)), FREF, VREF, VDD, HELD)


def test_dropout_unlocked_after_recovery():
    record = dropout_record(ring_edges())
    record["v(xdut.y)"] = record["v(xdut.y)"] + 5e-3
    with pytest.raises(benches.NotWorking, match="mean y"):
        benches.dropout_figures(record, FREF, VREF, VDD, HELD)


def test_dropout_needs_a_gap():
    record = dropout_record(ring_edges())
    rises = np.arange(0.3e-6, DROPOUT_END - 1e-6, 1 / FREF)
    record["v(fref)"] = clock_level(record["time"], rises, 0.5e-6)
    with pytest.raises(MeasurementError, match="gap"):
        benches.dropout_figures(record, FREF, VREF, VDD, HELD)


@pytest.mark.parametrize("short_first", [True, False])
def test_dropout_gap_is_the_longest_in_both_orders(short_first):
    time = np.linspace(0.0, 300e-6, 300001)
    long_gap = np.arange(0.3e-6, 300e-6, 1 / FREF)
    short = (long_gap > 20e-6) & (long_gap < 32e-6)
    long = (long_gap > 150e-6) & (long_gap < 250e-6)
    if not short_first:
        short = (long_gap > 270e-6) & (long_gap < 282e-6)
    rises = long_gap[~(short | long)]
    stop, origin = benches.reference_gap({"time": time, "v(fref)": clock_level(time, rises, 0.5e-6)}, FREF, VDD)
    assert stop == pytest.approx(149.3e-6, abs=1e-9)
    assert origin == pytest.approx(250.3e-6, abs=1e-9)


# START-UP SUPPLY

def ramp_record(turn_on, tau=5e-6, ramp=100e-6, stop=182e-6):
    time = np.linspace(0.0, stop, 18201)
    final = FREF * CS2 * benches.DESIGN_N_EFF * benches.thermal_voltage(27.0) * math.log(8)
    iptat = final * (1 - np.exp(-np.maximum(time - turn_on, 0.0) / tau))
    return {"time": time, "iptat": iptat, "v(vdd)": VDD * np.minimum(time / ramp, 1.0)}


def test_start_half_supply_on_the_ramp():
    # half of final at 50 us + tau ln 2, on a ramp of 1.2 V in 100 us
    figures = benches.ptat_start_figures(ramp_record(50e-6), FREF, 27.0, CS2, 100e-6)
    assert figures["half_supply_v"] == pytest.approx(VDD * (50 + 5 * math.log(2)) / 100, abs=2e-3)
    assert figures["start_us"] == 0.0


def test_start_half_supply_after_the_ramp():
    # the core turns on 2 us after the ramp and settles within its final window, 24 to 32 us on
    figures = benches.ptat_start_figures(ramp_record(102e-6), FREF, 27.0, CS2, 100e-6)
    assert figures["half_supply_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["start_us"] > 10


def test_start_half_supply_refuses_a_record_that_starts_high():
    record = ramp_record(50e-6)
    record["iptat"] = np.full_like(record["time"], record["iptat"][-1])
    with pytest.raises(MeasurementError, match="already over half"):
        benches.ptat_start_figures(record, FREF, 27.0, CS2, 100e-6)


def test_start_half_supply_missing_supply():
    record = ramp_record(50e-6)
    del record["v(vdd)"]
    with pytest.raises(MeasurementError, match="v\\(vdd\\)"):
        benches.ptat_start_figures(record, FREF, 27.0, CS2, 100e-6)
