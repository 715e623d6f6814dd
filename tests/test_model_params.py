import math
import os

import numpy as np
import pytest

from hoiru import model_params
from hoiru.benches import thermal_voltage
from hoiru.model_params import (
    along_temperature,
    cint_figure,
    core_figures,
    cs2_branch,
    cs2_capacitance,
    cycle_charges,
    dc_curves,
    decay_time,
    model_parameters,
    operating_point,
    pair_at,
    pair_fit,
    record,
    quadratic_at,
    quadratic_fit,
    rise_fit,
    ring_figures,
    slope_voltage,
    supply_parameters,
    temperature_parameters,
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


# PAIR, MIRROR AND RESIDUE (MODEL_DC)

N_VT = 0.033        # M2's n VT in the synthetic sweeps below
PAIR_SLOPE = 0.0046  # V(R) for each e-fold of the current


def dc_sweep(mirror=1.0004, residue=2.4e-3, vr_at_100n=0.0594):
    current = np.arange(50e-9, 251e-9, 20e-9)
    vr = vr_at_100n + PAIR_SLOPE * np.log(current / 100e-9)
    return {
        "i-sweep": current,
        "v(xdut.r)": vr,
        "v(xdut.g)": vr + N_VT * np.log(current / 1e-12),
        "icopy": mirror * current,
        "residue": np.full_like(current, residue),
    }


def test_dc_curves_of_a_known_pair():
    curves = dc_curves(dc_sweep())
    assert curves["mirror"] == pytest.approx(np.full(11, 1.0004))
    assert curves["vr"][2] == pytest.approx(0.0594 + PAIR_SLOPE * math.log(0.9))
    assert curves["residue"][0] == pytest.approx(2.4e-3)


def test_dc_curves_refuse_a_failed_operating_point():
    data = dc_sweep()
    data["icopy"][0] = -2.4e-7
    with pytest.raises(MeasurementError, match="failed operating point"):
        dc_curves(data)


def test_dc_curves_refuse_a_falling_vr():
    data = dc_sweep()
    data["v(xdut.r)"] = data["v(xdut.r)"][::-1].copy()
    with pytest.raises(MeasurementError, match="does not rise"):
        dc_curves(data)


def test_dc_curves_refuse_a_sweep_without_the_gate():
    data = dc_sweep()
    del data["v(xdut.g)"]
    with pytest.raises(MeasurementError, match="v\\(xdut.g\\)"):
        dc_curves(data)


def test_slope_voltage_of_a_known_m2():
    assert slope_voltage(dc_curves(dc_sweep()), 107e-9) == pytest.approx(N_VT, rel=1e-6)


def test_slope_voltage_refuses_a_gate_that_falls():
    data = dc_sweep()
    data["v(xdut.g)"] = data["v(xdut.r)"] - N_VT * np.log(data["i-sweep"] / 1e-12)
    with pytest.raises(MeasurementError, match="gate falls"):
        slope_voltage(dc_curves(data), 107e-9)


def test_operating_point_where_cs2_draws_the_pair_current():
    # V(R) = 0.0594 + 0.0046 ln(I/100n) and I = fref C V(R): the root by direct iteration
    capacitance = 1.78e-12
    current = 100e-9
    for _ in range(200):
        current = FREF * capacitance * (0.0594 + PAIR_SLOPE * math.log(current / 100e-9))
    point = operating_point(dc_curves(dc_sweep()), (capacitance, 0.0), FREF)
    assert point["iptat"] == pytest.approx(current, rel=1e-6)
    assert point["vr"] == pytest.approx(current / (FREF * capacitance), rel=1e-6)
    assert point["mirror"] == pytest.approx(1.0004)
    assert point["residue"] == pytest.approx(2.4e-3)


def test_operating_point_moves_with_a_pair_offset():
    plain = operating_point(dc_curves(dc_sweep()), (1.78e-12, 0.0), FREF)
    offset = operating_point(dc_curves(dc_sweep(vr_at_100n=0.0594 + 5e-3)), (1.78e-12, 0.0), FREF)
    # 5 mV more V(R) draws about 5 mV more through Cs2, less what the current's rise takes back
    assert offset["iptat"] / plain["iptat"] - 1 == pytest.approx(5e-3 / (plain["vr"] - PAIR_SLOPE), rel=0.02)


def test_operating_point_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        operating_point(dc_curves(dc_sweep()), (10e-12, 0.0), FREF)


# CS2 AND CS1 (MODEL_CS2, MODEL_FTOI)

def metered(frequency, charges, first=0.3e-6, points=400):
    """A phase record and a charge meter (1 pF) that loses charges[k] in cycle k, in its first
    half, while the phase is high."""
    period = 1 / frequency
    time = np.linspace(0, first + len(charges) * period, points * len(charges) + 1)
    cycle = np.floor((time - first) / period).astype(int)
    within = (time - first) / period - cycle
    phase = np.where((time >= first) & (within < 0.5), VDD, 0.0)
    taken = np.zeros_like(time)
    for k, charge in enumerate(charges):
        taken += charge * np.clip(((time - first) / period - k) * 2, 0, 1)
    return {"time": time, "v(phr1)": phase, "v(qmeter)": -taken / 1e-12}


def test_cycle_charges_of_a_known_meter():
    data = metered(FREF, [90e-15, 100e-15, 100e-15, 120e-15, 140e-15, 140e-15])
    low, high = cycle_charges(data, "v(phr1)", VDD, FREF, ((0, 2), (3, 5)))
    assert low == pytest.approx(100e-15, rel=1e-3)
    assert high == pytest.approx(140e-15, rel=1e-3)


def test_cycle_charges_refuse_a_node_that_takes_charge():
    data = metered(FREF, [100e-15] * 3)
    data["v(qmeter)"] = -data["v(qmeter)"]
    with pytest.raises(MeasurementError, match="must give charge"):
        cycle_charges(data, "v(phr1)", VDD, FREF, ((0, 2),))


def test_cycle_charges_refuse_a_short_record():
    with pytest.raises(MeasurementError, match="at least 3"):
        cycle_charges(metered(FREF, [100e-15] * 2), "v(phr1)", VDD, FREF, ((0, 2),))


def test_cs2_capacitance_of_a_steady_r():
    data = metered(FREF, [100e-15] * 7)
    data["v(r)"] = np.full_like(data["time"], 0.058)
    assert cs2_capacitance(data, VDD, FREF, N_VT) == pytest.approx(100e-15 / 0.058, rel=1e-3)


def test_cs2_capacitance_reads_r_as_m2_does():
    # R spends half of each cycle at 0.050 V and half at 0.066 V: M2's mean current is that of
    # the log-mean-exp, not of the mean
    data = metered(FREF, [100e-15] * 7)
    data["v(r)"] = np.where(data["v(phr1)"] > 0, 0.050, 0.066)
    effective = -N_VT * math.log((math.exp(-0.050 / N_VT) + math.exp(-0.066 / N_VT)) / 2)
    assert effective < 0.058
    assert cs2_capacitance(data, VDD, FREF, N_VT) == pytest.approx(100e-15 / effective, rel=2e-3)


SCHEMATIC = """\
* A switched capacitor
.subckt ptat_core vdd vss pd pdb phr1 phr2
XM2 d2 g r vss sg13_lv_nmos w=8u l=10u
XSR cs2 phr1 r vss sg13_hv_nmos w=8u l=0.45u   ; between cs2 and r
XSG cs2 phr2 vss vss sg13_hv_nmos w=6u l=0.45u
XCs2_1 cs2 vss cap_cmim w=7u l=7u
XCs2_2 cs2 vss cap_cmim w=7u l=7u
XCp1 r vss cap_cmim w=18.1u l=18.1u
Cw1 r d2 2f
.ends ptat_core
"""


@pytest.fixture
def two_units(monkeypatch):
    monkeypatch.setattr(model_params, "CS2_UNITS", 2)


def test_cs2_branch_holds_cs2_and_the_capacitors_on_r(tmp_path, two_units):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    lines = cs2_branch(str(netlist)).splitlines()
    assert lines[0] == ".subckt cs2_branch phr1 phr2 r vss" and lines[-1] == ".ends cs2_branch"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["XSR", "XSG", "XCs2_1", "XCs2_2", "XCp1", "Cw1"]
    assert "Cw1 r vss 2f" in lines


def test_cs2_branch_refuses_cs2_joined_elsewhere(tmp_path, two_units):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("XSG cs2 phr2 vss vss", "XSG cs2 phr2 g vss"))
    with pytest.raises(MeasurementError, match="joins cs2 to g"):
        cs2_branch(str(netlist))


def test_cs2_branch_refuses_a_miscounted_cs2(tmp_path, two_units):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("XCs2_2 cs2 vss cap_cmim w=7u l=7u\n", ""))
    with pytest.raises(MeasurementError, match="1 cap units on cs2"):
        cs2_branch(str(netlist))


def test_cs2_branch_refuses_a_netlist_without_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ftoi vdd vss y\n.ends ftoi\n")
    with pytest.raises(MeasurementError, match="no subcircuit ptat_core"):
        cs2_branch(str(netlist))


def test_cs2_branch_of_the_drawn_schematic():
    text = cs2_branch(os.path.join(model_params.ROOT, "spice", "ptat_core.spice"))
    assert text.count("cap_cmim") == model_params.CS2_UNITS + 6


# INTEGRATOR (MODEL_CINT)

def cint_record(cint=2.5e-12, icore=100e-9, sign=1.0):
    time = np.arange(0, 10e-6, 10e-9)
    into_y = np.where(time < 4e-6, 0.0, np.where(time < 7e-6, icore, -icore))
    vctl = VREF - sign * np.cumsum(into_y) * 10e-9 / cint
    return {"time": time, "v(vctl)": vctl}


def test_cint_of_a_known_integrator():
    assert cint_figure(cint_record(), 100e-9) == pytest.approx(2.5e-12, rel=1e-3)


def test_cint_refuses_an_integrator_of_the_wrong_sign():
    with pytest.raises(MeasurementError, match="must rise"):
        cint_figure(cint_record(sign=-1.0), 100e-9)


# FITS

def test_along_temperature_keeps_its_own_and_follows_the_quadratic():
    fit = (7.7e-14, 2e-18, 1e-20)
    values = {(t, 1.2): quadratic_at(fit, t) for t in (-5.0, 40.0, 95.0)}
    values[27.0, 1.08] = 1.0
    settings = [(-5.0, 1.2), (13.0, 1.2), (70.0, 1.2), (27.0, 1.08)]
    result = along_temperature(values, settings)
    assert result[13.0, 1.2] == pytest.approx(quadratic_at(fit, 13.0), rel=1e-9)
    assert result[70.0, 1.2] == pytest.approx(quadratic_at(fit, 70.0), rel=1e-9)
    assert result[-5.0, 1.2] == values[-5.0, 1.2] and result[27.0, 1.08] == 1.0


def test_temperature_parameters_recover_the_model():
    pair = (1.1, -1e-4, 8e-8)
    shapes = {"cs2": (7.7e-14, 3e-6, -7e-8), "mirror": (0.9998, -5e-7, 1e-7), "cs1": (7.58e-14, 5e-6, 6e-9)}
    residue = (2.4e-3, 7e-6, 1.6e-8)
    figures = {}
    for t in model_params.FIT_TEMPERATURES:
        figures[t] = {"vr": pair_at(pair, t), "residue": quadratic_at(residue, t)}
        for name, (at_27, slope, curve) in shapes.items():
            if name != "cs1" or t in model_params.SWITCH_TEMPERATURES:
                figures[t][name] = at_27 * (1 + slope * (t - 27) + curve * (t - 27) ** 2)
    parameters = temperature_parameters(figures, 1.2)
    assert (parameters["PAIR_N"], parameters["PAIR_OFFSET"], parameters["PAIR_CURVE"]) == pytest.approx(pair, rel=1e-6)
    assert (parameters["CS2_UNIT"], parameters["CS2_SLOPE"], parameters["CS2_CURVE"]) == pytest.approx(shapes["cs2"], rel=1e-6)
    assert (parameters["CS1_UNIT"], parameters["CS1_SLOPE"], parameters["CS1_CURVE"]) == pytest.approx(shapes["cs1"], rel=1e-6)
    assert parameters["MIRROR_SLOPE"] == pytest.approx(-5e-7, rel=1e-6)
    assert parameters["RESIDUE_SLOPE"] == pytest.approx(7e-6, rel=1e-6)
    assert parameters["VDD_FIT"] == 1.2


def test_supply_parameters_in_both_directions():
    base = {"vr": 0.0596, "residue": 2.39e-3, "cs2": 7.73e-14, "mirror": 0.9999, "cs1": 7.58e-14}
    figures = {s: {name: value * (1 + 0.01 * (s - 1.2)) if name in ("cs2", "cs1") else value
                   for name, value in base.items()} for s in (1.08, 1.2, 1.32)}
    figures[1.08]["vr"], figures[1.32]["vr"] = 0.0596 - 0.12 * 5e-5, 0.0596 + 0.12 * 5e-5
    figures[1.08]["mirror"], figures[1.32]["mirror"] = 0.9999 * 1.0012, 0.9999 * 0.9988
    terms = supply_parameters(figures)
    assert terms["CS2_SUPPLY"] == pytest.approx(0.01, rel=1e-6)
    assert terms["CS1_SUPPLY"] == pytest.approx(0.01, rel=1e-6)
    assert terms["PAIR_SUPPLY"] == pytest.approx(5e-5, rel=1e-6)
    assert terms["MIRROR_SUPPLY"] == pytest.approx(-0.01, rel=1e-6)
    assert terms["RESIDUE_SUPPLY"] == pytest.approx(0.0, abs=1e-12)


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
    netlist.write_text(open(os.path.join(model_params.ROOT, "spice", "ptat_core.spice")).read())
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("FREF", 1e6), ("VREF", 0.6),
                        ("VDD", 1.2), ("TEMP", 27)):
        monkeypatch.setenv("SIGNOFF_" + name, str(value))
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setattr(model_params.ngspice, "run_decks", lambda work, names: [])
    monkeypatch.setattr(model_params.ngspice, "run_dc", lambda work, name: [])
    with pytest.raises(MeasurementError, match="no such file"):
        model_parameters(str(work))
    assert "wrdata model_core.txt" in (work / "model_core.sp").read_text()
    assert ".temp -5" in (work / "model_dc_-5c_1200mv.sp").read_text()
    assert "cs2_branch" in (work / "cs2_branch.spice").read_text()


def test_cs2_branch_refuses_a_stray_continuation(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("+ w=1u\n" + SCHEMATIC)
    with pytest.raises(MeasurementError, match="continuation with nothing before it"):
        cs2_branch(str(netlist))
