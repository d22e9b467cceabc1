# ==============================================================================
# ci_time.py    CPU total and 2-core estimate of a sign-off run
# ==============================================================================
"""CPU minutes of a sign-off run and its wall time on a 2-core host, from the benches' own cpu_s."""

import argparse
import heapq
import re
import sys
from pathlib import Path

CORES = 2
FIGURE = re.compile(r"(?m)^cpu_s\s*=\s*(\S+)\s*$")


def run_seconds(folder):
    """CPU seconds of every bench run under folder, by its command.log, as {run folder: seconds}."""
    runs = {}
    for log in sorted(Path(folder).rglob("command.log")):
        found = FIGURE.findall(log.read_text(errors="replace"))
        if found:
            try:
                value = float(found[-1])
            except ValueError:
                value = float("nan")
            if not value >= 0:
                raise ValueError(f"{log}: cpu_s {found[-1]} is not a CPU time")
            runs[str(log.parent.relative_to(folder))] = value
    return runs


def makespan(seconds, cores=CORES):
    """Wall time of the runs on cores workers, longest first, each run on one worker."""
    if cores < 1:
        raise ValueError("need at least one core")
    loads = [0.0] * cores
    for value in sorted(seconds, reverse=True):
        heapq.heapreplace(loads, loads[0] + value)
    return max(loads)


def estimate(total_cpu, seconds, cores=CORES):
    """Wall time on cores: the longer of the longest-first schedule and the whole CPU spread over every core."""
    if total_cpu < sum(seconds) * 0.999:
        raise ValueError(f"total CPU {total_cpu:.0f} s is less than the runs' own {sum(seconds):.0f} s")
    return max(makespan(seconds, cores), total_cpu / cores)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes and 2-core estimate of a sign-off run.")
    parser.add_argument("folder", type=Path, help="the run's folder under build/signoff")
    parser.add_argument("--cpu", type=float, required=True, help="CPU seconds of the whole run")
    parser.add_argument("--wall", type=float, required=True, help="wall seconds of the whole run")
    arguments = parser.parse_args(argv)
    runs = run_seconds(arguments.folder)
    if not runs:
        raise SystemExit(f"ci_time: no bench printed cpu_s under {arguments.folder}")
    slowest = max(runs, key=runs.get)
    two_core = estimate(arguments.cpu, list(runs.values()))
    print(f"sign-off: {arguments.wall:.0f} s of wall time, {arguments.cpu / 60:.0f} CPU minutes, "
          f"about {two_core / 60:.0f} minutes on {CORES} cores; slowest run {slowest} at {runs[slowest]:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
