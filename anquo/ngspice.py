"""ngspice runs and their cost"""

import os
import re
import shutil
import signal
import subprocess
import threading
from collections import Counter
from pathlib import Path

# One ngspice process a core that this process may use, however many threads ask
SLOTS = threading.BoundedSemaphore(len(os.sched_getaffinity(0)))

TRANSIENT = re.compile(r"^\s*\.?tran\s", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b|simulation interrupted due to error", re.IGNORECASE)


class RunError(Exception):
    pass


class BudgetError(RunError):
    pass


def kill(process):
    """Kill a run with whatever it started, which might hold its output open"""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def ngspice_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    return folder


def transients(deck_text):
    """Transient analyses in a deck, in its netlist and its control section"""
    return sum(1 for line in deck_text.splitlines() if TRANSIENT.match(line))


class Session:
    """The ngspice runs of one build, which all stop at the first failure"""

    def __init__(self):
        self.failure = None
        self.lock = threading.Lock()
        self.running = set()

    def check(self):
        if self.failure is not None:
            raise RunError(f"stopped after an earlier failure: {self.failure}")

    def fail(self, reason):
        with self.lock:
            if self.failure is None:
                self.failure = reason
            running = list(self.running)
        for process in running:
            kill(process)

    def start(self, process):
        with self.lock:
            self.running.add(process)
            stopped = self.failure is not None
        if stopped:
            kill(process)

    def end(self, process):
        with self.lock:
            self.running.discard(process)


class Ledger:
    """Transients, ngspice processes and processor time of one cell at one corner, with a budget of
    transients that stops the build where it would be exceeded"""

    def __init__(self, cell, corner, budget=None, session=None):
        self.cell = cell
        self.corner = corner
        self.budget = budget
        self.session = session or Session()
        self.transients = 0
        self.processes = 0
        self.seconds = 0.0
        self.by_task = Counter()
        self.lock = threading.Lock()

    def charge(self, task, count):
        with self.lock:
            if self.budget is not None and self.transients + count > self.budget:
                raise BudgetError(f"{self.cell} {self.corner} {task}: {count} more transients would take the"
                                  f" cell and corner to {self.transients + count}, past its budget of"
                                  f" {self.budget}")
            self.transients += count
            self.by_task[task] += count

    def record(self, seconds):
        with self.lock:
            self.processes += 1
            self.seconds += seconds

    def summary(self):
        return (f"{self.cell} at {self.corner}: {self.transients} transients in {self.processes} ngspice"
                f" processes, {self.seconds:.1f} s of processor time")


def run_deck(folder, deck_text, timeout=1800, ledger=None, task="deck", shares=None):
    """Run one deck in batch in its own folder and return its log. An error line kills the run at
    once and fails it, and with a ledger every other run of its session stops too. The ledger
    charges the deck's transients to its task, or to the tasks that shares counts them under."""
    folder = Path(folder)
    session = ledger.session if ledger else Session()
    session.check()
    if ledger:
        count = transients(deck_text)
        if shares is not None and sum(shares.values()) != count:
            raise RunError(f"deck {folder / 'run.sp'} has {count} transients, but {sum(shares.values())} are charged")
        for name, part in (shares or {task: count}).items():
            ledger.charge(name, part)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    (folder / "run.sp").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", PDK_ROOT=str(kit_root().parent))
    where = f"{ledger.cell} {ledger.corner} {task}, deck {folder / 'run.sp'}" if ledger else f"deck {folder / 'run.sp'}"

    with SLOTS:
        session.check()
        output = open(folder / "run.out", "w+")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, text=True,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.PIPE,
                                   start_new_session=True)
        session.start(process)
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), kill(process)))
        timer.start()
        messages = []
        error = None
        try:
            # Read the messages as they come, so that an error line stops the run at once
            for line in process.stderr:
                messages.append(line)
                if error is None and ERROR.search(line):
                    error = line.strip()
                    kill(process)
            process.stderr.close()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            output.seek(0)
            text = output.read() + "".join(messages)
        finally:
            timer.cancel()
            session.end(process)
            output.close()
    if ledger:
        ledger.record(usage.ru_utime + usage.ru_stime)

    log = folder / "run.log"
    log.write_text(text)
    if error is None:
        error = next((line.strip() for line in text.splitlines() if line.lower().startswith("error")), None)
    reason = None
    if error is not None:
        reason = f"ngspice reported '{error}' in {where}"
    elif expired.is_set():
        reason = f"ngspice took more than {timeout} s in {where}"
    elif session.failure is not None:
        raise RunError(f"stopped after an earlier failure: {session.failure}")
    elif process.returncode != 0:
        reason = f"ngspice failed with exit {process.returncode} in {where}; see {log}"
    if reason is not None:
        session.fail(reason)
        raise RunError(reason)
    return text
