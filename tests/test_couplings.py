import subprocess
import sys
from pathlib import Path

import pytest

from layout.couplings import NetlistError, couplings, read, value

SCRIPT = Path(__file__).parent.parent / "layout" / "couplings.py"


def figures_of(path):
    nets, pairs = read(Path(path).read_text())
    return couplings(nets, pairs)


# VALUES
@pytest.mark.parametrize("text, farads", [("2.5e-16", 2.5e-16), ("0.3f", 0.3e-15),
                                          ("0.2fF", 0.2e-15), ("50a", 50e-18),
                                          ("1.5p", 1.5e-12), ("2meg", 2e6)])
def test_spice_values(text, farads):
    assert value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["2.O0e-15", "fF", "1.5x", ""])
def test_bad_values_refused(text):
    with pytest.raises(NetlistError):
        value(text)


# KNOWN NETLIST
def test_known_couplings(cases):
    figures, worst = figures_of(cases / "couplings_core.spice")

    # both orders of a pair add up, a piece of phr2 counts as phr2, the other subcircuit is ignored
    assert figures["r_phr1"] == pytest.approx(2.3, abs=1e-9)
    assert figures["r_phr2"] == pytest.approx(0.25, abs=1e-9)
    assert figures["cs2_phr2"] == pytest.approx(0.3, abs=1e-9)
    assert figures["s_phr2"] == pytest.approx(1.5, abs=1e-9)
    assert figures["a1_phr1"] == pytest.approx(0.4, abs=1e-9)
    assert figures["g_phr2"] == pytest.approx(0.05, abs=1e-9)
    assert figures["g_phr1"] == 0.0
    assert figures["cs2_phr1"] == 0.0
    assert len(figures) == 10
    assert worst == "r_phr1"


@pytest.mark.parametrize("first, second, worst", [(2.3e-15, 0.4e-15, "r_phr1"),
                                                  (0.4e-15, 2.3e-15, "cs2_phr2")])
def test_largest_in_either_order(first, second, worst):
    nets = {"r", "g", "a1", "s", "cs2", "phr1", "phr2"}
    pairs = {("phr1", "r"): first, ("cs2", "phr2"): second}

    figures, found = couplings(nets, pairs)

    assert found == worst
    assert figures[found] == pytest.approx(2.3, abs=1e-9)


# BAD NETLISTS
def test_missing_net_fails(cases):
    with pytest.raises(NetlistError, match="missing from the extraction: g"):
        figures_of(cases / "couplings_no_g.spice")


@pytest.mark.parametrize("case, message", [("couplings_garbled.spice", "not a capacitance"),
                                           ("couplings_truncated.spice", "without two nets"),
                                           ("empty.txt", "no subcircuit ptat_core")])
def test_garbled_netlist_fails(cases, case, message):
    with pytest.raises(NetlistError, match=message):
        figures_of(cases / case)


def test_unknown_line_fails():
    text = ".subckt ptat_core r g\nCw0 r g 1f\nL1 r g 1n\n.ends\n"
    with pytest.raises(NetlistError, match="unexpected line"):
        read(text)


# SCRIPT
def test_script_prints_figures(cases):
    result = subprocess.run([sys.executable, str(SCRIPT), str(cases / "couplings_core.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "r_phr1 = 2.3000" in result.stdout
    assert "max_ff = 2.3000" in result.stdout


@pytest.mark.parametrize("case", ["couplings_no_g.spice", "couplings_garbled.spice", "missing.spice"])
def test_script_fails_without_figures(cases, case):
    result = subprocess.run([sys.executable, str(SCRIPT), str(cases / case)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
