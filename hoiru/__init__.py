from hoiru.waves import MeasurementError, column, read_wrdata
from hoiru.frequency import (
    crossings,
    cycle_average,
    edge_count_frequency,
    fitted_frequency,
    last_outside,
    settle_time,
    sliding_windows,
    window_frequency,
    worst,
)
from hoiru.trim import one_point_gain, temperature_errors, worst_error

__all__ = [
    "MeasurementError",
    "column",
    "crossings",
    "cycle_average",
    "edge_count_frequency",
    "fitted_frequency",
    "last_outside",
    "one_point_gain",
    "read_wrdata",
    "settle_time",
    "sliding_windows",
    "temperature_errors",
    "window_frequency",
    "worst",
    "worst_error",
]
