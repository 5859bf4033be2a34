"""Running ngspice and reading what it writes.

ngspice -b can exit with code 0 after an aborted transient or a failed
.meas, and a failed .meas keeps its old value. Every run is therefore
judged from its log as well as from its exit code.
"""

import contextlib
import fcntl
import math
import os
import random
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

# Every bench of a sign-off run starts its own ngspice runs, and together they can hold two or
# three runs for each core. The runs then share the caches and each costs about 15 % more CPU
# time, so every run first takes one of a fixed number of slots, shared through lock files in
# the project's build folder.
SLOTS = os.cpu_count() or 1
SLOT_FOLDER = Path(__file__).resolve().parent.parent / "build" / "slots"
SLOT_POLL = 0.2

# numdgt=14: wrdata prints 9 digits by default, and two time points closer than that at a
# breakpoint then read as the same time (settling run at ff, 709.66 ns)
SPICEINIT = "set num_threads=1\nset numdgt=14\nosdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi\n"


_SPENT = threading.local()


class SpiceError(RuntimeError):
    """An ngspice run that did not complete, or output that cannot be read."""


# log lines that mean the run is void
_FAULTS = [
    re.compile(r"\bError\b"),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\bERROR\b"),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"doAnalyses:"),
    re.compile(r"instance line, ignored"),
    # an initial condition the deck meant to hold, on a node the circuit does not have
    re.compile(r"IC on non-existent node"),
    # ngspice lowercases the d_cosim path, so logic under a folder with capitals never loads
    re.compile(r"mismatched XSPICE/co-simulator"),
]

# A logic build that d_cosim cannot load, such as one half written while a run starts, leaves
# ngspice waiting with no CPU and no end, so the log of a co-simulating run is watched for it.
_LOAD_FAULTS = re.compile(r"mismatched XSPICE/co-simulator|Program not runnable")
WATCH_POLL = 0.1
WATCH_BYTES = 1 << 20

# measure results have two or more spaces after "=", print output has one
_MEASURE = re.compile(r"^(?P<name>[A-Za-z_][\w.]*)\s*=\s{2,}(?P<value>\S+)(?:\s+\w+=\s*\S+)*\s*$")
_MEASURE_ERROR = re.compile(r"^Error: measure\s+(?P<name>\S+)\s", re.IGNORECASE)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(?P<name>\S+)\s.*\bfailed\b", re.IGNORECASE)
_TRANSIENT = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)


def _deck_text(deck):
    if isinstance(deck, os.PathLike) or "\n" not in deck:
        path = Path(deck)
        if not path.is_file():
            raise SpiceError(f"deck file {path} does not exist")
        return path.read_text()
    return deck


def _control_lines(text):
    lines = []
    inside = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside:
            lines.append(word)
    return lines


def _check_control(text):
    # ngspice -b runs the dot analyses again after the .control block
    # unless that block quits, so a bench that calls run there and does
    # not quit pays twice its simulation time.
    commands = [line.split()[0] for line in _control_lines(text) if line.split()]
    if "run" in commands and not {"quit", "exit"} & set(commands):
        raise SpiceError("the .control block calls run but never quit, so ngspice -b "
                         "would run every analysis a second time; end the block with quit")


# a deck that pauses its transient with "stop" and then resumes it logs these,
# and ngspice then prints no row count
_PAUSES = [
    re.compile(r"^\s*doAnalyses: pause requested\s*$"),
    re.compile(r"^\s*(run )?simulation interrupted\s*$"),
]


def check_log(log, transient=False, paused=False, may_fail=()):
    """Raise SpiceError when the log shows a run that did not complete.

    paused accepts the messages of a transient that the deck's own stop
    conditions paused. The caller must then check how far the data reach.
    may_fail names measures whose failure the caller judges itself.
    """
    allowed = {name.lower() for name in may_fail}
    faults = []
    for line in log.splitlines():
        if line.startswith("Circuit:"):
            continue
        if allowed and _measure_failure(line) in allowed:
            continue
        if paused and any(pattern.match(line) for pattern in _PAUSES):
            continue
        if any(pattern.search(line) for pattern in _FAULTS) or _FAILED.match(line):
            faults.append(line.strip())
    if transient and not paused and "No. of Data Rows" not in log:
        faults.append("no transient data rows were written")
    if faults:
        shown = "\n  ".join(faults[:12])
        more = f"\n  ... and {len(faults) - 12} more" if len(faults) > 12 else ""
        raise SpiceError(f"ngspice run failed:\n  {shown}{more}")


def try_slot(folder, count):
    """An open, locked slot file among count in folder, or None when every slot is held."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in random.sample(range(count), count):
        stream = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            stream.close()
            continue
        return stream
    return None


@contextlib.contextmanager
def slot(folder=None, count=None):
    """Hold one of count slots in folder while the block runs, waiting until one is free."""
    folder = Path(folder or SLOT_FOLDER)
    count = SLOTS if count is None else count
    if count < 1:
        raise ValueError(f"a slot pool needs at least one slot, not {count}")
    while (stream := try_slot(folder, count)) is None:
        time.sleep(SLOT_POLL)
    try:
        yield stream
    finally:
        stream.close()


def _measure_failure(line):
    """The name of the measure that a log line reports as failed, or None."""
    match = _FAILED.match(line) or _MEASURE_ERROR.match(line)
    return match.group("name").lower() if match else None


def run(deck, folder, name, may_fail=()):
    """Run a deck with ngspice -b in folder and return (log, cpu_seconds).

    deck is the deck text or the path of a deck file. The deck is written to
    folder/name.sp beside a .spiceinit, and the log to folder/name.log.
    cpu_seconds is the user plus system time of the ngspice process, taken
    from the operating system because ngspice's own "Total analysis time"
    and "Total elapsed time" follow the wall clock on these machines.
    """
    text = _deck_text(deck)
    if not text.strip():
        raise SpiceError("deck is empty")
    _check_control(text)
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set, so .spiceinit cannot load the BSIM-CMG model")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = name[:-3] if name.endswith(".sp") else name
    deck_path = folder / f"{stem}.sp"
    log_path = folder / f"{stem}.log"
    deck_path.write_text(text if text.endswith("\n") else text + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with slot(), open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=log_file,
                                       stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice: {error}") from error
        if "d_cosim" in text:
            status, usage = wait_watching(process, log_path)
        else:
            # wait4 gives this child's own CPU time, even with other runs in flight
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    log = log_path.read_text(errors="replace")
    cpu_seconds = usage.ru_utime + usage.ru_stime
    _SPENT.seconds = cpu_spent() + cpu_seconds
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with code {process.returncode} "
                         f"(log in {log_path}):\n{log[-2000:]}")
    paused = any(line.split()[0] == "stop" for line in _control_lines(text) if line.split())
    check_log(log, transient=bool(_TRANSIENT.search(text)), paused=paused, may_fail=may_fail)
    return log, cpu_seconds


def wait_watching(process, log_path):
    """(status, usage) of process from wait4, killing it first if the start of its log shows a
    logic load fault."""
    offset, tail = 0, b""
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        if offset < WATCH_BYTES:
            with open(log_path, "rb") as log:
                log.seek(offset)
                new = log.read(WATCH_BYTES - offset)
            offset += len(new)
            if _LOAD_FAULTS.search((tail + new).decode(errors="replace")):
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                return status, usage
            tail = new[-200:] if new else tail
        time.sleep(WATCH_POLL)


def cpu_spent():
    """CPU seconds of the ngspice runs that the calling thread has made so far."""
    return getattr(_SPENT, "seconds", 0.0)


def parse_measures(log, names=(), may_fail=()):
    """Return the .meas results of a log as {name: value}.

    Every failed measure raises, except those in may_fail, which are left out of the result,
    and so does any of names that is missing. A measure that appears more than once keeps
    its last value.
    """
    allowed = {name.lower() for name in may_fail}
    failed = [match.group("name") for match in map(_FAILED.match, log.splitlines()) if match]
    failed = [name for name in failed if name.lower() not in allowed]
    if failed:
        raise SpiceError(f"measure failed: {', '.join(failed)}")

    values = {}
    for line in log.splitlines():
        match = _MEASURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group("value"))
        except ValueError:
            raise SpiceError(f"measure {match.group('name')} has no number: {line.strip()}")
        if not math.isfinite(value):
            raise SpiceError(f"measure {match.group('name')} is not finite: {line.strip()}")
        values[match.group("name").lower()] = value

    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"measure missing from the log: {', '.join(missing)}")
    return values


def read_wrdata(path, names=()):
    """Read a wrdata file into {vector name: numpy array}.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one header line of names and one column for each name. Every
    vector in names must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"wrdata file {path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"wrdata file {path} is empty")

    header = lines[0].split()
    if len(set(header)) != len(header):
        raise SpiceError(f"{path}: repeated column names {header}; "
                         "write it with wr_singlescale set")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path} line {number}: {len(fields)} values "
                             f"under {len(header)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path} line {number} is not numeric: {line.strip()}")
        if not all(map(math.isfinite, row)):
            raise SpiceError(f"{path} line {number} is not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise SpiceError(f"wrdata file {path} has a header and no data")

    table = np.array(rows)
    data = {name: table[:, column] for column, name in enumerate(header)}
    missing = [name for name in names if name not in data]
    if missing:
        raise SpiceError(f"{path} lacks {', '.join(missing)} (it has {', '.join(header)})")
    return data


def read_raw_table(path, least_points=1, least_fields=3):
    """The vector names and the values of an ASCII raw file written by ngspice's write, as
    (names, array of points by vectors). Names may repeat.

    The file must be written with filetype=ascii and hold real vectors only. Its header must
    give the vector count and point count, and the values must fill every point.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    start = None
    for number, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:", "Binary:"):
            start = number
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if start is None or lines[start].strip() == "Binary:":
        raise SpiceError(f"{path} is not an ASCII raw file; write it with filetype=ascii set")
    if lines[start].strip() != "Variables:":
        raise SpiceError(f"{path} has no list of vectors")
    if header.get("Flags") != "real":
        raise SpiceError(f"{path} holds flags {header.get('Flags')!r}, not real vectors")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path} gives no vector count and point count in its header")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < least_fields or fields[0] != str(len(names)):
            raise SpiceError(f"{path}: vector line {line.strip()!r} is not numbered {len(names)}")
        names.append(fields[1])
    after = lines[start + 1 + count].strip() if start + 1 + count < len(lines) else ""
    if after == "Binary:":
        raise SpiceError(f"{path} is not an ASCII raw file; write it with filetype=ascii set")
    if len(names) != count or after != "Values:":
        raise SpiceError(f"{path} lists {len(names)} vectors before its values, not {count}")
    values = " ".join(lines[start + 2 + count:]).split()
    if points < least_points or len(values) != points * (count + 1):
        raise SpiceError(f"{path} holds {len(values)} fields, not {points} points of {count} vectors")
    table = np.array(values, dtype=object).reshape(points, count + 1)
    if table[:, 0].tolist() != [str(point) for point in range(points)]:
        raise SpiceError(f"{path}: the points are not numbered 0 to {points - 1}")
    try:
        numbers = table[:, 1:].astype(float)
    except ValueError:
        raise SpiceError(f"{path}: a value is not numeric")
    if not np.all(np.isfinite(numbers)):
        raise SpiceError(f"{path}: a value is not finite")
    return names, numbers


def read_raw(path, wanted=()):
    """An ASCII raw file written by ngspice's write, as {vector name: numpy array}, in which
    every vector in wanted must be present and no name may repeat."""
    names, numbers = read_raw_table(path)
    if len(set(names)) != len(names):
        raise SpiceError(f"{path} repeats a vector name")
    data = {name: numbers[:, column] for column, name in enumerate(names)}
    missing = [name for name in wanted if name not in data]
    if missing:
        raise SpiceError(f"{path} lacks {', '.join(missing)}")
    return data
