import pytest

from hoiru import design
from hoiru.waves import MeasurementError

NETLIST = """.subckt core vss cs2
XCs2_1 cs2 vss cap_cmim w=7u l=7u
XCs2_2 cs2 vss cap_cmim w=7u l=7u
XCs2_3 cs2 vss cap_cmim w=7u l=7u
XCs_1 s vss cap_cmim w=7u l=3.6u
* XCs2_9 in a comment is not a unit
.ends core
"""


def test_units_are_counted(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert design.unit_count("XCs2", str(path)) == 3
    assert design.unit_count("XCs", str(path)) == 1


def test_a_gap_in_the_numbers_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.replace("XCs2_2 ", "XCs2_4 "))
    with pytest.raises(MeasurementError, match="not 1 to 3"):
        design.unit_count("XCs2", str(path))


def test_a_missing_netlist_or_unit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="No such file"):
        design.unit_count("XCs2", str(tmp_path / "absent.spice"))
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    with pytest.raises(MeasurementError, match="no instance XCs1_1"):
        design.unit_count("XCs1", str(path))


def test_the_netlists_hold_their_arrays():
    assert design.cs2_units() > design.cs1_units() > 0
