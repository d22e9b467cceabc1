# ==============================================================================
# crossed.py    block benches at the crossed corners
# ==============================================================================
"""Shortest bench of each block at every crossed corner, judged and tabled."""

import argparse
import fnmatch
import json
import math
import os
import platform
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

from hurdlerx import spice

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "corners.rst"
BEGIN = ".. begin of the table written by make crossed"
END = ".. end of the table written by make crossed"
NOMINAL = {"vcc": 2.5, "vdd": 1.2}


class Rule(NamedTuple):
    figure: str                 # a name, or a glob over printed names
    low: float | None
    high: float | None
    source: str
    count: int = 1              # names a glob must match


class Bench(NamedTuple):
    name: str
    blocks: tuple
    key: tuple                  # figures shown in the table
    rules: tuple
    tolerated: tuple = ()       # meas names the bench lets fail


class Result(NamedTuple):
    bench: str
    crossing: str
    figures: dict
    reasons: tuple
    cpu_s: float
    wall_s: float
    values: dict = {}
    stopped: bool = False
    started: str = ""
    revision: str = ""

    @property
    def passed(self):
        return not self.reasons


# ------------------------------------------------------------------------------
# Benches and their criteria
# ------------------------------------------------------------------------------
SPEC = "specification"
LEVELS = "levels and rules"
TIMING = "data path timing"
OWN = "bench"

BENCHES = (
    Bench("ctle", ("bias", "rx_pad", "rx_term", "input_short", "ctle_hf", "ctle_lf"),
          ("peaking_top_db", "peaking_low_db"),
          (Rule("peaking_top_db", 9, None, SPEC),
           Rule("peaking_low_db", None, 3, SPEC)),
          tolerated=("fz_hf", "f_peak", "f_unity")),
    Bench("slicer_dac_steps", ("thr_dac",),
          ("dac_lsb_current_ua", "dac_step_min_lsb", "dac_step_max_lsb"),
          (Rule("dac_step_min_lsb", 0, None, OWN),
           Rule("dac_step_max_lsb", None, None, OWN),
           Rule("dac_lsb_current_ua", 0, None, OWN))),
    Bench("slicer_tran", ("slicer", "gray_dec"),
          ("decision_errors", "decisions_checked", "clk_to_decoder_max_ps", "decoder_settled_at_60ps_min_pct"),
          (Rule("decision_errors", 0, 0, OWN),
           Rule("decisions_checked", 140, 140, OWN),
           Rule("clk_to_decoder_max_ps", None, None, OWN),
           Rule("decoder_settled_at_60ps_min_pct", None, None, OWN))),
    Bench("clock_demux", ("clk_in", "clk_tree", "div2", "demux2"),
          ("bit_errors", "bits_checked", "ps_*_setup", "ps_*_hold"),
          (Rule("bit_errors", 0, 0, OWN),
           Rule("bits_checked", 160, 160, OWN),
           Rule("ps_*_setup", 30, None, TIMING, count=28),
           Rule("ps_*_hold", 30, None, TIMING, count=28))),
    Bench("cmos_cml2cmos", ("cml2cmos",),
          ("cmos_in_cm_v", "duty", "lv_mos_max_v"),
          (Rule("cmos_in_cm_v", 0.45, 0.75, LEVELS),
           Rule("lv_mos_max_v", None, 1.32, LEVELS),
           Rule("duty", None, None, OWN))),
    Bench("cmos_branch", ("des8", "cmos_div"),
          ("bit_errors", "compared_bits", "stage1_setup_ps", "stage1_hold_ps"),
          (Rule("bit_errors", 0, 0, OWN),
           Rule("compared_bits", 64, 64, OWN),
           Rule("cmos_in_cm_data_v", 0.45, 0.75, LEVELS),
           Rule("cmos_in_cm_clk_v", 0.45, 0.75, LEVELS),
           Rule("stage1_setup_ps", None, None, OWN),
           Rule("stage1_hold_ps", None, None, OWN))),
)

NOT_RUN = {
    "clk_buf": "on no block bench, it runs only in the lane",
    "channel_ac": "plain R, L, C and T elements, the same at every corner",
}


def bench(name):
    for entry in BENCHES:
        if entry.name == name:
            return entry
    raise KeyError(f"no crossed bench {name}")


# ------------------------------------------------------------------------------
# Reading a log
# ------------------------------------------------------------------------------
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=[ \t]*(.*?)\s*$")
STOPS = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|fatal|cannot recover).*$")
MEAS = re.compile(r"(?m)^\s*Error: measure\s+(\S+)")
ALARM = re.compile(r"(?im)^.*\bmeasurement failed\b.*$")
ERROR = re.compile(r"(?m)^\s*(Error\b.*|error:.*)$")


def figures(log):
    """Printed figures, the last value of each name; unparsed values are kept as text."""
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            number = float(value)
        except ValueError:
            number = value
        found[name] = number
    return found


def problems(log, returncode, tolerated=()):
    """Reasons why a run is not usable: a stop, a failed measurement, any other error."""
    reasons = []
    stop = STOPS.search(log)
    if returncode:
        line = stop[0].strip() if stop else "no error line"
        reasons.append(f"ngspice exit {returncode}: {line}")
    elif stop:
        reasons.append(f"ngspice stopped: {stop[0].strip()}")
    failed = [name for name in MEAS.findall(log) if name not in tolerated]
    if failed:
        reasons.append("meas failed: " + ", ".join(dict.fromkeys(failed)))
    alarm = ALARM.search(log)
    if alarm:
        reasons.append(alarm[0].strip())
    for line in ERROR.findall(log):
        if not line.startswith("Error: measure"):
            reasons.append(line.strip())
            break
    return reasons


def supplies_applied(deck_text, corner):
    """Supplies of the corner that the deck overrides with a fixed source of its own."""
    missing = []
    values = {"vcc": corner["params"]["vcc"], "vdd": corner["vdd"]}
    for name, nominal in NOMINAL.items():
        fixed = re.compile(rf"(?im)^\s*v\S*\s+\S+\s+0\s+(dc\s+)?{re.escape(str(nominal))}\s*$")
        if fixed.search(deck_text) and not math.isclose(values[name], nominal):
            missing.append(f"deck holds {name} at {nominal} V of its own, so {values[name]} V is not applied")
    return missing


def judged(entry, log):
    """Every printed figure that a criterion of the bench reads."""
    found = figures(log)
    return {name: found[name] for rule in entry.rules for name in sorted(found)
            if fnmatch.fnmatchcase(name, rule.figure)}


def _format(value):
    if isinstance(value, float):
        if value.is_integer() and abs(value) < 1e6:
            return str(int(value))
        return f"{value:.4g}"
    return str(value)


def judge(entry, log, returncode, deck_text, corner):
    """Figures and the reasons for a fail, empty when every criterion holds."""
    found = figures(log)
    reasons = problems(log, returncode, entry.tolerated)
    reasons += supplies_applied(deck_text, corner)
    worst_of = {}
    for rule in entry.rules:
        names = sorted(name for name in found if fnmatch.fnmatchcase(name, rule.figure))
        if len(names) < rule.count:
            reasons.append(f"{rule.figure}: {len(names)} figures printed, {rule.count} expected")
            if not names:
                continue
        worst = None
        for name in names:
            value = found[name]
            if not isinstance(value, float) or not math.isfinite(value):
                reasons.append(f"{name} unreadable ({value!r})")
                continue
            if rule.low is not None and value < rule.low:
                reasons.append(f"{name} = {_format(value)} below {_format(float(rule.low))} ({rule.source})")
            if rule.high is not None and value > rule.high:
                reasons.append(f"{name} = {_format(value)} above {_format(float(rule.high))} ({rule.source})")
            margin = min(value - rule.low if rule.low is not None else math.inf,
                         rule.high - value if rule.high is not None else math.inf)
            if worst is None or margin < worst[0]:
                worst = (margin, name, value)
        if worst:
            worst_of[rule.figure] = worst
    shown = {}
    for key in entry.key:
        if key in worst_of:
            _, name, value = worst_of[key]
            count = sum(fnmatch.fnmatchcase(other, key) for other in found)
            shown[name if count == 1 else f"{name} (worst of {count})"] = value
    return shown, reasons


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(entry, crossing, base):
    """Run one bench at one crossing and judge it."""
    deck = ROOT / "benches" / f"{entry.name}.sp"
    folder = base / crossing / entry.name
    try:
        path = spice.prepare(deck, folder, crossing)
    except OSError as error:
        return Result(entry.name, crossing, {}, (f"bench not prepared: {error}",), 0.0, 0.0, {}, True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"returncode": process.returncode, "cpu_s": usage.ru_utime + usage.ru_stime,
              "wall_s": time.monotonic() - start, "started": started, "revision": revision()}
    (folder / "run.json").write_text(json.dumps(record) + "\n")
    return read(entry, crossing, base)


def read(entry, crossing, base):
    """Judge a finished run from its folder."""
    folder = base / crossing / entry.name
    corner = {**spice.crossed(), **spice.corners()}[crossing]
    try:
        record = json.loads((folder / "run.json").read_text())
        log = (folder / "run.log").read_text(errors="replace")
        deck = (folder / f"{entry.name}.sp").read_text()
    except (OSError, ValueError) as error:
        return Result(entry.name, crossing, {}, (f"no finished run: {error}",), 0.0, 0.0, {}, True)
    shown, reasons = judge(entry, log, record["returncode"], deck, corner)
    stopped = bool(record["returncode"] or STOPS.search(log))
    return Result(entry.name, crossing, shown, tuple(reasons), record["cpu_s"], record["wall_s"],
                  judged(entry, log), stopped, record.get("started", "an unknown time"),
                  record.get("revision", "an unknown revision"))


def sweep(entries, crossings, jobs, base, again=False):
    base.mkdir(parents=True, exist_ok=True)
    pairs = [(entry, crossing) for entry in entries for crossing in crossings]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(read if again else simulate, entry, crossing, base) for entry, crossing in pairs]
        for future in futures:
            result = future.result()
            verdict = "pass" if result.passed else "FAIL"
            print(f"{result.bench:18s} {result.crossing:16s} {verdict:4s} {result.cpu_s:7.0f} s  "
                  + "; ".join(result.reasons), flush=True)
            yield result


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def result_table(results):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 14 38 8 26", "",
             "   * - bench", "     - corner", "     - key figures", "     - verdict", "     - reason"]
    for result in results:
        shown = ", ".join(f"{name} {_format(value)}" for name, value in result.figures.items()) or "none"
        reason = "; ".join(result.reasons)
        lines += [f"   * - {result.bench}", f"     - {result.crossing}", f"     - {shown}",
                  f"     - {'pass' if result.passed else 'fail'}", f"     - {reason}".rstrip()]
    return lines


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "assemblies"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {commit}" + (" with uncommitted changes to cells or benches" if dirty else "")


def generated(results, cpu_s, wall_s, jobs, again=False):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = sum(not result.passed for result in results)
    if again:
        starts = sorted({result.started for result in results})
        revisions = " and ".join(sorted({result.revision for result in results}))
        when = f"at {starts[0]}" if len(starts) == 1 else f"from {starts[0]} to {starts[-1]}"
        how = (f"was judged again on {stamp} by ``python3 -m hurdlerx.crossed --again``, with the current "
               f"criteria, from the logs of runs of ``make crossed`` started {when} on {revisions}. "
               f"It holds {len(results)} runs, {failed} of them failed, which took {cpu_s:.0f} CPU seconds "
               "in ngspice.")
    else:
        how = (f"was written by ``make crossed`` (``python3 -m hurdlerx.crossed``) on {stamp}, from {revision()}. "
               f"It holds {len(results)} runs, {failed} of them failed, with {cpu_s:.0f} CPU seconds in ngspice "
               f"and {wall_s:.0f} s of wall time at {jobs} runs at once on {os.cpu_count()} cores "
               f"({platform.machine()}).")
    text = f"The table below {how} Every figure comes from schematics with estimated wire loads."
    lines = [BEGIN, "", *textwrap.wrap(text, 76, break_on_hyphens=False), ""]
    lines += result_table(results)
    return lines + ["", END]


def write_doc(path, lines):
    text = path.read_text()
    head, begin, rest = text.partition(BEGIN)
    _, end, tail = rest.partition(END)
    if not begin or not end:
        raise SystemExit(f"crossed: {path} lacks the markers of the generated table")
    path.write_text(head + "\n".join(lines) + tail)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossed corners.")
    parser.add_argument("--bench", nargs="+", choices=[entry.name for entry in BENCHES])
    parser.add_argument("--corner", nargs="+", choices=sorted(spice.crossed()) + sorted(spice.corners()))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--doc", action="store_true", help="write the table into doc/corners.rst")
    parser.add_argument("--figures", action="store_true", help="print the figures as name = number")
    parser.add_argument("--again", action="store_true", help="judge the logs of the last run without simulating")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 4:
        parser.error("at most 4 runs at once")
    entries = [bench(name) for name in arguments.bench] if arguments.bench else list(BENCHES)
    crossings = arguments.corner or ["tt", *spice.crossed()]
    base = arguments.dir or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "crossed"))

    start = time.monotonic()
    results = list(sweep(entries, crossings, arguments.jobs, base, arguments.again))
    wall = time.monotonic() - start
    cpu = sum(result.cpu_s for result in results)
    order = {crossing: index for index, crossing in enumerate(crossings)}
    results.sort(key=lambda result: ([entry.name for entry in entries].index(result.bench), order[result.crossing]))

    table = generated(results, cpu, wall, arguments.jobs, arguments.again)
    (base / "table.rst").write_text("\n".join(table) + "\n")
    if arguments.doc:
        write_doc(DOC, table)
    if arguments.figures:
        for result in results:
            for name, value in result.values.items():
                if isinstance(value, float) and math.isfinite(value):
                    print(f"{result.crossing}_{name} = {value}")
            print(f"{result.crossing}_{result.bench}_failures = {len(result.reasons)}")
    print(f"runs = {len(results)}")
    print(f"failed = {sum(not result.passed for result in results)}")
    print(f"cpu_s = {cpu:.0f}")
    if not arguments.again:
        print(f"wall_s = {wall:.0f}")
    for name, reason in NOT_RUN.items():
        print(f"not run: {name}, {reason}")
    # A goal bench judges its figures in sign-off, so only a stopped run fails it here.
    if arguments.figures:
        return 1 if any(result.stopped for result in results) else 0
    return 1 if any(not result.passed for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
