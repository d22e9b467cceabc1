# ==============================================================================
# spice.py    ngspice runs at a corner of the specification
# ==============================================================================
"""Corner headers and batch ngspice runs for design benches outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hurdlerx.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# Process sections crossed against each other at the ends of the supply and
# temperature ranges. They run from make crossed only and are never corners
# of the sign-off configuration, because every row without a corner list
# would then run there too.
CROSSED = (
    # name               process  res    cap    hbt    vdd   vcc    temp
    ("slow_cold_split",  "ss",    "wcs", "wcs", "wcs", 1.14, 2.625, -20),
    ("fast_hot_low",     "ff",    "bcs", "bcs", "bcs", 1.14, 2.375, 110),
    ("passives_slow",    "ff",    "wcs", "wcs", "bcs", 1.26, 2.625, -20),
    ("passives_fast",    "ss",    "bcs", "bcs", "wcs", 1.14, 2.375, 110),
)


def crossed():
    keys = ("name", "process", "res", "cap", "hbt", "vdd", "vcc", "temp")
    table = {}
    for row in CROSSED:
        corner = dict(zip(keys, row))
        corner["params"] = {"vcc": corner.pop("vcc")}
        table[corner["name"]] = corner
    return table


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(name, seed=None):
    corner = {**crossed(), **corners()}[name]
    folder = Path(os.environ["PDK_ROOT"], MODELS)
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = [
        ("MOSlv", f"mos_{process}{end}"),
        ("MOShv", f"mos_{process}{end}"),
        ("RES", f"res_{corner.get('res', 'typ')}{end}"),
        ("CAP", f"cap_{corner.get('cap', 'typ')}{end}"),
        ("HBT", f"hbt_{corner.get('hbt', 'typ')}{end}"),
        ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {folder}/corner{kind}.lib {section}" for kind, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def absolute_includes(text, base):
    def fix(match):
        name = match[2]
        for place in (base / name, ROOT / name):
            if place.exists():
                return f"{match[1]}{place.resolve()}"
        return match[0]

    return re.sub(r"(?im)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?", fix, text)


def prepare(deck, folder, corner, seed=None):
    """Write the corner's header and the deck, with its includes made absolute, into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "header.spice").write_text(header(corner, seed))
    lines = deck.read_text().split("\n")
    body = absolute_includes("\n".join(lines[1:]), deck.parent)
    (folder / deck.name).write_text(f"{lines[0]}\n.include {folder.resolve()}/header.spice\n{body}")
    return folder / deck.name


# ------------------------------------------------------------------------------
# Batch runs with their own CPU
# ------------------------------------------------------------------------------
# CPU seconds of every batch run of this process by deck name, for the
# benches' profile. Each child is reaped with wait4, so the figure is its
# own even while other runs go on beside it.
CPU = {}


def batch(arguments, folder, name, env=None):
    """Output, exit code and CPU seconds of ngspice -b with arguments in folder; the CPU is kept in CPU under name."""
    folder = Path(folder)
    out, err = folder / f".{name}.out", folder / f".{name}.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", *arguments], cwd=folder, stdout=stdout, stderr=stderr,
                                   env=env or os.environ)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = out.read_text(errors="replace") + err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    CPU[name] = CPU.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    return log, process.returncode, usage.ru_utime + usage.ru_stime


def run(path, folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", log)
    return log, bool(failed)


def main():
    parser = argparse.ArgumentParser(description="Run an ngspice deck at a corner of the specification.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", choices=sorted(corners()) + sorted(crossed()))
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--seed", type=int)
    arguments = parser.parse_args()
    folder = arguments.dir or ROOT / "build" / "runs" / f"{arguments.deck.stem}_{arguments.corner}"
    log, failed = run(prepare(arguments.deck, folder, arguments.corner, arguments.seed), folder)
    print(log)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
