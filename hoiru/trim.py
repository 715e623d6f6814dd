import math

from hoiru.frequency import worst
from hoiru.waves import MeasurementError

ZERO_CELSIUS = 273.15  # K


def one_point_gain(code_27, temp_c=27.0):
    _check_code(code_27, temp_c)
    if not (math.isfinite(temp_c) and temp_c > -ZERO_CELSIUS):
        raise MeasurementError(f"trim temperature {temp_c} C is not a physical temperature")
    return (temp_c + ZERO_CELSIUS) / code_27


def temperature_errors(codes, trim_temp=27.0):
    if trim_temp not in codes:
        present = ", ".join(f"{temp:g}" for temp in codes) or "none"
        raise MeasurementError(f"no code at the trim temperature {trim_temp:g} C (codes at: {present} C)")
    for temp_c, code in codes.items():
        _check_code(code, temp_c)

    gain = one_point_gain(codes[trim_temp], trim_temp)
    return {temp_c: gain * code - (temp_c + ZERO_CELSIUS) for temp_c, code in codes.items()}


def worst_error(errors):
    if not errors:
        raise MeasurementError("no temperature errors to pick the worst from")
    return worst(errors.items(), key=lambda item: abs(item[1]))


def _check_code(code, temp_c):
    if not (isinstance(code, (int, float)) or hasattr(code, "__float__")):
        raise MeasurementError(f"code at {temp_c} C is not a number: {code!r}")
    if not (math.isfinite(code) and code > 0):
        raise MeasurementError(f"code at {temp_c} C is {code}, it must be positive and finite")
