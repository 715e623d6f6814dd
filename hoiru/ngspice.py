import os
import re
import subprocess

from hoiru.waves import MeasurementError

# A step that lands on a fast edge can turn every PSP device's operating point into NaN, and each
# retry ngspice makes starts from it, so the run stops on a step that is too small. The same deck
# with another step cap takes other time points past that edge (doc/failures.rst). Half the cap
# comes first, and then one and a half times, because a deck can stop at both 1 and 0.5 ns.
RERUN_CAPS = (0.5, 1.5)
TIMESTEP_STOP = re.compile(r"Timestep too small; time = (\S+),")
TRAN = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def timestep_stop(log):
    """Time at which a run stopped on a step that is too small, or None when it did not."""
    match = TIMESTEP_STOP.search(log)
    if match is None:
        return None
    try:
        return float(match.group(1))
    except ValueError as error:
        raise MeasurementError(f"unreadable stop in the ngspice log: {match.group(0)!r}") from error


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if match is None:
        raise MeasurementError(f"{text!r} is not a time")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def step_cap(deck):
    """The largest step of the deck's one tran line, in seconds."""
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise MeasurementError(f"the deck has {len(lines)} tran lines with a step cap, not one")
    return seconds(lines[0][1])


def with_step_cap(deck, cap_s):
    """The deck with its tran line's step cap set to cap_s."""
    step_cap(deck)
    return TRAN.sub(lambda match: f"{match.group(1)}{cap_s * 1e9:g}n{match.group(3)}", deck)


def compose(body_path, root, title=None, temp_c=None, data_file=None, vdd=None):
    """A deck of the corner's header, its netlist and a bench body, with the project's paths made
    absolute. title replaces the body's title line, temp_c the header's temperature, vdd its
    supply parameter, and data_file the body's wrdata file."""
    header = open(os.environ["SIGNOFF_HEADER"]).read().splitlines()
    if temp_c is not None:
        header = [line for line in header if not line.lower().startswith(".temp")]
        header.append(f".temp {temp_c:g}")
    if vdd is not None:
        header = [line for line in header if not re.match(r"\.param vdd\s*=", line, re.IGNORECASE)]
        header.append(f".param vdd={vdd:g}")
    body = open(body_path).read().splitlines()
    title = title or body[0]
    body = body[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    body = [re.sub(r"^\.include (spice|benches)/", rf".include {root}/\1/", line) for line in body]
    if data_file is not None:
        body = [re.sub(r"^wrdata \S+", f"wrdata {data_file}", line) for line in body]
    lines = [title] + header + [f".include {os.environ['SIGNOFF_NETLIST']}"] + body + [".end"]
    return "\n".join(lines) + "\n"


def _start(work, name):
    log = open(os.path.join(work, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=work, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def _finish(work, runs):
    results = {}
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        results[name] = (code, open(os.path.join(work, name + ".log")).read())
    return results


def run_decks(work, names):
    """Run work/NAME.sp for every name side by side, one ngspice thread each. A run that stopped
    on a step that is too small runs again with its step cap scaled by each of RERUN_CAPS in turn,
    until one runs to the end. Each stopped log is kept as NAME.stop1.log, NAME.stop2.log.
    Returns a line for each rerun; raises MeasurementError when a run has no record."""
    caps = {}
    for name in names:
        path = os.path.join(work, name + ".sp")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such deck")
        caps[name] = step_cap(open(path).read())
    runs = {name: _start(work, name) for name in names}
    notes = []
    for attempt in range(len(RERUN_CAPS) + 1):
        reruns = {}
        for name, (code, log) in _finish(work, runs).items():
            stop = timestep_stop(log)
            if code == 0 and stop is None:
                continue
            if stop is None:
                raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
            if attempt == len(RERUN_CAPS):
                raise MeasurementError(f"ngspice stopped on {name}.sp at every step cap, see the "
                                       f"{name}.stop*.log files and {name}.log")
            path = os.path.join(work, name + ".sp")
            cap = caps[name] * RERUN_CAPS[attempt]
            os.replace(os.path.join(work, name + ".log"),
                       os.path.join(work, f"{name}.stop{attempt + 1}.log"))
            deck = with_step_cap(open(path).read(), cap)
            with open(path, "w") as out:
                out.write(deck)
            notes.append(f"{name}: step too small at {stop * 1e6:.2f} us, run again with a "
                         f"{cap * 1e9:g} ns step cap")
            reruns[name] = _start(work, name)
        runs = reruns
    return notes
