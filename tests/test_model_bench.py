import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import model  # noqa: E402

from hoiru.waves import MeasurementError  # noqa: E402

OUTPUT = "VCD info: dumpfile off\ncode_0c = 1772.80\ncode_27c = 1943.90\ncode_55c = 2124.40\ncode_85c = 2324.30\n"
TRANSISTORS = {0.0: 1772.8, 27.0: 1943.9, 55.0: 2124.4, 85.0: 2324.3}


# CODES FROM THE MODEL'S OUTPUT

def test_codes_read_in_temperature_order():
    assert model.read_codes(OUTPUT) == TRANSISTORS


def test_missing_temperature_fails():
    with pytest.raises(MeasurementError, match="no code at 55 C"):
        model.read_codes(OUTPUT.replace("code_55c = 2124.40\n", ""))


def test_garbled_code_fails():
    with pytest.raises(MeasurementError, match="unreadable code"):
        model.read_codes(OUTPUT.replace("2124.40", "2124.4O"))


def test_empty_output_fails():
    with pytest.raises(MeasurementError, match="no code at 0, 27, 55, 85 C"):
        model.read_codes("")


# AGREEMENT

def test_same_codes_agree():
    differences, worst = model.agreement(TRANSISTORS, TRANSISTORS)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_a_common_gain_is_trimmed_away():
    differences, worst = model.agreement({t: 2 * code for t, code in TRANSISTORS.items()}, TRANSISTORS)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_model_high_at_85c_reads_positive():
    high = {**TRANSISTORS, 85.0: TRANSISTORS[85.0] * 1.01}
    differences, worst = model.agreement(high, TRANSISTORS)
    gain = (27 + 273.15) / TRANSISTORS[27.0]
    assert worst == pytest.approx(gain * TRANSISTORS[85.0] * 0.01)
    assert differences[0.0] == pytest.approx(0.0, abs=1e-9)
    low = model.agreement(TRANSISTORS, high)[1]
    assert low == pytest.approx(-worst)


@pytest.mark.parametrize("order", [(0.0, 85.0), (85.0, 0.0)])
def test_worst_is_the_largest_either_way(order):
    small, large = order
    codes = dict(TRANSISTORS)
    codes[small] *= 1.001
    codes[large] *= 0.995
    differences, worst = model.agreement(codes, TRANSISTORS)
    assert worst == differences[large] and worst < 0
