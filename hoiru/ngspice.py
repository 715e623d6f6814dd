import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from hoiru.waves import MeasurementError

# A step that lands on a fast edge can turn every PSP device's operating point into NaN, and each
# retry ngspice makes starts from it, so the run stops on a step that is too small. The same deck
# with another step cap takes other time points past that edge (doc/failures.rst). A cap 10 %
# smaller or larger is enough and costs about the same, and half the cap comes last.
RERUN_CAPS = (0.9, 1.1, 0.5)
TIMESTEP_STOP = re.compile(r"Timestep too small; time = (\S+),")
TRAN_STOP = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"\.param vdd\s*=", re.IGNORECASE)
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


def with_stop_time(deck, stop_s):
    """The deck with its one capped tran line's stop time set to stop_s."""
    step_cap(deck)
    return TRAN_STOP.sub(lambda match: f"{match.group(1)}{stop_s * 1e6:g}u{match.group(3)}", deck)


def compose(body_path, root, title=None, temp_c=None, data_file=None, vdd=None, params=None):
    """A deck of the corner's header, its netlist and a bench body, with the project's paths made
    absolute. The header's temperature and supply lines go last, so two decks of the same circuit
    at the same setting read alike. title replaces the body's title line, temp_c the header's
    temperature, vdd its supply parameter, data_file the body's wrdata file, and params
    ({name: value}) adds a .param line after the header."""
    header = open(os.environ["SIGNOFF_HEADER"]).read().splitlines()
    temps = [line for line in header if line.lower().startswith(".temp")]
    supplies = [line for line in header if SUPPLY.match(line)]
    header = [line for line in header if line not in temps and line not in supplies]
    header += [f".temp {temp_c:g}"] if temp_c is not None else temps
    header += [f".param vdd={vdd:g}"] if vdd is not None else supplies
    if params:
        header.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
    body = open(body_path).read().splitlines()
    title = title or body[0]
    body = body[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    body = [re.sub(r"^\.include (spice|benches)/", rf".include {root}/\1/", line) for line in body]
    if data_file is not None:
        body = [re.sub(r"^wrdata \S+", f"wrdata {data_file}", line) for line in body]
    lines = [title] + header + [f".include {os.environ['SIGNOFF_NETLIST']}"] + body + [".end"]
    return "\n".join(lines) + "\n"


def _start(folder, name):
    log = open(os.path.join(folder, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def _run_one(folder, name, cap):
    """Run folder/name.sp, and again with its cap scaled by each of RERUN_CAPS in turn while it
    stops on a step that is too small. Returns its notes and the reason it has no record (None
    when it ran to the end)."""
    notes = []
    for attempt in range(len(RERUN_CAPS) + 1):
        process, log = _start(folder, name)
        code = process.wait()
        log.close()
        text = open(os.path.join(folder, name + ".log")).read()
        stop = timestep_stop(text)
        if code == 0 and stop is None:
            return notes, None
        if stop is None:
            return notes, f"ngspice failed on {name}.sp, see {name}.log"
        if attempt == len(RERUN_CAPS):
            break
        path = os.path.join(folder, name + ".sp")
        scaled = cap * RERUN_CAPS[attempt]
        os.replace(os.path.join(folder, name + ".log"),
                   os.path.join(folder, f"{name}.stop{attempt + 1}.log"))
        deck = with_step_cap(open(path).read(), scaled)
        with open(path, "w") as out:
            out.write(deck)
        notes.append(f"step too small at {stop * 1e6:.2f} us, run again with a {scaled * 1e9:g} ns step cap")
    return notes, (f"ngspice stopped on {name}.sp at every step cap, see the "
                   f"{name}.stop*.log files and {name}.log")


def _run(decks, jobs):
    """Run each (folder, name) deck with the reruns of run_decks, at most jobs at a time. Returns,
    for each, its notes and the reason it has no record (None when it ran to the end)."""
    caps = {}
    for folder, name in decks:
        path = os.path.join(folder, name + ".sp")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such deck")
        caps[folder, name] = step_cap(open(path).read())
    with ThreadPoolExecutor(max_workers=max(1, jobs or len(decks))) as pool:
        results = pool.map(lambda deck: _run_one(*deck, caps[deck]), decks)
        return dict(zip(decks, results))


def run_decks(work, names, jobs=None):
    """Run work/NAME.sp for every name, one ngspice thread each and at most jobs at a time (all at
    once when jobs is None). A run that stopped on a step that is too small runs again with its
    step cap scaled by each of RERUN_CAPS in turn, until one runs to the end. Each stopped log is
    kept as NAME.stop1.log, NAME.stop2.log. Returns a line for each rerun; raises
    MeasurementError when a run has no record."""
    outcome = _run([(work, name) for name in names], jobs)
    notes = [f"{name}: {note}" for name in names for note in outcome[work, name][0]]
    for name in names:
        if outcome[work, name][1] is not None:
            raise MeasurementError(outcome[work, name][1])
    return notes


def equal_caps(work, names, jobs=None):
    """After run_decks: run again, at the smallest step cap that any of names ended with, each of
    them that ended with a larger one, until all ended with the same cap. The cap's own error is
    a few hundredths of a % of fPTAT, so decks that are compared with each other must share it.
    Each replaced log is kept as NAME.capK.log. Returns a line for each rerun."""
    notes = []
    for round_ in range(1, len(RERUN_CAPS) + 2):
        caps = {}
        for name in names:
            path = os.path.join(work, name + ".sp")
            if not os.path.isfile(path):
                raise MeasurementError(f"{path}: no such deck")
            caps[name] = step_cap(open(path).read())
        smallest = min(caps.values())
        behind = [name for name in names if caps[name] != smallest]
        if not behind:
            return notes
        for name in behind:
            path = os.path.join(work, name + ".sp")
            os.replace(os.path.join(work, name + ".log"), os.path.join(work, f"{name}.cap{round_}.log"))
            with open(path) as deck:
                text = with_step_cap(deck.read(), smallest)
            with open(path, "w") as out:
                out.write(text)
            notes.append(f"{name}: run again with a {smallest * 1e9:g} ns step cap, as the decks it is compared with")
        notes += run_decks(work, behind, jobs)
    raise MeasurementError(f"{', '.join(names)} did not end with one step cap")


# A DC deck whose operating point fails gmin and source stepping gets one from ngspice's transient
# operating point, which in model_dc came out 17 uV off in V(R), so such a run has no record.
STEPPING_FAILED = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)


def run_dc(work, name):
    """Run work/NAME.sp, a deck with no transient, once; raises MeasurementError when ngspice
    fails or an operating point needed stepping that failed."""
    path = os.path.join(work, name + ".sp")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such deck")
    process, log = _start(work, name)
    code = process.wait()
    log.close()
    text = open(os.path.join(work, name + ".log")).read()
    if code != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    failed = STEPPING_FAILED.search(text)
    if failed:
        raise MeasurementError(f"{name}.sp: {failed.group(0)}, see {name}.log")
    return []
