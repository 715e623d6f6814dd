import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import gdstk

DECK = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                    "antenna.drc")
RULES = ["Ant.a", "Ant.b_Metal4", "Ant.e_Metal4", "Ant.g"]  # present in every finished report


class AntennaError(Exception):
    pass


def violations(report, cell):
    """Reads a KLayout report of the antenna deck and returns its items as (rule, values)."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"cannot read {report}: {error}")
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{report} is for cell {top}, not {cell}")
    categories = root.find("categories")
    names = {category.findtext("name").strip("'")
             for category in (categories if categories is not None else [])}
    absent = [rule for rule in RULES if rule not in names]
    if absent:
        raise AntennaError(f"{report} lacks the rules {', '.join(absent)}: the deck did not finish")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report} has no item list")
    found = []
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        values = []
        for value in item.iter("value"):
            text = (value.text or "").strip()
            if text.startswith("polygon:"):
                values.insert(0, text)
            elif "ratio" in text and not text.endswith(" 0"):
                values.append(text.replace("[#", "").replace("] float:", " ="))
        found.append((rule, values))
    return found


def run(gds, folder):
    """Runs the kit's antenna deck on one GDS on one thread and returns the report's path."""
    if not os.path.isfile(gds):
        raise AntennaError(f"no layout {gds}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AntennaError("PDK_ROOT is not set")
    deck = os.path.join(pdk, DECK)
    if not os.path.isfile(deck):
        raise AntennaError(f"no antenna deck at {deck}")
    try:
        cells = [cell.name for cell in gdstk.read_gds(gds).top_level()]
    except Exception as error:
        raise AntennaError(f"cannot read {gds}: {error}")
    if len(cells) != 1:
        raise AntennaError(f"{gds} has {len(cells)} top cells")
    cell = cells[0]
    os.makedirs(folder, exist_ok=True)
    report = os.path.join(folder, f"{cell}_antenna.lyrdb")
    log = os.path.join(folder, f"{cell}_antenna.log")
    for stale in (report, log):
        if os.path.exists(stale):
            os.remove(stale)
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={os.path.abspath(gds)}",
               "-rd", f"topcell={cell}", "-rd", f"report={os.path.abspath(report)}",
               "-rd", f"log={os.path.abspath(log)}", "-rd", "threads=1"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise AntennaError(f"cannot start klayout: {error}")
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise AntennaError(f"klayout stopped with status {result.returncode}: " + " | ".join(tail))
    return report, cell


def main():
    layouts = sys.argv[1:]
    if not layouts:
        sys.exit("antenna: name at least one GDS")
    folder = os.path.join("build", "antenna")
    failed = False
    for gds in layouts:
        try:
            report, cell = run(gds, folder)
            found = violations(report, cell)
        except AntennaError as error:
            print(f"antenna {gds}: {error}")
            failed = True
            continue
        for rule, values in found:
            print(f"antenna {cell}: {rule} {' '.join(values)}")
        print(f"antenna {cell}: {len(found)} violations ({report})")
        failed = failed or bool(found)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
