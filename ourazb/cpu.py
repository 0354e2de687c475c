"""CPU seconds of each bench of a signoff run, from its run folders. A command bench of the project prints
its simulations' CPU seconds as cpu_s; any other run gets the time from its command file to its log's
last write, one core each."""

import sys
from collections import defaultdict
from pathlib import Path

from .mc import TableError, figures


def run_seconds(run):
    """(seconds, 'cpu' or 'wall') of one run folder."""
    for log in (run / "command.log", run / "run.log"):
        started = log.with_name(log.name + ".cmd")
        if log.is_file() and started.is_file():
            found = figures(log)
            if "cpu_s" in found:
                return found["cpu_s"], "cpu"
            return log.stat().st_mtime - started.stat().st_mtime, "wall"
    raise TableError(f"{run}: no log")


def table(folder):
    """Runs, total and longest seconds of each bench, in the order of their totals."""
    runs = [path for path in Path(folder, "spec").glob("*/*") if path.is_dir()]
    if not runs:
        raise TableError(f"{folder}: no run folders")
    benches = defaultdict(list)
    for run in runs:
        benches[run.parent.name].append(run_seconds(run))
    rows = sorted(benches.items(), key=lambda item: -sum(seconds for seconds, _ in item[1]))
    lines = ["| Bench | Runs | Seconds in all | Longest run | Kind |", "|---|---|---|---|---|"]
    for bench, found in rows:
        kinds = "/".join(sorted({kind for _, kind in found}))
        lines.append(f"| {bench} | {len(found)} | {sum(seconds for seconds, _ in found):.0f} | "
                     f"{max(seconds for seconds, _ in found):.0f} | {kinds} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        sys.stdout.write(table(sys.argv[1]))
    except (TableError, IndexError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
