#!/usr/bin/env python3
import csv
import pathlib
import sys
import tomllib

COMMAND = "make crossings"
BLOCKS = [
    ("ptat_settle", "PTAT core with its nonoverlap"),
    ("integrator_ac", "Integrator amplifier"),
    ("ftoi", "ftoi"),
    ("pd", "Power-down current"),
    ("nonoverlap", "Nonoverlap"),
    ("vco", "vco"),
]
NOT_RUN = [
    "Mismatch samples. Every crossing run is one nominal sample.",
    "The loop-length benches (loop, wakeup, supply, trim) and the start-up ramp (ptat_start).",
    "The locked corners. They are judged in CI by the sign-off configuration.",
]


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


def reason(run, bench, corner):
    log = run / "spec" / bench / corner / "run.log"
    if not log.is_file():
        return "not run"
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("no figure:"):
            return line.removeprefix("no figure:").strip()
    return "see the run log"


def read_stamp(path):
    stamp = {}
    for line in pathlib.Path(path).read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals:
            raise SystemExit(f"{path}: {line!r} is not 'key = value'")
        stamp[key] = value.strip()
    missing = {"date", "commit", "tree", "status"} - stamp.keys()
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))}")
    return stamp


def table(lines, header, rows):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")


def main(config_path, run, stamp_path):
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    run = pathlib.Path(run)
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            values[entry["row"], entry["where"]] = float(entry["value"])
    stamp = read_stamp(stamp_path)
    corners = config["corner"]

    lines = ["Crossing runs", "=============", ""]
    lines += [
        "The locked corners pair slow transistors with low supply, cold and worst-case passives, and",
        "fast transistors with high supply, hot and best-case passives. The specification's ranges",
        "also allow the crossings below, so we run the shortest bench of each block once at each of",
        "them, outside CI. The figures are from the schematic with estimated wire loads.",
        "",
    ]
    table(lines, ["Crossing", "MOS", "vdd (V)", "temp (C)", "res, cap, hbt"],
          [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typ")] for c in corners])

    lines += ["Run", "---", ""]
    state = "a clean tree" if stamp["tree"] == "clean" else "a tree with uncommitted changes"
    lines += [
        f"The run was made with ``{COMMAND}`` on {stamp['date']}, at commit {stamp['commit'][:12]} on {state}.",
        f"It runs ``signoff sim {config_path}`` on every bench below at every crossing, two",
        "ngspice processes at a time, and this file is written from its figures by",
        "``scripts/crossings_doc.py``.",
        "",
    ]

    missed = []
    for bench, title in BLOCKS:
        rows = [row for row in config["spec"] if row["figure"].split(".")[0] == bench]
        lines += [f"{title} (``{bench}``)", "-" * (len(title) + len(bench) + 7), ""]
        header = ["Crossing"]
        for row in rows:
            unit = f" ({row['unit']})" if row.get("unit") else ""
            bound = limit_text(row)
            header.append(row["figure"].split(".")[1] + unit + (f", {bound}" if bound else ""))
        header.append("Verdict")
        body = []
        for corner in corners:
            cells, verdicts = [corner["name"]], []
            for row in rows:
                value = values.get((row["name"], corner["name"]))
                cells.append("none" if value is None else f"{value:.4g}")
                if bound := limit_text(row):
                    verdicts.append((row, verdict(row, value), value))
            bad = [(row, word, value) for row, word, value in verdicts if word != "met"]
            if not bad:
                cells.append("met")
            else:
                cells.append(", ".join(f"{row['figure'].split('.')[1]} {word}" for row, word, _ in bad))
                missed.append((bench, corner["name"], bad, reason(run, bench, corner["name"])))
            body.append(cells)
        table(lines, header, body)

    lines += ["Misses", "------", ""]
    if not missed:
        lines += ["Every figure met its limit at every crossing.", ""]
    for bench, corner, bad, why in missed:
        words = ", ".join(
            f"{row['figure']} {'has no figure' if value is None else f'is {value:.4g}'} ({limit_text(row)})"
            for row, _, value in bad
        )
        lines.append(f"- ``{bench}`` at {corner}: {words}. The bench says: {why}.")
    lines += ["", "Not run", "-------", ""]
    lines += [f"- {item}" for item in NOT_RUN]
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: crossings_doc.py CONFIG RUN_FOLDER STAMP")
    main(*sys.argv[1:])
