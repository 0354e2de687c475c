"""Running ngspice decks for the project's own measurements and tests."""

import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

MODELS = "{root}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Typical corner, for the measurement tests that run outside signoff
TYPICAL = """.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param vlogic=1.2
"""

# The starting set for input current, and the set the whole-buffer input-current benches run at
STARTING = "reltol=1e-5 abstol=1e-16 vntol=1e-8 chgtol=1e-20 method=gear"
BENCH = "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear cshunt=1e-17 klu"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return root


def typical_header(options=STARTING):
    return TYPICAL.format(models=MODELS.format(root=pdk_root())) + f".option {options}\n"


def write_spiceinit(folder):
    root = pdk_root()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# ngspice's own error lines ("Error: ...", "ERROR - ...", "Error on line ..."), not figures named error_*
PROBLEM = re.compile(r"(?im)^(?:error(?:\s*:|\s+-|\s+on\b)|.*fatal|.*timestep too small|.*singular matrix).*$")


def _deck_file(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def run(deck, folder, name="deck", seconds=1800):
    """Run a whole deck text in folder; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    path = _deck_file(deck, folder, name)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {seconds} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = PROBLEM.findall(log)
    if done.returncode != 0 or problems:
        raise SimulationError(f"{path}: ngspice failed: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log


class Session:
    """ngspice in pipe mode: a transient can stop at a time, take altered sources and resume, so a search
    that needs a result of the run goes on in the same run. The whole dialogue goes to NAME.log."""

    def __init__(self, deck, folder, name="deck", seconds=3000):
        self.path = _deck_file(deck, folder, name)
        self.deadline = time.monotonic() + seconds
        self.seconds = seconds
        self.log = open(Path(folder) / f"{name}.log", "w")
        self.lines = queue.Queue()
        self.marks = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.path.parent, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Send control commands and wait until ngspice has done them; return what it printed."""
        self.marks += 1
        mark = f"session_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.path}: ngspice ended early") from None
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=max(self.deadline - time.monotonic(), 0.001))
            except queue.Empty:
                self.process.kill()
                self.process.wait()
                self.close()
                raise SimulationError(f"{self.path}: ngspice ran past {self.seconds} s") from None
            if line is None:
                raise SimulationError(f"{self.path}: ngspice ended early (exit code {self.process.wait()})")
            if line.strip() == mark:
                break
            printed.append(line)
        text = "".join(printed)
        if problems := PROBLEM.findall(text):
            self.close()
            raise SimulationError(f"{self.path}: ngspice failed: {problems[0]}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.reader.join(10)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
