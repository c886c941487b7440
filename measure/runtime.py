"""CPU minutes of a `signoff run` by bench, from its run folders: `python3 -m measure.runtime build/signoff/hibiscus`.

A run folder holds one simulation's deck and log, or a command bench's files, or a drawn cell's extraction; the
command line that signoff keeps beside each log (NAME.log.cmd) marks it. Every run is one ngspice or one command on
one thread, so its time from the first file written to the last is its CPU time, give or take the seconds the kit
takes to load. Runs are grouped by the folder above them (the bench, or the cell for an extraction) and, for a fault's runs, by
the fault's name as well.
"""

import sys
from pathlib import Path

MARK = "*.log.cmd"


class MeasureError(Exception):
    """The folder has no run folders, or a run folder can't be read."""


def run_seconds(folder):
    """Seconds from the first to the last file written in one run folder."""
    times = [p.stat().st_mtime for p in Path(folder).rglob("*") if p.is_file()]
    if len(times) < 2:
        raise MeasureError(f"{folder}: a run folder with {len(times)} files has no span")
    return max(times) - min(times)


def bench_of(run, top):
    """The bench a run folder belongs to: its parent's name, behind the fault's name for a fault's runs."""
    parts = run.relative_to(top).parts
    bench = parts[-2] if len(parts) >= 2 else parts[-1]
    if bench == "cells":
        bench = f"{parts[-1]} (extraction)"
    if "faults" in parts[:-2]:
        fault = parts[parts.index("faults") + 1]
        return f"{bench} (fault {fault})"
    return bench


def by_bench(top):
    """{bench: [seconds of each run]} for every run folder below top."""
    top = Path(top)
    if not top.is_dir():
        raise MeasureError(f"{top} is not a folder")
    runs = {}
    for run in sorted({mark.parent for mark in top.rglob(MARK)}):
        runs.setdefault(bench_of(run, top), []).append(run_seconds(run))
    if not runs:
        raise MeasureError(f"{top} holds no run folder (no {MARK} file)")
    return runs


def table(runs):
    """Markdown rows: bench, runs, least and most minutes a run, CPU minutes; the total last."""
    lines = ["| bench | runs | a run (min) | CPU min |", "|---|---|---|---|"]
    total = 0.0
    for bench, seconds in sorted(runs.items(), key=lambda item: -sum(item[1])):
        minutes = sum(seconds) / 60
        total += minutes
        lines.append(f"| {bench} | {len(seconds)} | {min(seconds) / 60:.2f} to {max(seconds) / 60:.2f} | {minutes:.1f} |")
    lines.append(f"| total | {sum(len(s) for s in runs.values())} | | {total:.1f} |")
    return "\n".join(lines), total


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.runtime RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        text, total = table(by_bench(argv[0]))
    except (OSError, MeasureError) as error:
        print(f"measure.runtime: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"cpu_minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
