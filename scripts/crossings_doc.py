#!/usr/bin/env python3
import csv
import math
import pathlib
import sys
import tomllib

COMMAND = "make crossings"
BLOCKS = [
    ("ptat_settle", "PTAT core with its nonoverlap"),
    ("integrator_ac", "Integrator amplifier in the integrator's network"),
    ("ftoi", "ftoi"),
    ("pd", "Power-down current of the analog blocks"),
    ("nonoverlap", "Nonoverlap"),
    ("vco", "vco"),
]
STAMP_KEYS = ("date", "commit", "tree", "status")
NGSPICE_STOPS = ("error:", "timestep too small", "aborted", "simulation interrupted")
NOT_RUN = [
    "Mismatch. Every crossing run is one nominal sample with the fixed seed.",
    "The loop-length benches (loop, loop_fref_dropout), the supply ramp "
    "(ptat_start) and the late fref (ptat_late_fref). They are judged at the locked corners in CI.",
    "Extracted netlists of the blocks other than ptat_core. Only the PTAT core is drawn, so the "
    "other blocks are simulated as schematics with estimated wire loads.",
]


class DocError(Exception):
    pass


# INPUTS

def read_stamp(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DocError(f"{path}: no such file")
    stamp = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or not value.strip():
            raise DocError(f"{path}: {line!r} is not 'key = value'")
        stamp[key] = value.strip()
    missing = [key for key in STAMP_KEYS if key not in stamp]
    if missing:
        raise DocError(f"{path}: no {', '.join(missing)}")
    if stamp["tree"] not in ("clean", "modified"):
        raise DocError(f"{path}: tree is {stamp['tree']!r}, not clean or modified")
    return stamp


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DocError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise DocError(f"{path}: header {reader.fieldnames} lacks {', '.join(sorted(needed))}")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DocError(f"{path}, line {number}: {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DocError(f"{path}, line {number}: {entry['value']!r} is not finite")
            values[entry["row"], entry["where"]] = value, entry["netlist"]
    return values


# ROWS

def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return ""


def verdict(row, value):
    if value is None:
        return "no figure"
    if "min" in row and value < row["min"] or "max" in row and value > row["max"]:
        return "missed"
    return "met"


def figure_name(row):
    return row["figure"].split(".", 1)[1]


def reason(run, bench, corner, figures):
    """The run's own explanation of a missing figure: the measurement's, else ngspice's."""
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        return "the bench was not run"
    post = folder / "post.log"
    if post.is_file():
        printed = []
        for line in post.read_text(errors="replace").splitlines():
            if line.startswith("no figure:"):
                return line.removeprefix("no figure:").strip()
            if line.split(" = ")[0] in figures:
                printed.append(line.strip())

        # signoff keeps no value of a row when a run at any crossing gave none
        if printed:
            return ("signoff sim kept no value of the row because a run at another crossing gave none, "
                    f"and post.log here prints {', '.join(printed)}")
    log = folder / "run.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if any(word in line.lower() for word in NGSPICE_STOPS):
                return "ngspice: " + line.strip()
    return "the bench printed no such figure and its logs name no cause"


# DOCUMENT

def table(lines, header, rows):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")


def heading(lines, text, mark):
    lines += [text, mark * len(text), ""]


def block_section(lines, run, bench, title, rows, corners, values, missed):
    heading(lines, f"{title} (``{bench}``)", "-")
    header = ["Crossing"]
    for row in rows:
        unit = f" ({row['unit']})" if row.get("unit") else ""
        bound = limit_text(row)
        header.append(figure_name(row) + unit + (f", {bound}" if bound else ""))
    header.append("Verdict")
    body = []
    for corner in corners:
        cells, bad = [corner["name"]], []
        for row in rows:
            value = values.get((row["name"], corner["name"]), (None, None))[0]
            cells.append("none" if value is None else f"{value:.4g}")
            word = verdict(row, value) if limit_text(row) else "met"
            if word != "met":
                bad.append((row, word, value))
        if bad:
            cells.append(", ".join(f"{figure_name(row)} {word}" for row, word, _ in bad))
            silent = any(value is None for _, _, value in bad)
            names = [figure_name(row) for row, _, value in bad if value is None]
            why = reason(run, bench, corner["name"], names) if silent else None
            missed.append((bench, corner["name"], bad, why))
        else:
            cells.append("met")
        body.append(cells)
    table(lines, header, body)


def document(config_path, run, stamp):
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    values = read_values(run)
    corners = config["corner"]
    netlists = sorted({netlist for _, netlist in values.values()})
    lines = []

    heading(lines, "Crossing runs", "=")
    lines += [
        "The locked corners pair slow MOS with low supply, cold and worst-case passives, and fast",
        "MOS with high supply, hot and best-case passives. The specification's ranges also allow",
        "the crossings below, so the shortest bench of each block is run once at each of them,",
        "outside CI. The limits are those of the rows in ``benches/crossings.toml``, and a figure",
        "without a limit is printed only.",
        "",
    ]
    table(lines, ["Crossing", "MOS", "vdd (V)", "temp (C)", "res, cap, hbt"],
          [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c["res"]] for c in corners])

    heading(lines, "Run", "-")
    state = "a clean tree" if stamp["tree"] == "clean" else "a tree with uncommitted changes"
    lines += [
        f"This file was written by ``{COMMAND}`` from the run of {stamp['date']} at commit",
        f"{stamp['commit'][:12]} on {state}. The target runs ``signoff sim {config_path}`` on every",
        "bench below at every crossing, and",
        f"``scripts/crossings_doc.py`` reads the figures from ``spec/values.csv``. signoff sim exited",
        f"with status {stamp['status']}. signoff labels every figure as from the "
        f"{' and '.join(netlists) or 'schematic'}, because each bench",
        "holds blocks that are not drawn; the PTAT core in them is its extraction.",
        "",
    ]

    missed = []
    for bench, title in BLOCKS:
        rows = [row for row in config["spec"] if row["figure"].split(".", 1)[0] == bench]
        if not rows:
            raise DocError(f"{config_path}: no row reads bench {bench}")
        block_section(lines, run, bench, title, rows, corners, values, missed)

    heading(lines, "Misses", "-")
    if not missed:
        lines += ["Every figure with a limit met it at every crossing.", ""]
    for bench, corner, bad, why in missed:
        words = ", ".join(
            f"{row['figure']} {'has no figure' if value is None else f'is {value:.4g}'} ({limit_text(row)})"
            for row, _, value in bad
        )
        lines.append(f"- ``{bench}`` at {corner}: {words}." + (f" The run says: {why}." if why else ""))
    if missed:
        lines.append("")

    heading(lines, "Not run", "-")
    lines += [f"- {item}" for item in NOT_RUN]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: crossings_doc.py CONFIG RUN_FOLDER STAMP")
    config_path, run, stamp_path = arguments
    try:
        text = document(config_path, pathlib.Path(run), read_stamp(stamp_path))
    except DocError as error:
        sys.exit(f"crossings_doc: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
