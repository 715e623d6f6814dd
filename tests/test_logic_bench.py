import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

PASSING = """code at 4189.500 us: 1943 valid 1 seq 1
unknown_outputs = 0
failures = 0
benches/logic_tb.sv:314: $finish called at 136836158160 (1ps)
"""

FAILING = """FAIL at 2.001 us: rst_n released: 12 output bits X or Z (code xxxxxxxxxxxx valid 0 seq 00)
FAIL at 60578.501 us: clk_ptat held: code 0 valid 1, expected 0 not valid
FAIL at 68910.001 us: fref back, clk_ptat held: code 0 (1943 before the stop) is valid
unknown_outputs = 12
failures = 3
"""


def test_passing_output():
    assert logic_bench.read_figures(PASSING) == {"failures": 0, "unknown_outputs": 0}


def test_failing_output_keeps_both_counts():
    assert logic_bench.read_figures(FAILING) == {"failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("dropped", ["failures = 0", "unknown_outputs = 0"])
def test_missing_line_fails(dropped):
    with pytest.raises(logic_bench.BenchError, match="no "):
        logic_bench.read_figures(PASSING.replace(dropped + "\n", ""))


@pytest.mark.parametrize("line", ["failures = O", "failures = -1", "failures = 2.5", "failures = "])
def test_garbled_count_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(PASSING.replace("failures = 0", line))


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.read_figures(PASSING + "failures = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures("")
