import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from hoiru.frequency import worst
from hoiru.model_params import TEMPERATURES
from hoiru.trim import temperature_errors
from hoiru.waves import MeasurementError

CODE_LINE = re.compile(r"^code_(\d+)c = (\S+)$")


def read_codes(text):
    """Codes the model bench prints, one for each temperature of TEMPERATURES."""
    codes = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match is None:
            continue
        temp_c = float(match.group(1))
        try:
            codes[temp_c] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"unreadable code in the model's output: {line.strip()!r}") from error
    missing = [f"{temp_c:g}" for temp_c in TEMPERATURES if temp_c not in codes]
    if missing:
        raise MeasurementError(f"the model printed no code at {', '.join(missing)} C")
    return {temp_c: codes[temp_c] for temp_c in TEMPERATURES}


def agreement(model, transistors):
    """The model's trimmed temperature minus the transistors', at each temperature, and the one
    furthest from zero. Both are trimmed at 27 C."""
    model_errors = temperature_errors(model)
    transistor_errors = temperature_errors(transistors)
    differences = {temp_c: model_errors[temp_c] - transistor_errors[temp_c] for temp_c in TEMPERATURES}
    return differences, worst(differences.values(), key=abs)


def model_codes(work, parameters):
    program = os.path.join(work, "model_tb.vvp")
    overrides = [f"-Pmodel_tb.{name}={value!r}" for name, value in parameters.items()]
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-s", "model_tb", "-o", program, *overrides,
         os.path.join(ROOT, "model", "hoiru_model.sv"), os.path.join(ROOT, "benches", "model_tb.sv")],
        capture_output=True, text=True)
    if compile_log.returncode:
        raise MeasurementError(f"iverilog failed: {compile_log.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", program], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "model.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode:
        raise MeasurementError("vvp failed, see model.log")
    return read_codes(run.stdout)
