#!/usr/bin/env python3
"""Copies the model's parameters that the loop bench wrote at typical into
model/hoiru_model_defaults.svh, with the run named in its source line.

    python3 scripts/model_defaults.py RUN LABEL
RUN is a finished signoff run of hoiru (build/signoff/hoiru), LABEL names it."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = "tt_1p20V_27C"


def main(run, label):
    source = os.path.join(run, "spec", "loop", CORNER, "model_defaults.svh")
    if not os.path.isfile(source):
        sys.exit(f"{source}: no such file; the loop bench writes it at {CORNER}")
    text = open(source).read()
    text, count = re.subn(r"^// Source: .*$", f"// Source: the loop bench at {CORNER} in the {label}.",
                          text, count=1, flags=re.MULTILINE)
    if count != 1:
        sys.exit(f"{source} has no source line")
    with open(os.path.join(ROOT, "model", "hoiru_model_defaults.svh"), "w") as out:
        out.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
