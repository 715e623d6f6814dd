import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout.antenna import AntennaError, run, violations

SCRIPT = Path(__file__).parent.parent / "layout" / "antenna.py"


# REPORTS
def test_clean_report(cases):
    assert violations(cases / "antenna_clean.lyrdb", "ptat_core") == []


def test_report_with_pdb_violation(cases):
    found = violations(cases / "antenna_pdb.lyrdb", "ptat_core")

    assert [rule for rule, _ in found] == ["Ant.b_Metal4"]
    assert "m4_ratio = 162.817777778" in found[0][1]


@pytest.mark.parametrize("case, cell, message", [
    ("antenna_unfinished.lyrdb", "ptat_core", "did not finish"),
    ("antenna_truncated.lyrdb", "ptat_core", "cannot read"),
    ("antenna_clean.lyrdb", "nokit_cell", "is for cell ptat_core"),
    ("missing.lyrdb", "ptat_core", "cannot read"),
])
def test_bad_report_fails(cases, case, cell, message):
    with pytest.raises(AntennaError, match=message):
        violations(cases / case, cell)


# KIT DECK ON A GATE WITH A METAL1 ANTENNA
def gate_with_antenna(path, metal_length):
    """One 0.5 um x 1 um gate whose poly is contacted to a 0.5 um wide Metal1 strip."""
    library = gdstk.Library("antenna_test", unit=1e-6, precision=1e-9)
    cell = library.new_cell("antenna_test")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=1, datatype=0))          # Activ
    cell.add(gdstk.rectangle((0.75, -0.5), (1.25, 3.0), layer=5, datatype=0))  # GatPoly
    cell.add(gdstk.rectangle((0.92, 2.5), (1.08, 2.66), layer=6, datatype=0))  # Cont
    cell.add(gdstk.rectangle((0.75, 2.33), (0.75 + metal_length, 2.83), layer=8, datatype=0))
    library.write_gds(str(path))
    return path


def test_long_metal1_breaks_ratio(tmp_path):
    gds = gate_with_antenna(tmp_path / "long.gds", 300.0)

    report, cell = run(str(gds), str(tmp_path / "run"))
    found = violations(report, cell)

    # 150 um2 of Metal1 on 0.5 um2 of gate, against 200
    rules = [rule for rule, _ in found]
    assert "Ant.b_Metal1" in rules
    values = dict(rules_values for rules_values in found)["Ant.b_Metal1"]
    ratio = [text for text in values if text.startswith("m1_ratio")][0]
    assert float(ratio.split("=")[1]) == pytest.approx(300.0, rel=1e-3)


def test_half_the_metal_passes(tmp_path):
    gds = gate_with_antenna(tmp_path / "short.gds", 150.0)

    report, cell = run(str(gds), str(tmp_path / "run"))

    assert violations(report, cell) == []


def test_script_fails_on_violation_and_on_bad_input(tmp_path):
    long = gate_with_antenna(tmp_path / "long.gds", 300.0)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")

    for gds in (long, garbled, tmp_path / "missing.gds"):
        result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 1, result.stdout

    short = gate_with_antenna(tmp_path / "short.gds", 150.0)
    result = subprocess.run([sys.executable, str(SCRIPT), str(short)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "0 violations" in result.stdout
