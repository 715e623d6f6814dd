import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import loop  # noqa: E402

from hoiru.waves import MeasurementError  # noqa: E402

CODES_1200MV = {0.0: 1772.8, 27.0: 1943.9, 55.0: 2124.4, 85.0: 2324.3}


# DECKS AT EACH CORNER

@pytest.mark.parametrize("temp, vdd, count", [(27, 1.2, 6), (0, 1.08, 8), (85, 1.32, 7)])
def test_each_corner_runs_each_deck_once(temp, vdd, count):
    settings = loop.deck_settings(temp, vdd)
    assert len(settings) == count == len(set(settings))
    assert settings[0] == (temp, vdd)
    assert {(t, 1.2) for t in (0, 27, 55, 85)} <= set(settings)
    assert {(27, 1.08), (27, 1.32), (85, vdd)} <= set(settings)


def test_deck_names_carry_temperature_and_supply():
    assert loop.deck_name(0.0, 1.08) == "loop_0c_1080mv"
    assert loop.deck_name(85.0, 1.32) == "loop_85c_1320mv"


@pytest.mark.parametrize("temp, vdd", [(27, 1.2), (0, 1.08), (85, 1.32)])
def test_only_the_trim_reference_deck_runs_the_code_window(temp, vdd):
    for setting in loop.deck_settings(temp, vdd):
        stop = loop.deck_stop(setting, 1e6)
        if setting == (27.0, 1.2):
            assert loop.deck_window(setting) == (40e-6, 64)
            assert stop == pytest.approx(108e-6)
        else:
            assert loop.deck_window(setting) == (44e-6, 32)
            assert stop == pytest.approx(80e-6)


# ROWS FROM THE DECKS

def figures_at(corner_temp, corner_vdd, low=1.0, high=1.0, code_85c_own=None):
    """Deck figures as the bench reads them: fPTAT is code / 4096 MHz, scaled by low and high
    at 1.08 and 1.32 V."""
    figures = {}
    for temp, vdd in loop.deck_settings(corner_temp, corner_vdd):
        code = CODES_1200MV.get(temp, 2000.0)
        if temp == 27.0 and vdd == 1.08:
            code *= low
        if temp == 27.0 and vdd == 1.32:
            code *= high
        if temp == 85.0 and vdd == corner_vdd and code_85c_own is not None:
            code = code_85c_own
        figures[temp, vdd] = {"code": code, "fptat_khz": code / 4.096, "active_uw": 4.3 if vdd == 1.2 else 9.9}
    figures[corner_temp, corner_vdd]["wakeup_us"] = 31.0
    return figures


def test_rows_at_typical():
    rows = loop.row_figures(figures_at(27.0, 1.2, low=0.998, high=1.001), 27.0, 1.2)
    assert rows["code_27c"] == CODES_1200MV[27.0]
    assert rows["code_85c"] == CODES_1200MV[85.0]
    assert rows["errors"][27.0] == pytest.approx(0.0, abs=1e-9)
    assert rows["active_uw"] == 4.3
    assert rows["wakeup_us"] == 31.0
    # 0.2 % low over 0.12 V is the larger side
    assert rows["sens_pct_per_v"] == pytest.approx(0.2 / 0.12, rel=1e-6)


@pytest.mark.parametrize("low, high, expected", [(0.999, 1.003, 0.3 / 0.12), (0.997, 1.001, 0.3 / 0.12)])
def test_sensitivity_takes_the_larger_side_either_way(low, high, expected):
    rows = loop.row_figures(figures_at(0.0, 1.08, low=low, high=high), 0.0, 1.08)
    assert rows["sens_pct_per_v"] == pytest.approx(expected, rel=1e-6)


def test_code_85c_comes_from_the_corner_supply():
    figures = figures_at(0.0, 1.08, code_85c_own=2300.0)
    rows = loop.row_figures(figures, 0.0, 1.08)
    assert rows["code_85c"] == 2300.0
    assert rows["codes"][85.0] == CODES_1200MV[85.0]


def test_error_sign_follows_a_high_code_at_85c():
    before = loop.row_figures(figures_at(27.0, 1.2), 27.0, 1.2)["errors"]
    figures = figures_at(27.0, 1.2)
    figures[85.0, 1.2]["code"] *= 1.01
    after = loop.row_figures(figures, 27.0, 1.2)["errors"]
    gain = 300.15 / CODES_1200MV[27.0]
    assert after[85.0] - before[85.0] == pytest.approx(gain * CODES_1200MV[85.0] * 0.01, rel=1e-6)
    assert after[0.0] == before[0.0]


def test_missing_deck_gives_no_rows():
    figures = figures_at(85.0, 1.32)
    del figures[27.0, 1.32]
    with pytest.raises(KeyError):
        loop.row_figures(figures, 85.0, 1.32)


def test_bad_code_gives_no_rows():
    figures = figures_at(27.0, 1.2)
    figures[55.0, 1.2]["code"] = math.nan
    with pytest.raises(MeasurementError):
        loop.row_figures(figures, 27.0, 1.2)
