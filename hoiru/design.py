"""Counts of unit capacitors, read from the block netlists, so that each count is written once:
in the netlist that LVS compares the layout with."""
import os
import re

from hoiru.waves import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def unit_count(prefix, path):
    """Number of instances named PREFIX_1 to PREFIX_N in the netlist at path; refused unless they
    are numbered 1 to N once each."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    numbers = sorted(int(number) for number in re.findall(rf"^{re.escape(prefix)}_(\d+)\s", text, re.MULTILINE))
    if not numbers:
        raise MeasurementError(f"{path} has no instance {prefix}_1")
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasurementError(f"{path}: {prefix} units are numbered {numbers}, not 1 to {len(numbers)}")
    return len(numbers)


def cs2_units(root=ROOT):
    return unit_count("XCs2", os.path.join(root, "spice", "ptat_core.spice"))


def cs1_units(root=ROOT):
    return unit_count("XCs1", os.path.join(root, "spice", "ftoi.spice"))
