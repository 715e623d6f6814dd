#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import post
from hoiru import ngspice, read_wrdata
from hoiru.waves import MeasurementError

# The loop and wake-up benches read the same loop deck, and loop_fref_dropout has its own.
BODIES = {"loop": "loop.sp", "wakeup": "loop.sp", "loop_fref_dropout": "loop_fref_dropout.sp"}


def loop_waves(settings, body="loop.sp"):
    """The record of the loop deck for each name of settings ({name: {"temp_c": .., "vdd": ..}},
    either may be left out for the corner's own), run once for all benches that need it."""
    work = os.environ.get("SIGNOFF_DIR", ".")
    decks = {name: ngspice.compose(os.path.join(ROOT, "benches", body), ROOT, **setting)
             for name, setting in settings.items()}
    for note in ngspice.run_shared(work, decks):
        print(note)
    return {name: read_wrdata(os.path.join(work, name + ".txt")) for name in settings}


def main(bench):
    if bench not in BODIES:
        raise MeasurementError(f"unknown loop-length bench {bench!r}")
    loop_waves({bench: {}}, BODIES[bench])
    post.main(bench)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (MeasurementError, KeyError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
