import os
import re
import signal
import subprocess
import threading
from pathlib import Path

from lyspod import channel, simcache, wave
from lyspod.env import write_spiceinit
from lyspod.errors import MeasureError

class OperatingPointError(MeasureError):
    pass


FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error", r"^\s*fatal", r"simulation interrupted", r"no such vector", r"timestep too small",
    r"simulation\(s\) aborted", r"could not find", r"unknown subckt")]


OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)
# Solver settings tried in turn when a run fails. Skipping gmin stepping is fastest where
# source stepping alone converges, but at ss_cold some operating points need gmin stepping
# and some transients then stop at their first steps.
OPTION_SETS = (".options klu gminsteps=0", ".options klu", ".options klu=0 rshunt=1e12")


class Runner:
    """Runs decks in their own folders and keeps the CPU time of every run; a deck that this
    sign-off run has already run elsewhere is copied (simcache) and costs no CPU here."""

    def __init__(self, folder, timeout=900):
        self.folder = Path(folder)
        self.timeout = timeout
        self.cpu = {}
        self.lock = threading.Lock()

    def run(self, name, text, stop=None, data="wave.txt"):
        """Run one deck; for a transient, check that it reached stop and return its data path.

        A deck that carries the first of OPTION_SETS is run again with the next
        set when it fails.
        """
        lines = text.splitlines()
        if OPTION_SETS[0] not in lines:
            return self._run(name, text, stop, data)
        for index, options in enumerate(OPTION_SETS):
            try:
                return self._run(name, "\n".join(options if line == OPTION_SETS[0] else line
                                                  for line in lines) + "\n", stop, data)
            except MeasureError:
                if index == len(OPTION_SETS) - 1:
                    raise
        raise AssertionError("unreachable")

    def _run(self, name, text, stop, data):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.raw"):
            old.unlink()
        (folder / data).unlink(missing_ok=True)
        write_spiceinit(folder)
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(text)

        def execute():
            with open(log, "w") as handle:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                           stderr=subprocess.STDOUT, start_new_session=True)
                timer = threading.Timer(self.timeout, lambda: os.killpg(process.pid, signal.SIGKILL))
                timer.start()
                try:
                    _, status, usage = os.wait4(process.pid, 0)
                finally:
                    timer.cancel()
            with self.lock:
                self.cpu[name] = self.cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
            self._check(name, log, os.waitstatus_to_exitcode(status), stop, folder / data)

        simcache.run_deck(folder, deck.name, execute)
        return folder

    def _check(self, name, log, returncode, stop, data):
        output = log.read_text(errors="replace")
        if OP_FAILED.search(output):
            raise OperatingPointError(f"{name}: no operating point, see {log}")
        if returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {returncode}, see {log}")
        for line in output.splitlines():
            if any(pattern.search(line) for pattern in FAILURES):
                raise MeasureError(f"{name}: ngspice reported {line.strip()!r}, see {log}")
        if stop is not None:
            wave.check_log(log, stop, data)

    def raw(self, name, file):
        try:
            return channel.read_raw(self.folder / name / file)
        except channel.NgspiceOutputError as error:
            raise MeasureError(str(error)) from None

    def waves(self, name, names, data="wave.txt"):
        return wave.read_wrdata(self.folder / name / data, names)

    @property
    def total_cpu(self):
        return sum(self.cpu.values())
