#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/hoiru_counter.sv", "model/hoiru_model.sv", "benches/logic_tb.sv")
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if name not in FIGURES or not equals:
            continue
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name}: {value.strip()!r} is not a count")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line in the bench output")
    return figures


def run(command, work, log_name):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, check=False)
    with open(os.path.join(work, log_name), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return result.stdout


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing {os.path.relpath(path, ROOT)}")

    image = os.path.join(work, "logic.vvp")
    run(["iverilog", "-g2012", "-s", "logic_tb", "-I", os.path.join(ROOT, "model"), "-o", image, *sources],
        work, "logic_compile.log")
    figures = read_figures(run(["vvp", "-n", image], work, "logic.log"))
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"no figure: {error}")
        sys.exit(1)
