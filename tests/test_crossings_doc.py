import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
SPEC = importlib.util.spec_from_file_location("crossings_doc", ROOT / "scripts" / "crossings_doc.py")
crossings_doc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_doc)


def run_folder(tmp_path, cases, values="crossings_values.csv"):
    (tmp_path / "spec").mkdir(exist_ok=True)
    shutil.copy(cases / values, tmp_path / "spec" / "values.csv")
    return tmp_path


def write(tmp_path, cases):
    stamp = crossings_doc.read_stamp(cases / "crossings_stamp.txt")
    return crossings_doc.document(CONFIG, run_folder(tmp_path, cases), stamp)


def bench_log(tmp_path, bench, crossing, name, text):
    folder = tmp_path / "spec" / bench / crossing
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def misses(text):
    return text.split("\nMisses\n")[1].split("\nNot run\n")[0]


def test_stamp_and_status_are_stated(tmp_path, cases):
    text = write(tmp_path, cases)
    assert "at commit\n6ca47835473f on a clean tree" in text
    assert "exited\nwith status 1" in text
    assert "from the schematic" in text


def test_met_and_missed_settling(tmp_path, cases):
    # 18 us meets the 20 us limit at one crossing and 24 us misses it at another
    text = write(tmp_path, cases)
    assert "settle_us is 24 (at most 20)." in misses(text)
    assert "settle_us is 18" not in misses(text)


def test_missed_minimum_of_a_two_sided_row(tmp_path, cases):
    text = write(tmp_path, cases)
    assert "ftoi.c1_error_pct is -0.07 (-0.05 to 0.05)" in misses(text)


def test_stretch_row_never_missed(tmp_path, cases):
    assert "ptat_settle.iptat_na" not in misses(write(tmp_path, cases))


def test_missing_figure_listed_with_the_measurement_reason(tmp_path, cases):
    bench_log(tmp_path, "vco", "ss_1p08V_85C", "post.log", "no figure: 1 ring edges between 23.5 and 30 us\n")
    text = write(tmp_path, cases)
    assert "``vco`` at ss_1p08V_85C: vco.lock_margin_pct has no figure" in text
    assert "The run says: 1 ring edges between 23.5 and 30 us." in text
    assert "``vco`` at ff_1p32V_0C:" in text
    assert "the bench was not run" in text


def test_garbled_stamp_fails(cases):
    with pytest.raises(crossings_doc.DocError, match="commit 6ca47835"):
        crossings_doc.read_stamp(cases / "crossings_stamp_garbled.txt")


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(crossings_doc.DocError, match="no such file"):
        crossings_doc.read_stamp(tmp_path / "stamp")


def test_missing_values_fail(tmp_path, cases):
    stamp = crossings_doc.read_stamp(cases / "crossings_stamp.txt")
    with pytest.raises(crossings_doc.DocError, match="values.csv: no such file"):
        crossings_doc.document(CONFIG, tmp_path, stamp)


def test_garbled_value_fails(tmp_path, cases):
    stamp = crossings_doc.read_stamp(cases / "crossings_stamp.txt")
    with pytest.raises(crossings_doc.DocError, match="line 2: '1B' is not a number"):
        crossings_doc.document(CONFIG, run_folder(tmp_path, cases, "crossings_values_garbled.csv"), stamp)


def test_ngspice_stop_named_when_the_measurement_is_silent(tmp_path, cases):
    bench_log(tmp_path, "ftoi", "ff_1p32V_0C", "run.log", "c1_error_pct = 1\ndoAnalyses: TRAN:  Timestep too small; time = 8.4e-05\n")
    text = write(tmp_path, cases)
    assert "The run says: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.4e-05." in text


def test_value_dropped_by_signoff_is_quoted_from_the_measurement(tmp_path, cases):
    bench_log(tmp_path, "vco", "ss_1p08V_85C", "post.log", "fvco_min_khz = 405.3\nlock_margin_pct = 28.05\nlock_vctl_offset_mv = 46.57\n")
    text = write(tmp_path, cases)
    assert "another crossing gave none, and post.log here prints lock_margin_pct = 28.05, " \
           "lock_vctl_offset_mv = 46.57." in text
    assert "fvco_min_khz = 405.3" not in text
