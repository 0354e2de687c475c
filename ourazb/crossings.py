"""Each block's development bench at the crossings of the ranges, outside the three sign-off corners."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear cshunt=1e-17"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    passive: str
    temp: float
    vdd: float
    vlogic: float
    decks: tuple = ()   # only these decks; all when empty


CROSSINGS = (
    Crossing("slow_cold_high", "ss", "wcs", 0, 3.6, 1.32),
    Crossing("fast_hot_low", "ff", "bcs", 85, 3.0, 1.14),
    Crossing("slow_fast_passives", "ss", "bcs", 0, 3.0, 1.14),
    Crossing("fast_slow_passives", "ff", "wcs", 85, 3.6, 1.32),
    # the level shifter's weakest point, with the logic supply 60 mV below its range
    Crossing("shifter_low_logic", "ss", "wcs", 0, 3.6, 1.08, ("clock_phases",)),
)


def header(crossing):
    models = spice.MODELS.format(root=spice.pdk_root())
    return (f".lib {models}/cornerMOShv.lib mos_{crossing.mos}\n"
            f".lib {models}/cornerMOSlv.lib mos_{crossing.mos}\n"
            f".lib {models}/cornerRES.lib res_{crossing.passive}\n"
            f".lib {models}/cornerCAP.lib cap_{crossing.passive}\n"
            f".temp {crossing.temp:g}\n.param vdd={crossing.vdd:g}\n.param vlogic={crossing.vlogic:g}\n"
            f".option {OPTIONS}\n")


def deck_text(path, crossing):
    """The deck with the crossing's models after its title line, and its includes made absolute."""
    path = Path(path)
    title, body = path.read_text().split("\n", 1)
    body = INCLUDE.sub(lambda match: f".include {(path.parent / match.group(1)).resolve()}", body)
    return f"{title}\n{header(crossing)}{body}"


def figures(log):
    """Every `name = number` line of a log; a figure line that is not a finite number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if value != value or value in (float("inf"), float("-inf")):
                raise spice.SimulationError(f"{match.group(1)} is not a finite number: {match.group(2)}")
            found[match.group(1)] = value
    if not found:
        raise spice.SimulationError("the run printed no figures")
    return found


def run_one(deck, crossing, folder, seconds):
    """Figures of one deck at one crossing, or the reason it failed. The result is also kept beside the run."""
    place = Path(folder) / crossing.name / Path(deck).stem
    try:
        result = figures(spice.run(deck_text(deck, crossing), place, "run", seconds))
    except spice.SimulationError as error:
        result = f"failed: {str(error).splitlines()[0][-160:]}"
    (place / "result.json").write_text(json.dumps(result))
    return result


def kept_results(folder, decks):
    """Results kept by earlier runs in folder, for the decks and crossings that exist now."""
    kept = {}
    for deck, crossing in runs(decks):
        path = Path(folder) / crossing.name / Path(deck).stem / "result.json"
        if path.is_file():
            kept[(deck, crossing)] = json.loads(path.read_text())
    return kept


def runs(decks):
    return [(deck, crossing) for crossing in CROSSINGS for deck in decks
            if not crossing.decks or Path(deck).stem in crossing.decks]


def markdown(results):
    lines = []
    for deck in sorted({deck for deck, _ in results}, key=lambda path: Path(path).stem):
        lines += [f"### {Path(deck).stem}", "", "| Crossing | Figures |", "|---|---|"]
        for (other, crossing), result in results.items():
            if other == deck:
                text = result if isinstance(result, str) else ", ".join(f"{name} = {value:.4g}" for name, value in result.items())
                lines.append(f"| {crossing.name} | {text} |")
        lines.append("")
    return "\n".join(lines)


def main(folder, cores, only=(), seconds=3600):
    """Run every deck at every crossing, or only the named decks, and table every kept result."""
    decks = sorted(BLOCKS.glob("*.sp"))
    if not decks:
        raise spice.SimulationError(f"no decks in {BLOCKS}")
    unknown = set(only) - {deck.stem for deck in decks}
    if unknown:
        raise spice.SimulationError(f"no such decks: {', '.join(sorted(unknown))}")
    jobs = runs([deck for deck in decks if not only or deck.stem in only])
    with ThreadPoolExecutor(cores) as pool:
        done = list(pool.map(lambda job: run_one(*job, folder, seconds), jobs))
    results = kept_results(folder, decks)
    results.update(zip(jobs, done))
    results = {job: results[job] for job in runs(decks) if job in results}
    table = markdown(results)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "crossings.md").write_text(table)
    sys.stdout.write(table)
    return sum(isinstance(result, str) for result in results.values())


if __name__ == "__main__":
    failed = main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings", int(os.environ.get("CORES", "8")), sys.argv[2:])
    print(f"{failed} runs failed")
    sys.exit(1 if failed else 0)
