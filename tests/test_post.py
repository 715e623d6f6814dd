import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

POST = Path(__file__).parent.parent / "benches" / "post.py"
SETTINGS = {"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_FREF": "1e6", "SIGNOFF_VREF": "0.6"}


def post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **SETTINGS)
    return subprocess.run([sys.executable, str(POST), bench], env=environment,
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("bench", ["ptat_late_fref", "loop_fref_dropout", "nonoverlap", "vco"])
def test_missing_record_prints_no_figure(tmp_path, bench):
    result = post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout.startswith("no figure:")
    assert "no such file" in result.stdout
    assert " = " not in result.stdout


@pytest.mark.parametrize(
    "bench, case, record, message",
    [
        ("ptat_late_fref", "ptat_garbled.txt", "ptat.txt", "line 3: 5 fields, the header has 6"),
        ("loop_fref_dropout", "dropout_garbled.txt", "loop_fref_dropout.txt", "line 3: '1.2000000O0e+00' is not a number"),
    ],
)
def test_garbled_record_prints_no_figure(tmp_path, cases, bench, case, record, message):
    shutil.copy(cases / case, tmp_path / record)
    result = post(bench, tmp_path)
    assert result.returncode == 1
    assert message in result.stdout
    assert " = " not in result.stdout
