import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "ptat_core.py"


def fresh_layout():
    """The layout script as a new module, with its own empty cell."""
    spec = importlib.util.spec_from_file_location(f"ptat_core_{id(object())}", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# CENTROIDS
def test_centroid_on_centre_passes():
    layout = fresh_layout()
    layout.check_centroid("unit", [(0.0, 0.0), (2.0, 4.0)], (1.0, 2.0))


@pytest.mark.parametrize("centre", [(1.01, 2.0), (1.0, 1.99), (-1.0, 2.0)])
def test_centroid_off_centre_fails(centre):
    layout = fresh_layout()
    with pytest.raises(layout.PlacementError, match="off the array centre"):
        layout.check_centroid("unit", [(0.0, 0.0), (2.0, 4.0)], centre)


def test_drawn_device_must_match_its_slot():
    layout = fresh_layout()
    drawn = [[("M1", "d1", "g", "vss", 0.0, 0.0), ("M2a", "d2", "g", "d2", 1.0, 0.0)]]
    with pytest.raises(layout.PlacementError, match=r"slot \(0, 1\) holds M2a"):
        layout.check_slots("pair", [["M1", "M2a"]], drawn, layout.pair_nets)


# ARRAYS AS DRAWN
def test_pair_and_mirror_arrays_hold_their_promise():
    layout = fresh_layout()
    layout.nmos_pair_array()
    layout.pmos_mirror_array()

    names = [device[0] for device in layout.placed]
    assert names.count("M1") == 1
    assert sum(name.startswith("M2") for name in names) == 8
    assert sum(name in layout.BRANCH_UNITS for name in names) == 33


def test_m1_swapped_with_an_m2_unit_stops_the_build():
    layout = fresh_layout()
    layout.PAIR = [list(line) for line in layout.PAIR]
    layout.PAIR[1][1], layout.PAIR[2][2] = layout.PAIR[2][2], layout.PAIR[1][1]

    with pytest.raises(layout.PlacementError, match="M1: centroid"):
        layout.nmos_pair_array()


@pytest.mark.parametrize("first, second", [((0, 3), (0, 6)), ((0, 6), (0, 3))])
def test_mirror_units_swapped_stop_the_build(first, second):
    layout = fresh_layout()
    layout.MIRROR = [list(line) for line in layout.MIRROR]
    (r1, c1), (r2, c2) = first, second
    layout.MIRROR[r1][c1], layout.MIRROR[r2][c2] = layout.MIRROR[r2][c2], layout.MIRROR[r1][c1]

    with pytest.raises(layout.PlacementError, match="centroid"):
        layout.pmos_mirror_array()


def test_mirror_unit_count_is_checked():
    layout = fresh_layout()
    layout.MIRROR = [list(line) for line in layout.MIRROR]
    layout.MIRROR[1][5] = "p1a"

    with pytest.raises(layout.PlacementError, match="6 units of p1a"):
        layout.pmos_mirror_array()


@pytest.mark.parametrize("line, text", [(3, "xccxccx"), (1, "xcccccx")])
def test_cs2_unit_count_is_checked(line, text):
    layout = fresh_layout()
    layout.CS2_GRID = list(layout.CS2_GRID)
    layout.CS2_GRID[line] = text

    with pytest.raises(layout.PlacementError, match="does not hold 23 units"):
        layout.cs2_array(0.0, 0.0)


# WHOLE CELL
def test_script_writes_the_cell(tmp_path):
    out = tmp_path / "ptat_core.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out)], capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    cells = gdstk.read_gds(str(out)).top_level()
    assert [cell.name for cell in cells] == ["ptat_core"]
    labels = {label.text for label in cells[0].labels}
    assert labels == {"vdd", "vss", "pd", "pdb", "phr1", "phr2", "iptat_int", "iptat_vco",
                      "ibias_int", "ibias_vco"}
