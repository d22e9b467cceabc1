# ==============================================================================
# datasheet.py    generated results of the datasheet
# ==============================================================================
"""Results by corner, power and open items of a sign-off run, written as reStructuredText."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

from hurdlerx.lane import BLOCKS, OTHER_BRANCHES, SETTLE

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hurdlerx.limits.toml"
CONFIG = ROOT / "signoff" / "hurdlerx.toml"
PENDING = ROOT / "signoff" / "pending"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "FAIL")
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?$")
FIGURE = re.compile(r"^(\w+) = (.*)$")
STRETCH = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)\b")
STATUS = {"pass": "met", "fail": "missed", "error": "no value"}
TOLERANCE = 1e-4
TYPICAL = "tt"

# netlist column of values.csv, as the datasheet names it
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted",
            "model": "model", "configured": None}

# ------------------------------------------------------------------------------
# Power groups of the lane bench
# ------------------------------------------------------------------------------
# The lane runs one transistor CMOS branch and seventeen input stages as loads
# (fifteen data branches and two error branches). Its energy figure drops the
# loads and counts the branch eighteen times.
POWER_CORNER = "tt"
ENERGY_ROW = "energy"
BIT_RATE = 32e9
RAILS = ("vcc", "vdd")

GROUPS = {
    "bias":       "bias (reference current and vbt)",
    "term":       "rx_pad x2, rx_term, input_short",
    "ctle_hf":    "ctle_hf",
    "ctle_lf":    "ctle_lf",
    "ctle":       "CTLE code inputs",
    "clock":      "clk_in, clk_tree",
    "slicer":     "slicer x6 with thr_dac",
    "decoder":    "gray_dec x2",
    "divider":    "div2 x3",
    "demux":      "demux4 x4",
    "branch":     "cml2cmos and des8, one branch",
    "cmos_clock": "clk_buf, clock cml2cmos, cmos_div",
    "loads":      "seventeen branch input stages and clock pins",
    "pi":         "pi_core and the Q clk_in",
    "error":      "error slicer x2 with thr_dac, demux2 x4",
}

# ------------------------------------------------------------------------------
# Figures printed at every corner
# ------------------------------------------------------------------------------
# bench, figure, label, unit, source (None: the lane's netlist at that corner)
PRINTED = (
    ("lane",  "eye_height_mv",       "worst eye height at ts, CTLE output", "mV",     None),
    ("lane",  "eye_width_ui",        "worst eye width, CTLE output",        "UI",     None),
    ("lane",  "bits",                "bits compared at the CML outputs",    "bits",   None),
    ("lane",  "energy_pj_per_bit",   "energy per bit, both supplies",       "pJ/bit", None),
    ("lane",  "trained_hf",          "CTLE HF code trained for the lane",   "",       "model"),
    ("lane",  "trained_lf",          "CTLE LF code trained for the lane",   "",       "model"),
    ("model", "training_us",         "time from reset to lock",             "us",     "model"),
    ("model", "com_db",              "COM from the budget",                 "dB",     "model"),
    ("model", "raw_ber",             "raw BER estimate",                    "",       "model"),
)


class DatasheetError(Exception):
    pass


class Spec(NamedTuple):
    name: str
    bench: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    samples: int
    stretch: bool


class Value(NamedTuple):
    sample: int | None
    value: float
    unit: str
    netlist: str


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror or error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_limits(path):
    """Corners in order and the spec rows of a limits file."""
    data = read_toml(path)
    corners = tuple(entry["name"] for entry in data.get("corner", []))
    if TYPICAL not in corners or not data.get("spec"):
        raise DatasheetError(f"{path}: no {TYPICAL} corner or no spec rows")
    return corners, spec_rows(path, data["spec"], corners)


def spec_rows(path, entries, corners):
    """Spec rows of a limits file or of the sign-off configuration."""
    specs = []
    for entry in entries:
        # mismatch samples run at the typical corner unless the row names its corners
        default = (TYPICAL,) if entry.get("samples") else corners
        try:
            bench = entry["figure"].split(".")[0]
            specs.append(Spec(entry["name"], bench, entry["about"], entry.get("unit", ""), entry.get("min"),
                              entry.get("max"), tuple(entry.get("corners", default)), entry.get("samples", 0),
                              entry.get("stretch", False)))
        except KeyError as error:
            raise DatasheetError(f"{path}: a spec row lacks {error}") from None
    return specs


def read_project_rows(path, corners):
    """The project's own spec rows, which the sign-off configuration adds to the locked limits."""
    return spec_rows(path, read_toml(path).get("spec", []), corners)


def read_values(path):
    """values.csv as {(row, corner): [Value, ...]}."""
    lines = read_text(path).splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = {}
    for index, fields in enumerate(rows[1:], start=2):
        where = f"{path}:{index}"
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields where {len(COLUMNS)} are expected")
        row, place, text, unit, netlist = fields
        match = WHERE.match(place)
        if not row or not match:
            raise DatasheetError(f"{where}: cannot read row {row!r} at {place!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist {netlist!r}")
        sample = int(match.group(2)) if match.group(2) else None
        values.setdefault((row, match.group(1)), []).append(Value(sample, number(text, where), unit, netlist))
    return values


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    try:
        verdict, figures, check = report["verdict"], report["figures"], report["checks"]["spec"]
        items = {item["name"]: item["status"] for item in check["items"]}
        notes = check["notes"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} in the report") from None
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {verdict}, not a whole sign-off run")
    stretch = {}
    for note in notes:
        match = STRETCH.match(note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return {"name": report.get("name", ""), "verdict": verdict, "figures": figures, "items": items,
            "stretch": stretch}


def read_figures(path):
    """Printed figures of a bench log as {name: text}; progress lines are left out."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2).strip())
    return figures


def figure(figures, name, path):
    found = figures.get(name)
    if not found:
        raise DatasheetError(f"{path}: no figure {name}")
    if len(set(found)) > 1:
        raise DatasheetError(f"{path}: {name} is printed with different values")
    return number(found[0], f"{path}: {name}")


def read_pending(path):
    """Rows of the pending list as [(key, reason)]."""
    rows = []
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        reason = reason.strip()
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path}:{index}: row {key} has no reason of three words or more")
        rows.append((key, reason))
    return rows


def pending_row(pending, name, row):
    for key, _ in pending:
        parts = key.split(":")
        if len(parts) in (2, 3) and fnmatch.fnmatchcase(name, parts[0]) and parts[1] == "spec":
            if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
                return True
    return False


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def shown(value, unit=""):
    if value == int(value) and abs(value) < 1e7:
        text = str(int(value))
    elif abs(value) < 1e-3:
        text = f"{value:.2e}"
    else:
        text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def limit_text(spec):
    parts = []
    if spec.low is not None:
        parts.append(f"at least {shown(spec.low, spec.unit)}")
    if spec.high is not None:
        parts.append(f"at most {shown(spec.high, spec.unit)}")
    text = " and ".join(parts) or "reported"
    return f"{text} (stretch)" if spec.stretch else text


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def paragraph(text):
    return textwrap.wrap(text, 76, break_on_hyphens=False)


# ------------------------------------------------------------------------------
# Results by corner
# ------------------------------------------------------------------------------

def worst(spec, values):
    """The value that binds the row: lowest against a minimum, else highest."""
    if spec.low is not None and spec.high is None:
        return min(values)
    return max(values)


DRAWN = re.compile(r"^\* (\w+), extracted by Magic$", re.M)


def drawn_cells(run, bench):
    """Cells that the bench's runs simulate from an extraction, as named in their cells.spice."""
    cells = set()
    for path in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        cells.update(DRAWN.findall(read_text(path)))
    return cells


def circuit_text(netlists, drawn):
    """The netlist column's words, with the cells that a schematic run takes from their layout."""
    circuit = " and ".join(sorted({NETLISTS[netlist] for netlist in netlists if NETLISTS[netlist]}))
    if circuit == "schematic" and drawn:
        return f"schematic, {', '.join(sorted(drawn))} extracted"
    return circuit


def source(spec, netlists, drawn=frozenset()):
    circuit = circuit_text(netlists, drawn)
    if spec.bench == "logic":
        return "model"
    if spec.bench == "flow":
        return "routed layout"
    if spec.bench == "model":
        return f"model ({circuit} blocks)" if circuit else "model"
    if spec.name == "model_agreement":
        return f"model against {circuit}"
    if not circuit:
        raise DatasheetError(f"row {spec.name} names no netlist")
    return circuit


def status(spec, report, pending):
    if spec.stretch:
        found = report["stretch"].get(spec.name)
        if found is None:
            raise DatasheetError(f"report: no outcome of stretch row {spec.name}")
        text = f"{found} (stretch)"
    else:
        found = report["items"].get(spec.name)
        if found not in STATUS:
            raise DatasheetError(f"report: no outcome of row {spec.name}")
        text = STATUS[found]
    return f"{text}, pending" if pending else text


def corner_rows(corners, specs, values, report, pending, run):
    known = {spec.name for spec in specs}
    for row, _ in values:
        if row not in known:
            raise DatasheetError(f"values.csv: row {row} is not in the limits")
    rows = []
    for spec in specs:
        is_pending = pending_row(pending, report["name"], spec.name)
        cells, found, netlists = [], [], set()
        for corner in corners:
            entries = values.get((spec.name, corner), [])
            if corner not in spec.corners:
                if entries:
                    raise DatasheetError(f"values.csv: row {spec.name} at {corner}, where it is not judged")
                cells.append("")
                continue
            expected = spec.samples or 1
            if len(entries) != expected or (spec.samples and sorted(entry.sample for entry in entries)
                                            != list(range(1, expected + 1))):
                if is_pending:
                    cells.append("open")
                    continue
                # A stretch row gates nothing, so the run may leave it unmeasured and say so.
                if spec.stretch and report["stretch"].get(spec.name) == "not measured":
                    cells.append("not measured")
                    continue
                raise DatasheetError(f"values.csv: row {spec.name} has {len(entries)} of {expected} values "
                                     f"at {corner} and is not pending")
            for entry in entries:
                if entry.unit != spec.unit:
                    raise DatasheetError(f"values.csv: row {spec.name} in {entry.unit!r}, not {spec.unit!r}")
                netlists.add(entry.netlist)
            value = worst(spec, [entry.value for entry in entries])
            found.append(value)
            text = shown(value)
            cells.append(f"{text}, worst of {expected}" if spec.samples else text)
        # A row with no limit has no worst value, and the report gives one of its values.
        if found and (spec.low is not None or spec.high is not None):
            printed = report["figures"].get(f"spec.{spec.name}")
            value = worst(spec, found)
            if printed is None or not math.isclose(value, printed, rel_tol=TOLERANCE, abs_tol=1e-30):
                raise DatasheetError(f"row {spec.name}: worst {value} against {printed} in the report")
        row_source = source(spec, netlists, drawn_cells(run, spec.bench)) if found else ""
        unit = f" ({spec.unit})" if spec.unit else ""
        rows.append([f"{spec.about}{unit}", *cells, limit_text(spec), row_source,
                     status(spec, report, is_pending)])
    return rows


def printed_rows(run, corners, values):
    rows, logs = [], {}
    for bench, name, label, unit, kind in PRINTED:
        cells = []
        for corner in corners:
            path = Path(run) / "spec" / bench / corner / "command.log"
            if path not in logs:
                logs[path] = read_figures(path)
            cells.append(shown(figure(logs[path], name, path)))
        if kind is None:
            netlists = {entry.netlist for corner in corners for entry in values.get(("lane_errors", corner), [])}
            if not netlists:
                raise DatasheetError("values.csv: no lane_errors row names the lane's netlist")
            kind = circuit_text(netlists, drawn_cells(run, bench))
        rows.append([f"{label} ({unit})" if unit else label, *cells, kind])
    return rows


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power_rows(run):
    path = Path(run) / "spec" / "lane" / POWER_CORNER / "command.log"
    figures = read_figures(path)
    names = {name[len("power_"):-len("_mw")] for name in figures
             if name.startswith("power_") and name.endswith("_mw")} - {"total"}
    if names != set(BLOCKS) or set(GROUPS) != set(BLOCKS):
        raise DatasheetError(f"{path}: power groups {sorted(names)} against {sorted(BLOCKS)}")
    power = {block: figure(figures, f"power_{block}_mw", path) for block in BLOCKS}
    counted = figure(figures, "power_total_mw", path)
    energy = figure(figures, "energy_pj_per_bit", path)
    expected = sum(power.values()) - power["loads"] + OTHER_BRANCHES * power["branch"]
    if not math.isclose(counted, expected, rel_tol=TOLERANCE):
        raise DatasheetError(f"{path}: power_total_mw {counted} against {expected:.6g} from the groups")
    if not math.isclose(energy, counted * 1e-3 / BIT_RATE * 1e12, rel_tol=TOLERANCE):
        raise DatasheetError(f"{path}: energy_pj_per_bit {energy} against {counted} mW")
    rows = []
    for block in BLOCKS:
        rails = {rail: figure(figures, f"rail_{block}_{rail}_mw", path) for rail in BLOCKS[block]}
        if not math.isclose(sum(rails.values()), power[block], rel_tol=TOLERANCE, abs_tol=1e-3):
            raise DatasheetError(f"{path}: the supplies of {block} add up to {sum(rails.values()):.6g} mW, "
                                 f"not {power[block]}")
        cells = [f"{rails[rail]:.1f}" if rail in rails else "" for rail in RAILS]
        rows.append([block, GROUPS[block], *cells, f"{power[block]:.1f}"])
    return rows, counted, energy, power


def same_run(values, energy, run):
    """Netlist of the energy row, which must match the lane log's energy, so both come from one run."""
    entries = values.get((ENERGY_ROW, POWER_CORNER), [])
    if len(entries) != 1 or not math.isclose(entries[0].value, energy, rel_tol=TOLERANCE):
        raise DatasheetError(f"values.csv: row {ENERGY_ROW} at {POWER_CORNER} does not match the lane log's "
                             f"{energy} pJ/bit")
    if NETLISTS[entries[0].netlist] not in ("schematic", "extracted"):
        raise DatasheetError(f"values.csv: row {ENERGY_ROW} names no circuit netlist")
    return circuit_text({entries[0].netlist}, drawn_cells(run, "lane"))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def results(run, shown_run, limits=LIMITS, pending_path=PENDING, shown_output="doc/results.rst", config=CONFIG):
    run = Path(run)
    corners, specs = read_limits(limits)
    specs += read_project_rows(config, corners)
    values = read_values(run / "spec" / "values.csv")
    report_path = run / "report.json"
    report = read_report(report_path)
    pending = read_pending(pending_path)
    table = corner_rows(corners, specs, values, report, pending, run)
    printed = printed_rows(run, corners, values)
    power, counted, energy, groups = power_rows(run)
    netlist = same_run(values, energy, run)
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = f"python3 -m hurdlerx.datasheet {shown_run} {shown_output}"

    lines = [f".. Generated by ``{command}`` from the sign-off run in {shown_run} (report of {stamp}, "
             f"verdict {report['verdict']}). Not edited by hand.", "", ".. part: corners", ""]
    lines += paragraph(
        f"The rows below are those of the sign-off run in ``{shown_run}``, whose report was written on {stamp} "
        f"with the verdict {report['verdict']}. Each cell holds the figure that the row is judged on at that "
        "corner, and a blank cell means that the row is not judged there. The last columns give where each "
        "figure comes from and the outcome that the sign-off run reports.")
    lines.append("")
    lines += list_table([30, 8, 8, 8, 8, 12, 12, 10], ["row", *corners, "limit", "from", "outcome"], table)
    lines += ["", ".. part: printed", ""]
    lines += paragraph(
        "The figures below are printed by the lane and model benches of the same run at every corner, "
        "including the corners at which no row judges them.")
    lines.append("")
    lines += list_table([34, 10, 10, 10, 10, 14], ["figure", *corners, "from"], printed)
    lines += ["", ".. part: power", ""]
    lines += paragraph(
        f"The power of each block group at {POWER_CORNER}, from the lane bench of the same run ({netlist}, "
        f"averaged over the PRBS run from {SETTLE * 1e9:g} ns on), is given below from each supply, vcc for "
        "the npn13G2 CML and vdd for the CMOS.")
    lines.append("")
    lines += list_table([12, 40, 10, 10, 10], ["group", "blocks", "vcc mW", "vdd mW", "total mW"], power)
    lines.append("")
    lines += paragraph(
        f"The energy figure counts {counted:.1f} mW. It holds every group above except the load branches "
        "(fifteen of the data and two of the error path), in whose place the one CMOS branch on transistors "
        f"({groups['branch']:.1f} mW) is counted {OTHER_BRANCHES + 1} times. At {BIT_RATE / 1e9:.0f} Gb/s "
        f"this gives {energy:.2f} pJ/bit.")
    lines += ["", ".. part: open", ""]
    lines += paragraph(
        "The open items below are the rows of ``signoff/pending`` when this file was generated. A key of the "
        "form NAME:CHECK:ITEM is a sign-off row that may fail, and a key without a colon is a part of the "
        "specification or a design case that is still open.")
    lines.append("")
    lines += list_table([24, 76], ["item", "reason"], [[f"``{key}``", reason] for key, reason in pending])
    lines += ["", ".. part: end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated results of the datasheet from a sign-off run.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/hurdlerx")
    parser.add_argument("output", type=Path, help="reStructuredText to write, such as doc/results.rst")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration with the project's own rows")
    arguments = parser.parse_args(argv)
    try:
        text = results(arguments.run, arguments.run, arguments.limits, arguments.pending, arguments.output,
                       arguments.config)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
