"""Running ngspice decks for the project's own measurements and tests."""

import os
import re
import subprocess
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

# The starting set for input current, and the set the whole-buffer benches run at
STARTING = "reltol=1e-5 abstol=1e-16 vntol=1e-8 chgtol=1e-20 method=gear"
BENCH = "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear cshunt=1e-17"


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


def run(deck, folder, name="deck", seconds=1800):
    """Run a whole deck text in folder; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {seconds} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = re.findall(r"(?im)^(?:error|.*fatal|.*timestep too small|.*singular matrix).*$", log)
    if done.returncode != 0 or problems:
        raise SimulationError(f"{path}: ngspice failed: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log
