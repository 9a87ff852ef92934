import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dimpl.char.decks import KIT, CharError, kit_root

DECK = "deck.sp"
LOG = "deck.log"
WAVES = "waves.txt"
FAILED = ("error", "fatal", "timestep too small", "simulation(s) aborted", "doanalyses:")
VALUE = re.compile(r"^\s*([a-z][\w().]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)

# A guard against a hung ngspice that no slow run reaches: 38 times the slowest run measured
# (delay_slew3 of dimpl_lattdice_1 at typ, on the decks of 04833f2, 15.7 s).
TIMEOUT = 600.0
POLL = 0.02


@dataclass
class Run:
    """A deck and its folder. A run writes the files of outputs, each with the waves of one
    transient, or only prints its values. waves is the first output's, and every holds each
    output's by file name."""
    folder: Path
    deck: str
    outputs: tuple = (WAVES,)
    timeout: float = TIMEOUT
    seconds: float = 0.0
    cpu: float = 0.0
    text: str = ""
    waves: "Waves" = field(default=None, repr=False)
    every: dict = field(default_factory=dict, repr=False)
    values: dict = field(default_factory=dict, repr=False)


class Waves:
    """The vectors that wrdata wrote, by name, with the measures taken on them."""

    def __init__(self, folder, names, columns):
        self.folder = folder
        self.time = columns[0]
        self.vectors = dict(zip(names[1:], columns[1:]))

    def __getitem__(self, name):
        if name not in self.vectors:
            raise CharError(f"{self.folder}: ngspice wrote no vector {name}")
        return self.vectors[name]

    def crossings(self, name, volts, rising, start, end):
        """Times at which the vector crosses volts in the given sense, within [start, end]."""
        values = self[name] - volts
        if not rising:
            values = -values
        at = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        times = self.time[at] + (self.time[at + 1] - self.time[at]) * (
            -values[at] / (values[at + 1] - values[at]))
        return times[(times >= start) & (times <= end)]

    def crossing(self, name, volts, rising, start, end, what):
        """The first crossing; a missing one fails with the run folder."""
        found = self.crossings(name, volts, rising, start, end)
        if not len(found):
            sense = "rise through" if rising else "fall through"
            raise CharError(f"{self.folder}: no {what}: {name} does not {sense} {volts:.4g} "
                            f"between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        return float(found[0])

    def at(self, name, when):
        self.inside(when, when)
        return float(np.interp(when, self.time, self[name]))

    def inside(self, start, end):
        if start < self.time[0] - 1e-15 or end > self.time[-1] + 1e-15:
            raise CharError(f"{self.folder}: {start * 1e9:.4f} to {end * 1e9:.4f} ns is outside "
                            f"the transient (0 to {self.time[-1] * 1e9:.4f} ns)")

    def window(self, name, start, end):
        """(times, values) of a vector from start to end, both ends interpolated."""
        self.inside(start, end)
        keep = (self.time > start) & (self.time < end)
        times = np.concatenate([[start], self.time[keep], [end]])
        values = np.interp(times, self.time, self[name])
        return times, values

    def integral(self, name, start, end):
        times, values = self.window(name, start, end)
        return float(np.trapezoid(values, times))

    def extreme(self, name, start, end, highest):
        _, values = self.window(name, start, end)
        return float(values.max() if highest else values.min())


def read_waves(folder, name=WAVES):
    """The Waves of one output file. Its errors name the folder, and the file too when it is
    not waves.txt."""
    path = Path(folder) / name
    where = folder if name == WAVES else path
    if not path.is_file():
        raise CharError(f"{folder}: ngspice wrote no {name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharError(f"{folder}: {name} holds no data")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise CharError(f"{folder}: line {number} of {name} holds {len(row)} values for "
                            f"its {len(names)} names")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise CharError(f"{folder}: cannot read {name}: {error}") from None
    if not np.isfinite(data).all():
        raise CharError(f"{folder}: {name} holds a value that is not a finite number")
    return Waves(where, names, data.T)


def execute(run):
    """One ngspice process, one thread, in the run's own folder."""
    folder = Path(run.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK).write_text(run.deck)
    shutil.copy(kit_root(KIT) / ".spiceinit", folder / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, env=env, stdout=log,
                                   stderr=subprocess.STDOUT)
        status, usage = wait(process, start + run.timeout)
    run.seconds = time.monotonic() - start
    if status is None:
        raise CharError(f"{folder}: ngspice ran past its time-out of {run.timeout:g} s and was "
                        "stopped")
    code = os.waitstatus_to_exitcode(status)
    run.cpu = usage.ru_utime + usage.ru_stime
    run.text = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in run.text.splitlines()
              if line.strip().lower().startswith(FAILED)]
    if code != 0 or errors:
        raise CharError(f"{folder}: ngspice failed: {errors[0] if errors else f'exit {code}'}")
    run.every = {name: read_waves(folder, name) for name in run.outputs}
    if run.outputs:
        run.waves = run.every[run.outputs[0]]
    for line in run.text.splitlines():
        found = VALUE.match(line)
        if found:
            run.values[found[1].lower()] = float(found[2])
    return run


def wait(process, deadline):
    """(wait status, resource usage) of the process, or (None, usage) if it had to be killed
    at the deadline. It polls wait4, since Popen.wait would reap the process and lose its
    resource usage, and it kills by pid, since Popen.kill might reap it too."""
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return status, usage
        if time.monotonic() >= deadline:
            os.kill(process.pid, signal.SIGKILL)
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, usage
        time.sleep(POLL)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_jobs(jobs, spent):
    """Run the deck of every (key, job) on a pool as wide as the CPUs this process may use,
    then read each run in turn. The first failure stops the rest: runs under way finish, and
    no other run starts. spent gathers the wall and CPU seconds of each run under its key."""
    stop, failures = threading.Event(), []

    def guarded(run):
        # A worker takes the next run as soon as its own fails, before the reading thread can
        # cancel it, so each run looks at the stop first.
        if stop.is_set():
            return None
        try:
            return execute(run)
        except BaseException as error:
            failures.append(error)
            stop.set()
            raise

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [(key, job, pool.submit(guarded, job.run)) for key, job in jobs]
        try:
            for key, job, future in futures:
                if future.result() is None:
                    raise failures[0]
                spent.setdefault(key, []).append((job.run.seconds, job.run.cpu))
                job.read(job.run)
        except BaseException:
            stop.set()
            for _, _, future in futures:
                future.cancel()
            raise
