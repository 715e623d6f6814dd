import math

import numpy as np
import pytest

from hoiru import model_params
from hoiru.benches import thermal_voltage
from hoiru.model_params import (
    blocks_figures,
    core_figures,
    decay_time,
    model_parameters,
    pair_at,
    pair_fit,
    record,
    quadratic_at,
    quadratic_fit,
    rise_fit,
    ring_figures,
)
from hoiru.waves import MeasurementError

FREF = 1e6
VDD = 1.2
VREF = 0.6
STEP = 5e-9


def first_order(time, origin, delay, tau):
    return np.where(time > origin + delay, 1 - np.exp(-(time - origin - delay) / tau), 0.0)


def square(time, frequency, first_rise, stop=None):
    phase = (time - first_rise) * frequency
    level = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    if stop is not None:
        level[time > stop] = 0.0
    return level


# PTAT GENERATOR

def test_rise_fit_recovers_delay_and_tau():
    time = np.arange(0, 40e-6, 10e-9)
    current = 100e-9 * first_order(time, 1e-6, 2e-6, 3e-6)
    delay, tau = rise_fit(time, current, 100e-9, 1e-6)
    assert delay == pytest.approx(2e-6, abs=0.05e-6)
    assert tau == pytest.approx(3e-6, rel=0.02)


def test_rise_fit_refuses_a_current_that_never_rises():
    time = np.arange(0, 40e-6, 10e-9)
    with pytest.raises(MeasurementError):
        rise_fit(time, np.full_like(time, 10e-9), 100e-9, 1e-6)


def test_decay_time_of_an_exponential():
    time = np.arange(0, 60e-6, 10e-9)
    current = 100e-9 * np.exp(-np.maximum(time - 10e-6, 0) / 4e-6)
    assert decay_time(time, current, 10e-6, 60e-6, 100e-9) == pytest.approx(4e-6, rel=0.01)


def test_decay_time_refuses_a_current_that_holds():
    time = np.arange(0, 60e-6, 10e-9)
    with pytest.raises(MeasurementError):
        decay_time(time, np.full_like(time, 100e-9), 10e-6, 60e-6, 100e-9)


def core_record(delay=2e-6, tau=3e-6, decay=4e-6, restart_delay=20e-6, restart_tau=2e-6):
    time = np.arange(0, 204e-6, STEP)
    fref = square(time, FREF, 0.3e-6, stop=44e-6) + square(time, FREF, 144.3e-6)
    stop = 44.3e-6
    rise = first_order(time, 1e-6, delay, tau)
    level = np.where(time < stop, rise, np.interp(stop, time, rise) * np.exp(-(time - stop) / decay))
    back = np.interp(144.3e-6, time, level)
    after = back + (1 - back) * first_order(time, 144.3e-6, restart_delay, restart_tau)
    level = np.where(time < 144.3e-6, level, np.maximum(after, back))
    return {"time": time, "v(fref)": fref, "v(xdut.r)": np.full_like(time, 0.06), "iptat": 100e-9 * level}


def test_core_figures_of_a_known_core():
    figures = core_figures(core_record(), FREF, VDD)
    assert figures["iptat"] == pytest.approx(100e-9, rel=1e-3)
    assert figures["vr"] == pytest.approx(0.06)
    assert figures["tau"] == pytest.approx(3e-6, rel=0.15)
    assert figures["delay"] + figures["tau"] * math.log(2) == pytest.approx(2e-6 + 3e-6 * math.log(2), abs=0.6e-6)
    assert figures["decay_tau"] == pytest.approx(4e-6, rel=0.05)
    assert figures["restart_delay"] == pytest.approx(20e-6, abs=1e-6)
    assert figures["restart_tau"] == pytest.approx(2e-6, rel=0.3)


def test_core_figures_refuse_a_record_without_iptat():
    data = core_record()
    del data["iptat"]
    with pytest.raises(MeasurementError):
        core_figures(data, FREF, VDD)


# FTOI, INTEGRATOR AND MIRROR

def blocks_record(charge=0.23e-12, cint=2.5e-12, residue=4.5e-3, gain=300.0, sign=1.0):
    """Cs1 clocked at 475 kHz takes charge in each ph1 while icore, and from 15 us 10 nA more,
    flows into y. y sits residue above vref, plus vctl's offset over the amplifier's gain."""
    frequency = 475e3
    time = np.arange(0, 27e-6, STEP)
    php1 = square(time, frequency, 1.3e-6)
    iftoi = np.where(php1 > 0, charge * frequency * 2, 0.0)
    iin = np.where(time < 1e-6, 0.0, np.where(time < 15e-6, 107e-9, 117e-9))
    net = np.concatenate(([0.0], np.cumsum((iin - iftoi)[1:] * STEP)))
    vctl = VREF - sign * net / cint
    y = VREF + residue - (vctl - VREF) / gain
    return {
        "time": time,
        "v(r)": np.full_like(time, 0.06),
        "v(y)": y,
        "v(vref)": np.full_like(time, VREF),
        "v(vctl)": vctl,
        "v(php1)": php1,
        "icore": np.full_like(time, 107e-9),
        "icopy": np.full_like(time, 107.5e-9),
        "iin": iin,
        "iftoi": iftoi,
    }


def test_blocks_figures_of_known_blocks():
    figures = blocks_figures(blocks_record(), VDD)
    assert figures["charge"] == pytest.approx(0.23e-12, rel=1e-3)
    assert figures["cint"] == pytest.approx(2.5e-12, rel=0.01)
    assert figures["residue"] == pytest.approx(4.5e-3, abs=2e-6)
    assert figures["mirror"] == pytest.approx(107.5 / 107)
    assert figures["vr"] == pytest.approx(0.06)


def test_blocks_figures_refuse_an_integrator_of_the_wrong_sign():
    with pytest.raises(MeasurementError):
        blocks_figures(blocks_record(sign=-1.0), VDD)


def test_blocks_figures_refuse_a_record_without_cs1_current():
    data = blocks_record()
    del data["iftoi"]
    with pytest.raises(MeasurementError):
        blocks_figures(data, VDD)


def test_pair_fit_recovers_n_offset_and_curvature():
    temperatures = (0.0, 27.0, 55.0, 85.0)
    fit = (1.08, 4e-3, 2e-8)
    vr = [pair_at(fit, t) for t in temperatures]
    assert vr[1] == pytest.approx(1.08 * thermal_voltage(27.0) * math.log(8) + 4e-3)
    assert pair_fit(temperatures, vr) == pytest.approx(fit, rel=1e-6)


def test_pair_fit_needs_three_temperatures():
    with pytest.raises(MeasurementError):
        pair_fit((0.0, 85.0), (0.05, 0.07))


def test_quadratic_fit_recovers_its_curve():
    temperatures = (0.0, 27.0, 55.0, 85.0)
    fit = (5e-3, 20e-6, 0.1e-6)
    values = [quadratic_at(fit, t) for t in temperatures]
    assert values[0] == pytest.approx(5e-3 - 27 * 20e-6 + 729 * 0.1e-6)
    assert quadratic_fit(temperatures, values) == pytest.approx(fit, rel=1e-6)


def test_quadratic_fit_needs_three_temperatures():
    with pytest.raises(MeasurementError):
        quadratic_fit((0.0, 85.0), (4e-3, 6e-3))


# RING

def ring_record(f0=500e3, gain=-1.9e6, low=310e3, high=690e3):
    time = np.arange(0, 89e-6, STEP)
    levels = np.full_like(time, VREF + model_params.RING_LEVELS[0])
    for (begin, _), offset in zip(model_params.RING_STEPS[1:], model_params.RING_LEVELS[1:]):
        levels[time >= begin] = VREF + offset
    frequency = np.clip(f0 + gain * (levels - VREF), low, high)
    phase = np.cumsum(frequency) * STEP
    fptat = np.where(phase % 1 < 0.5, 0.0, VDD)
    return {"time": time, "v(fptat)": fptat, "v(xvco.hold)": levels, "icore": np.full_like(time, 107e-9)}


def test_ring_figures_of_a_known_ring():
    figures = ring_figures(ring_record(), VREF, VDD)
    assert figures["f0"] == pytest.approx(500e3, rel=2e-3)
    assert figures["gain"] == pytest.approx(-1.9e6, rel=0.02)
    assert figures["fmin"] == pytest.approx(310e3, rel=2e-3)
    assert figures["fmax"] == pytest.approx(690e3, rel=2e-3)
    assert figures["current"] == pytest.approx(107e-9)


def test_ring_figures_see_the_sign_of_the_gain():
    assert ring_figures(ring_record(gain=1.9e6), VREF, VDD)["gain"] > 0


def test_ring_figures_refuse_a_staircase_off_its_levels():
    data = ring_record()
    data["v(xvco.hold)"] = data["v(xvco.hold)"] - 0.05
    with pytest.raises(MeasurementError):
        ring_figures(data, VREF, VDD)


# RECORDS AND RUNS

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        record(tmp_path, "model_core")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "model_core.txt").write_text("time v(fref) v(xdut.r) iptat\n0 0 0.06\n1e-9 x 0.06 1e-7\n")
    with pytest.raises(MeasurementError):
        record(tmp_path, "model_core")


def test_missing_corner_setting_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FREF", raising=False)
    with pytest.raises(MeasurementError):
        model_parameters(tmp_path)


def test_decks_that_leave_no_record_fail(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("FREF", 1e6), ("VREF", 0.6),
                        ("VDD", 1.2), ("TEMP", 27)):
        monkeypatch.setenv("SIGNOFF_" + name, str(value))
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setattr(model_params.ngspice, "run_decks", lambda work, names: [])
    with pytest.raises(MeasurementError):
        model_parameters(str(work))
    deck = (work / "model_core.sp").read_text()
    assert "wrdata model_core.txt" in deck
    assert ".temp 0" in (work / "model_settle_0C.sp").read_text()
