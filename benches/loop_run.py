#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import post
from hoiru import ngspice
from hoiru.waves import MeasurementError

LOOP_BENCHES = ("loop", "wakeup", "loop_fref_dropout")


def main(bench):
    if bench not in LOOP_BENCHES:
        raise MeasurementError(f"unknown loop-length bench {bench!r}")
    work = os.environ.get("SIGNOFF_DIR", ".")
    deck = ngspice.compose(os.path.join(ROOT, "benches", bench + ".sp"), ROOT)
    with open(os.path.join(work, bench + ".sp"), "w") as out:
        out.write(deck)
    for note in ngspice.run_decks(work, [bench]):
        print(note)
    post.main(bench)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
