import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess

from hoiru.waves import MeasurementError

# A step that lands on a fast edge can turn every PSP device's operating point into NaN, and each
# retry ngspice makes starts from it, so the run stops on a step that is too small. The same deck
# with another step cap takes other time points past that edge (doc/failures.rst). Half the cap
# comes first, and then one and a half times, because a deck can stop at both 1 and 0.5 ns.
RERUN_CAPS = (0.5, 1.5)
TIMESTEP_STOP = re.compile(r"Timestep too small; time = (\S+),")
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


def compose(body_path, root, title=None, temp_c=None, data_file=None, vdd=None):
    """A deck of the corner's header, its netlist and a bench body, with the project's paths made
    absolute. The header's temperature and supply lines go last, so two decks of the same circuit
    at the same setting read alike. title replaces the body's title line, temp_c the header's
    temperature, vdd its supply parameter, and data_file the body's wrdata file."""
    header = open(os.environ["SIGNOFF_HEADER"]).read().splitlines()
    temps = [line for line in header if line.lower().startswith(".temp")]
    supplies = [line for line in header if SUPPLY.match(line)]
    header = [line for line in header if line not in temps and line not in supplies]
    header += [f".temp {temp_c:g}"] if temp_c is not None else temps
    header += [f".param vdd={vdd:g}"] if vdd is not None else supplies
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


def _run(decks):
    """Run each (folder, name) deck side by side with the reruns of run_decks. Returns, for each,
    its notes and the reason it has no record (None when it ran to the end)."""
    caps = {}
    for folder, name in decks:
        path = os.path.join(folder, name + ".sp")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such deck")
        caps[folder, name] = step_cap(open(path).read())
    outcome = {deck: ([], None) for deck in decks}
    runs = {deck: _start(*deck) for deck in decks}
    for attempt in range(len(RERUN_CAPS) + 1):
        reruns = {}
        for (folder, name), (process, log) in runs.items():
            code = process.wait()
            log.close()
            text = open(os.path.join(folder, name + ".log")).read()
            stop = timestep_stop(text)
            if code == 0 and stop is None:
                continue
            notes = outcome[folder, name][0]
            if stop is None:
                outcome[folder, name] = (notes, f"ngspice failed on {name}.sp, see {name}.log")
                continue
            if attempt == len(RERUN_CAPS):
                outcome[folder, name] = (notes, f"ngspice stopped on {name}.sp at every step cap, see the "
                                                f"{name}.stop*.log files and {name}.log")
                continue
            path = os.path.join(folder, name + ".sp")
            cap = caps[folder, name] * RERUN_CAPS[attempt]
            os.replace(os.path.join(folder, name + ".log"),
                       os.path.join(folder, f"{name}.stop{attempt + 1}.log"))
            deck = with_step_cap(open(path).read(), cap)
            with open(path, "w") as out:
                out.write(deck)
            notes.append(f"step too small at {stop * 1e6:.2f} us, run again with a {cap * 1e9:g} ns step cap")
            reruns[folder, name] = _start(folder, name)
        runs = reruns
    return outcome


def run_decks(work, names):
    """Run work/NAME.sp for every name side by side, one ngspice thread each. A run that stopped
    on a step that is too small runs again with its step cap scaled by each of RERUN_CAPS in turn,
    until one runs to the end. Each stopped log is kept as NAME.stop1.log, NAME.stop2.log.
    Returns a line for each rerun; raises MeasurementError when a run has no record."""
    outcome = _run([(work, name) for name in names])
    notes = [f"{name}: {note}" for name in names for note in outcome[work, name][0]]
    for name in names:
        if outcome[work, name][1] is not None:
            raise MeasurementError(outcome[work, name][1])
    return notes


# SHARED DECKS
# Several benches run the same loop deck at the same corner, temperature and supply (the trim at
# 27 C, the supply bench at its nominal supply, the loop and wake-up benches, the model bench).
# Within one signoff run each such deck runs once, in a folder named by what it simulates, and
# every bench that needs it takes a copy of its record.

def deck_key(deck):
    """A name for what a deck simulates: its lines without the title, comments and the names of
    its records, with each file it includes read in place of its path."""
    digest = hashlib.sha256()
    for line in _statements(deck.splitlines()[1:]):
        line = re.sub(r"^(wrdata\s+)\S+", r"\1-", line, flags=re.IGNORECASE)
        include = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        digest.update((".include" if include else line).encode() + b"\n")
        if include:
            try:
                text = open(include.group(1)).read()
            except (OSError, UnicodeDecodeError) as error:
                raise MeasurementError(f"the deck includes {include.group(1)}, which cannot be read") from error
            for statement in _statements(text.splitlines()):
                digest.update(statement.encode() + b"\n")
    return digest.hexdigest()[:20]


def _statements(lines):
    """The lines that ngspice reads, without blank lines and comment lines (the netlist that
    signoff writes for each bench names the bench in its first comment)."""
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith("*")]


def shared_root(work):
    """Under signoff, the folder beside its bench folders, which signoff empties at the start of
    each run; elsewhere, a folder inside work."""
    if os.environ.get("SIGNOFF_DIR"):
        bench_folders = os.path.dirname(os.path.dirname(os.path.abspath(os.environ["SIGNOFF_DIR"])))
        return os.path.join(bench_folders, "shared_decks")
    return os.path.join(os.path.abspath(work), "shared_decks")


def _record(deck):
    files = re.findall(r"^\s*wrdata\s+(\S+)", deck, re.IGNORECASE | re.MULTILINE)
    if len(files) != 1:
        raise MeasurementError(f"the deck writes {len(files)} records, not one")
    return files[0]


def _link(source, target):
    if os.path.exists(target):
        os.remove(target)
    try:
        os.link(source, target)
    except OSError:
        shutil.copyfile(source, target)


def _finished(folder):
    path = os.path.join(folder, "outcome.json")
    if not os.path.isfile(path):
        return None
    return json.load(open(path))


def _finish(folder, notes, error):
    path = os.path.join(folder, "outcome.json")
    with open(path + ".new", "w") as out:
        json.dump({"notes": notes, "error": error}, out)
    os.replace(path + ".new", path)


def _run_in(folders, texts):
    """Write each folder's deck as deck.sp, run them side by side and keep each outcome."""
    for folder in folders:
        with open(os.path.join(folder, "deck.sp"), "w") as out:
            out.write(texts[folder])
    for (folder, _), (notes, error) in _run([(folder, "deck") for folder in folders]).items():
        _finish(folder, notes, error)


def run_shared(work, decks):
    """Run each deck of decks ({name: text}) once for all benches of a signoff run, with the
    reruns of run_decks, and put a copy of its deck, logs and record into work as NAME.sp,
    NAME.log, NAME.stop*.log and NAME.txt. Returns a line for each rerun, and raises
    MeasurementError when a deck has no record."""
    root = shared_root(work)
    os.makedirs(root, exist_ok=True)
    folders = {name: os.path.join(root, deck_key(deck)) for name, deck in decks.items()}
    texts = {folders[name]: deck for name, deck in decks.items()}
    for deck in decks.values():
        _record(deck)

    # Run what no other bench has run or is running. A bench holds a folder's lock while it runs
    # that deck, and waits for another's lock only when it holds none, so no two wait on each other.
    locks, mine, waiting = {}, [], []
    for folder in texts:
        os.makedirs(folder, exist_ok=True)
        locks[folder] = open(folder + ".lock", "w")
        try:
            fcntl.flock(locks[folder], fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            waiting.append(folder)
            continue
        if _finished(folder) is None:
            mine.append(folder)
        else:
            fcntl.flock(locks[folder], fcntl.LOCK_UN)
    try:
        _run_in(mine, texts)
    finally:
        for folder in mine:
            fcntl.flock(locks[folder], fcntl.LOCK_UN)

    # A bench that held a lock and ended without an outcome (stopped by its time limit) leaves
    # the deck to the next one that needs it.
    for folder in waiting:
        fcntl.flock(locks[folder], fcntl.LOCK_EX)
        try:
            if _finished(folder) is None:
                _run_in([folder], texts)
        finally:
            fcntl.flock(locks[folder], fcntl.LOCK_UN)
    for lock in locks.values():
        lock.close()

    notes, errors = [], []
    for name, folder in folders.items():
        outcome = _finished(folder)
        notes += [f"{name}: {note}" for note in outcome["notes"]]
        for file in os.listdir(folder):
            if file.startswith("deck.") and file.endswith((".sp", ".log")):
                _link(os.path.join(folder, file), os.path.join(work, name + file[len("deck"):]))
        if outcome["error"] is not None:
            errors.append(f"{name}: {outcome['error']} in {folder}")
            continue
        # The record carries the name given by the bench that ran the deck.
        ran = os.path.join(folder, "deck.sp")
        if not os.path.isfile(ran):
            errors.append(f"{name}: no deck.sp in {folder}")
            continue
        record = os.path.join(folder, _record(open(ran).read()))
        if not os.path.isfile(record):
            errors.append(f"{name}: ngspice wrote no {os.path.basename(record)} in {folder}")
            continue
        _link(record, os.path.join(work, name + ".txt"))
    if errors:
        raise MeasurementError("; ".join(errors))
    return notes
