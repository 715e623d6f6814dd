import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import model_mc  # noqa: E402

CODES = {0.0: 1731.53, 27.0: 1900.99, 55.0: 2080.51, 85.0: 2276.96}


def test_prints_the_trimmed_error_at_each_temperature(monkeypatch, tmp_path, capsys):
    for name, value in (("FREF", 1e6), ("VDD", 1.2), ("VREF", 0.6)):
        monkeypatch.setenv("SIGNOFF_" + name, str(value))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = {(40.0, 1.2): {"fptat": 484.45e3}, (13.0, 1.2): {}}
    monkeypatch.setattr(model_mc, "code_parameters", lambda work, jobs, notes: ({}, figures))
    monkeypatch.setattr(model_mc.model, "model_codes", lambda work, parameters, settings, step: (CODES, {}))
    model_mc.main()
    lines = capsys.readouterr().out.splitlines()
    errors = [float(line.split(" = ")[1]) for line in lines if line.startswith("temp_error_c = ")]
    # trimmed at 27 C: T = (27 + 273.15) code / code_27c - 273.15
    assert errors == pytest.approx([0.2437, 0.0, 0.3447, 1.3624], abs=2e-4)
    assert "blocks at 40 C: fPTAT 484.450 kHz, code 1984.31" in lines


def test_a_bench_without_its_corner_prints_no_figure(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(BENCHES / "model_mc.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.strip() == "no figure: SIGNOFF_FREF is not set"
