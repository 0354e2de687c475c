"""Table of the mismatch run: each sample's figures from the logs of `signoff sim ... --samples N`."""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
COLUMNS = {
    "buffer_tran": ("error_start_mv", "null_start_mv", "error_mv", "null_mv"),
    "untrimmed": ("iin_code16_pa",),
}


class TableError(RuntimeError):
    pass


def figures(log):
    """Every `name = number` line of a run log. A figure line whose value is not a number fails."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if not math.isfinite(value):
                raise TableError(f"{log}: {match.group(1)} is not a finite number: {match.group(2)}")
            found[match.group(1)] = value
    return found


def sample_figures(folder, bench, corner="tt"):
    """Figures of each sample of one bench, by sample number. A sample whose log is missing or lacks a
    column gets the reason in place of its figures."""
    pattern = re.compile(rf"^{corner}(_.+)?_sample_(\d+)$")
    runs = sorted((path for path in Path(folder, "spec", bench).glob(f"{corner}*") if pattern.match(path.name)),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise TableError(f"{folder}: no samples of {bench}")
    table = {}
    for run in runs:
        number = int(run.name.rsplit("_", 1)[1])
        logs = [path for path in (run / "run.log", run / "command.log") if path.is_file()]
        if not logs:
            table[number] = "no log"
            continue
        found = {}
        for log in logs:
            found.update(figures(log))
        missing = [name for name in COLUMNS[bench] if name not in found]
        table[number] = f"failed, no {', '.join(missing)}" if missing else {name: found[name] for name in COLUMNS[bench]}
    return table


def markdown(folder):
    benches = {bench: sample_figures(folder, bench) for bench in COLUMNS}
    samples = sorted(set().union(*benches.values()))
    header = ["Sample"] + [name for bench in COLUMNS for name in COLUMNS[bench]]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for sample in samples:
        cells = [str(sample)]
        for bench, columns in COLUMNS.items():
            value = benches[bench].get(sample, "not run")
            cells += [f"{value[name]:.4f}" for name in columns] if isinstance(value, dict) else [value] * len(columns)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        sys.stdout.write(markdown(sys.argv[1]))
    except (TableError, IndexError) as error:
        print(f"mc: {error}", file=sys.stderr)
        sys.exit(1)
