#!/usr/bin/env python3
import os
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)

import post
from hoiru import ngspice
from hoiru.waves import MeasurementError


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    deck = ngspice.compose(os.path.join(BENCHES, "loop_fref_dropout.sp"), ROOT)
    with open(os.path.join(work, "loop_fref_dropout.sp"), "w") as out:
        out.write(deck)
    for note in ngspice.run_decks(work, ["loop_fref_dropout"]):
        print(note)
    post.main("loop_fref_dropout")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
