import numpy as np
import pytest

from hoiru.frequency import crossings, window_frequency
from hoiru.waves import MeasurementError, column, read_wrdata


# GOOD FILE
def test_reads_ngspice_columns_by_name(cases):
    data = read_wrdata(cases / "good.txt")

    assert list(data) == ["time", "v(fptat)", "v(fref)", "i(vdd)"]
    assert data["v(fptat)"][2] == pytest.approx(0.6)
    assert data["i(vdd)"][0] == pytest.approx(-1.2e-6)
    assert data["v(fref)"][-1] == pytest.approx(1.2)


def test_drops_repeated_breakpoint_time(cases):
    data = read_wrdata(cases / "good.txt")

    assert np.array_equal(data["time"], [0.0, 1e-9, 2e-9, 4.5e-9])
    assert all(len(values) == 4 for values in data.values())


def test_column_returns_the_named_vector(cases):
    data = read_wrdata(cases / "good.txt")

    assert column(data, "i(vdd)") is data["i(vdd)"]


def test_written_clock_measures_back(tmp_path, square_wave, fref):
    time, signal, rises, _ = square_wave(466.7e3, 0.5, stop=150e-6)
    path = tmp_path / "loop.txt"
    lines = [" time            v(fptat)        "]
    lines += [f" {t:.8e} {v: .8e} " for t, v in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")

    data = read_wrdata(path)
    edges = crossings(column(data, "time"), column(data, "v(fptat)"), 0.6, "rise")

    assert edges[0] == pytest.approx(rises[0], abs=1e-12)
    assert window_frequency(edges, 70e-6, 64, fref) == pytest.approx(466.7e3, rel=1e-4)


# BAD FILES
@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", r"missing\.txt: no such file"),
        ("empty.txt", r"empty\.txt: empty file"),
        ("header_only.txt", r"header_only\.txt: header only"),
        ("truncated.txt", r"truncated\.txt, line 4: 2 fields, the header has 3"),
        ("non_numeric.txt", r"non_numeric\.txt, line 3: '1\.0000000O0e-03' is not a number"),
        ("nan.txt", r"nan\.txt, line 3: i\(vdd\) is not finite"),
        ("decreasing_time.txt", r"decreasing_time\.txt, line 4: time goes back"),
        ("no_singlescale.txt", r"no_singlescale\.txt: vector names repeated in the header: time"),
    ],
)
def test_bad_file_is_refused(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / name)


def test_infinite_value_is_refused(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text(" time v(fptat) \n 0.0 0.0 \n 1e-9 inf \n")

    with pytest.raises(MeasurementError, match=r"inf\.txt, line 3: v\(fptat\) is not finite"):
        read_wrdata(path)


def test_other_scale_is_refused(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(fptat) \n 0.0 0.0 \n 0.1 0.2 \n")

    with pytest.raises(MeasurementError, match=r"first column is 'v-sweep', expected 'time'"):
        read_wrdata(path)


def test_missing_vector_names_the_present_ones(cases):
    data = read_wrdata(cases / "good.txt")

    present = r"present: time, v\(fptat\), v\(fref\), i\(vdd\)"
    with pytest.raises(MeasurementError, match=r"no vector 'v\(vctl\)'.*" + present):
        column(data, "v(vctl)")


def test_dc_sweep_read_with_its_scale(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" i-sweep v(xdut.r) \n 5e-08 0.0577 \n 7e-08 0.0584 \n")

    data = read_wrdata(path, "i-sweep")
    assert list(data) == ["i-sweep", "v(xdut.r)"]
    assert data["v(xdut.r)"][1] == pytest.approx(0.0584)
    with pytest.raises(MeasurementError, match=r"first column is 'i-sweep', expected 'time'"):
        read_wrdata(path)


def test_dc_sweep_that_goes_back_is_refused(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" i-sweep v(xdut.r) \n 7e-08 0.0584 \n 5e-08 0.0577 \n")

    with pytest.raises(MeasurementError, match=r"line 3: i-sweep goes back"):
        read_wrdata(path, "i-sweep")
