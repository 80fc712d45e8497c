import argparse
import contextlib
import os
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from exsyl.configuration import CharacterizationError
from exsyl.decks import LEAKAGE, TRANSIENT, check_levels, figures, leakage_deck, parse, transient_deck
from exsyl.kit_tables import KIT, kit_root


TIMEOUT = 300
# steps of a second and third attempt, as shares of the first
RETRY_STEPS = (0.75, 0.5)


def run_deck(deck, folder, where, timeout=TIMEOUT, watch=None):
    """One batch run of a deck file in a run folder, its output kept in run.out there.

    watch(process) is a context manager around the run, through which a pool can kill it.
    """
    environment = dict(os.environ, PDK_ROOT=str(kit_root()), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                   encoding="utf-8", errors="replace",
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)
    except FileNotFoundError:
        raise CharacterizationError("ngspice is not on PATH") from None
    with watch(process) if watch else contextlib.nullcontext():
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            kill(process)
            process.communicate()
            raise CharacterizationError(f"{where}: ngspice ran past {timeout} s in {folder}") from None
    (folder / "run.out").write_text(stdout + stderr)
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def kill(process):
    # the run has a session of its own, so that a shell in place of ngspice goes with its children
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


class Stopped(Exception):
    """A job that the pool stopped after another job had failed."""


class Runner:
    def __init__(self, folder, workers, log=sys.stderr, timeout=TIMEOUT):
        self.folder = Path(folder)
        self.workers = max(1, workers)
        self.log = log
        self.timeout = timeout
        self.done = 0
        self.planned = 0
        self.made = 0
        self.naming = threading.Lock()
        self.local = threading.local()
        self.stopped = threading.Event()
        self.processes = set()

    def prepare(self):
        init = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise CharacterizationError(f"the kit's ngspice set-up {init} is missing")
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.init = init
        self.made = 0
        self.local = threading.local()
        self.stopped.clear()

    def add_folder(self):
        with self.naming:
            path = self.folder / f"worker_{self.made}"
            self.made += 1
        path.mkdir(parents=True)

        # the kit's .spiceinit alone loads the PSP OSDI, and this ngspice runs two threads unless told
        shutil.copyfile(self.init, path / ".spiceinit")
        with open(path / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        return path

    def run_folder(self):
        """The calling thread's run folder, made at its first run."""
        path = getattr(self.local, "folder", None)
        if path is None:
            path = self.local.folder = self.add_folder()
        return path

    @contextlib.contextmanager
    def watch(self, process):
        with self.naming:
            self.processes.add(process)
            if self.stopped.is_set():
                kill(process)
        try:
            yield
        finally:
            with self.naming:
                self.processes.discard(process)

    def stop(self):
        """Stops every job: runs under way are killed, and a job that comes to ngspice later raises Stopped.

        Returns True for the call that stopped the pool, and False once it had stopped.
        """
        with self.naming:
            first = not self.stopped.is_set()
            self.stopped.set()
            for process in self.processes:
                kill(process)
        return first

    def ngspice(self, deck, where, read):
        """read(output, folder) of one run; a thread whose run failed moves to a fresh folder, so that its deck and log stay.

        deck may be a list of decks that differ in their step only. The next is run where ngspice stops with
        "timestep too small", which it did at a few PWL corners on one step and not on a smaller one.
        """
        if self.stopped.is_set():
            raise Stopped(where)
        folder = self.run_folder()
        try:
            return self.attempt(folder, deck, where, read)
        except BaseException:
            self.local.folder = None
            raise

    def attempt(self, folder, deck, where, read):
        for attempt in [deck] if isinstance(deck, str) else deck:
            (folder / "run.sp").write_text(attempt)
            run = run_deck(folder / "run.sp", folder, where, self.timeout, self.watch)
            if "timestep too small" not in (run.stdout + run.stderr).lower():
                break
        if run.returncode != 0:
            raise CharacterizationError(f"{where}: ngspice exited with {run.returncode}, see {folder}/run.out")
        try:
            return read(run.stdout, folder)
        except CharacterizationError as error:
            raise CharacterizationError(f"{error} (run in {folder})") from None

    def report(self):
        self.done += 1
        step = max(1, self.planned // 20)
        if self.done == self.planned or self.done % step == 0:
            print(f"characterize: {self.done} of {self.planned} runs", file=self.log, flush=True)

    def job(self, function, arguments):
        # The failing job stops the pool itself, so that its worker takes no further job. A job that fails
        # after the pool stopped, such as a run that was killed, is only stopped, so that the first cause is told.
        if self.stopped.is_set():
            raise Stopped(function.__name__)
        try:
            return function(*arguments)
        except BaseException:
            if not self.stop():
                raise Stopped(function.__name__) from None
            raise

    def run(self, jobs):
        """Runs (function, arguments) jobs in the pool and returns their results in order.

        The first failure kills the runs under way and stops the rest, and its error is raised.
        """
        self.planned = len(jobs)
        self.done = 0
        self.prepare()
        results = [None] * len(jobs)
        pool = ThreadPoolExecutor(self.workers)
        try:
            futures = {pool.submit(self.job, function, arguments): index for index, (function, arguments) in enumerate(jobs)}
            pending = set(futures)
            while pending:
                finished, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in sorted(finished, key=futures.get):
                    error = future.exception()

                    # a stopped job can finish before the failure that stopped it reaches this loop
                    if isinstance(error, Stopped):
                        continue
                    if error is not None:
                        raise error
                    results[futures[future]] = future.result()
                    self.report()
        except BaseException:
            self.stop()
            raise
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
        return results


def describe(cell, corner, point=None):
    where = f"{cell.name} at {corner.name}"
    if point:
        where += f", slew {point.slew:g} ns, load {point.load:g} pF"
    return where


def simulate_point(runner, cell, corner, point, shape, thresholds):
    deck, plan = transient_deck(cell, corner, point, shape, thresholds)
    decks = [deck] + [transient_deck(cell, corner, point, shape, thresholds, step=plan.step * factor)[0]
                      for factor in RETRY_STEPS]
    where = describe(cell, corner, point)
    return runner.ngspice(decks, where, lambda text, folder: figures(cell, corner, point, parse(text, TRANSIENT, where),
                                                                    plan, where))


def simulate_leakage(runner, cell, corner):
    where = describe(cell, corner) + ", leakage"
    values = runner.ngspice(leakage_deck(cell, corner), where, lambda text, folder: parse(text, LEAKAGE, where))
    high_output_when_low = cell.inverting
    check_levels(cell, corner.vdd, values, where, (("level_low", high_output_when_low),
                                                   ("level_high", not high_output_when_low)))
    for state in ("low", "high"):
        if values[f"leakage_{state}"] <= 0:
            raise CharacterizationError(f"{where}: leakage with {cell.input} {state} is {values[f'leakage_{state}']:g} W, "
                                        f"not positive")
    return {f"!{cell.input}": values["leakage_low"] * 1e12, cell.input: values["leakage_high"] * 1e12}


def workers_count(text):
    """An argparse type for --workers, which takes a whole number of 1 or more."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {count}")
    return count


def workers_available():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
