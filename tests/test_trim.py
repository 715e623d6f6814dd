import math

import pytest

from hoiru.trim import one_point_gain, temperature_errors, worst_error
from hoiru.waves import MeasurementError

TEMPERATURES = (0.0, 27.0, 55.0, 85.0)


# GAIN
def test_gain_is_kelvin_per_code():
    assert one_point_gain(1900) == pytest.approx(300.15 / 1900, rel=1e-12)
    assert one_point_gain(2000, temp_c=55.0) == pytest.approx(328.15 / 2000, rel=1e-12)


@pytest.mark.parametrize("code", [0, -1900, math.nan, math.inf])
def test_gain_refuses_bad_code(code):
    with pytest.raises(MeasurementError, match="must be positive and finite"):
        one_point_gain(code)


# ERRORS
def test_ideal_ptat_has_no_error():
    codes = {temp: 1900.0 * (temp + 273.15) / 300.15 for temp in TEMPERATURES}

    errors = temperature_errors(codes)

    assert list(errors) == list(TEMPERATURES)
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_known_code_error_and_sign():
    errors = temperature_errors({0.0: 1727.0, 27.0: 1900.0, 55.0: 2050.0, 85.0: 2300.0})

    # 300.15 K / 1900 codes applied to each code, minus the true kelvin
    assert errors[27.0] == pytest.approx(0.0, abs=1e-12)
    assert errors[0.0] == pytest.approx(-0.3294, abs=1e-3)
    assert errors[55.0] == pytest.approx(-4.3039, abs=1e-3)
    assert errors[85.0] == pytest.approx(5.1895, abs=1e-3)


def test_offset_code_error():
    slope = 1900.0 / 300.15
    offset = 19.0
    codes = {temp: slope * (temp + 273.15) + offset for temp in TEMPERATURES}

    errors = temperature_errors(codes)

    # a positive code offset reads low above the trim point and high below it
    for temp in TEMPERATURES:
        expected = offset * (27.0 - temp) / (1900.0 + offset)
        assert errors[temp] == pytest.approx(expected, abs=1e-9)
    assert errors[85.0] < -0.5
    assert errors[0.0] > 0.25


def test_other_trim_temperature():
    errors = temperature_errors({27.0: 1900.0, 55.0: 2100.0}, trim_temp=55.0)

    assert errors[55.0] == pytest.approx(0.0, abs=1e-12)
    assert errors[27.0] == pytest.approx(328.15 * 1900 / 2100 - 300.15, rel=1e-9)


def test_missing_trim_temperature_is_refused():
    message = r"no code at the trim temperature 27 C \(codes at: 0, 85 C\)"
    with pytest.raises(MeasurementError, match=message):
        temperature_errors({0.0: 1727.0, 85.0: 2300.0})


@pytest.mark.parametrize("code", [0.0, -5.0, math.nan])
def test_bad_code_is_refused(code):
    with pytest.raises(MeasurementError, match="code at 85.0 C"):
        temperature_errors({27.0: 1900.0, 85.0: code})


# WORST ERROR
def test_worst_error_keeps_sign_in_both_orders():
    assert worst_error({27.0: 0.0, 0.0: -3.0, 85.0: 2.0}) == (0.0, -3.0)
    assert worst_error({27.0: 0.0, 85.0: 2.0, 0.0: -3.0}) == (0.0, -3.0)
    assert worst_error({0.0: 2.0, 85.0: -3.0}) == (85.0, -3.0)
    assert worst_error({85.0: -3.0, 0.0: 2.0}) == (85.0, -3.0)


def test_worst_error_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst_error({})
    with pytest.raises(MeasurementError, match="NaN"):
        worst_error({0.0: 1.0, 85.0: math.nan})
