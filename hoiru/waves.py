from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """The vectors of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, by
    name. The first column is the analysis' scale: time for a transient, or the swept source of a
    DC sweep (scale="i-sweep" for a current source), which must rise."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # HEADER
    _, names = lines[0]
    if names[0] != scale:
        raise MeasurementError(
            f"{path}: first column is '{names[0]}', expected '{scale}' "
            "(write with wr_singlescale and wr_vecnames)"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: vector names repeated in the header: {', '.join(repeated)}")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header only, no data rows")

    # ROWS
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} fields, the header has {len(names)} "
                "(truncated or corrupted row)"
            )
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number, bad = next(
            (number, field) for number, fields in rows for field in fields if not _is_float(field)
        )
        raise MeasurementError(f"{path}, line {number}: '{bad}' is not a number") from None
    finite = np.isfinite(values)
    if not finite.all():
        row, position = np.argwhere(~finite)[0]
        raise MeasurementError(f"{path}, line {rows[row][0]}: {names[position]} is not finite")

    # TIME AXIS
    # ngspice can write a breakpoint twice with the same time, so exact repeats are dropped.
    time = values[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        index = int(np.argmax(step < 0)) + 1
        raise MeasurementError(
            f"{path}, line {rows[index][0]}: {scale} goes back "
            f"from {time[index - 1]:.9g} to {time[index]:.9g}"
        )
    keep = np.concatenate(([True], step > 0))
    values = values[keep]

    return {name: values[:, position].copy() for position, name in enumerate(names)}


def column(data, name):
    try:
        return data[name]
    except KeyError:
        present = ", ".join(data) if data else "none"
        raise MeasurementError(f"no vector '{name}' in the data (present: {present})") from None


def _is_float(field):
    try:
        np.array(field, dtype=float)
    except ValueError:
        return False
    return True
