# ==============================================================================
# training.py    RTL training on the real-number model
# ==============================================================================
"""Train hurdlerx_logic on rx_model in Verilator and read back its codes."""

import subprocess
from pathlib import Path

from hurdlerx import rxmodel

ROOT    = Path(__file__).resolve().parent.parent
TOP     = "training_tb"
OFFSETS = ("lane", "mismatch")
SLICERS = 6

STATES = {
    0:  "START",
    1:  "TRIM",
    2:  "SYNC",
    3:  "SEARCH",
    4:  "APPLY",
    5:  "LOCKED",
    8:  "TIMEOUT_TRIM",
    9:  "TIMEOUT_SEARCH",
    10: "TIMEOUT_STEPS",
    11: "ERROR_NO_EYE",
    12: "ERROR_NO_SYNC",
    13: "ERROR_NO_DATA",
    14: "ERROR_WORD_CLOCK",
}

SCALARS = ("identity", "locked", "error", "state", "synced", "rotation", "error_slicer",
           "timeout_state", "error_flags", "lock_cycles", "steps", "hf", "lf", "kept_width",
           "relocks", "soak_symbols", "soak_errors")
SLICER_FIELDS  = ("trim", "thr", "low", "high", "low_full", "high_full")
NOMINAL_FIELDS = ("low", "high", "open")
TRACE_COLUMNS  = ("step", "state", "ctle", "slicer", "threshold", "count", "expected", "order")


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def sources():
    """The harness top and every RTL module, top first."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FileNotFoundError(f"no RTL in {ROOT / 'rtl'}")
    return [ROOT / "tb" / f"{TOP}.sv"] + rtl


def build(folder):
    """Build the Verilator harness of hurdlerx_logic and rx_model in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = Path(rxmodel.build(folder, [str(path) for path in sources()], TOP))
    if not binary.is_file():
        raise RuntimeError(f"the harness build left no binary at {binary}")
    return binary


def run(binary, params, folder, offsets="lane", seed=1, noise=True, limit_us=2000,
        soak_words=4096, rotation=0, zero_word=0, stuck_toggle=False, restarts=0, name="training"):
    """Run a built harness once and return its parsed result with the trace path."""
    params = Path(params).resolve()
    if not params.is_file():
        raise FileNotFoundError(f"parameter file {params} not found")
    if offsets not in OFFSETS:
        raise ValueError(f"offsets must be one of {OFFSETS}, got {offsets!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{name}_result.txt"
    trace = folder / f"{name}_trace.txt"
    log = folder / f"{name}.log"
    for path in (result, trace):
        path.unlink(missing_ok=True)

    command = [str(binary), f"+params={params}", f"+offsets={offsets}", f"+seed={int(seed)}",
               f"+noise={1 if noise else 0}", f"+result={result}", f"+trace={trace}",
               f"+limit_us={int(limit_us)}", f"+soak_words={int(soak_words)}",
               f"+rotation={int(rotation)}", f"+zero_word={int(zero_word)}",
               f"+stuck_toggle={1 if stuck_toggle else 0}", f"+restarts={int(restarts)}"]
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise RuntimeError(f"harness run failed ({completed.returncode}), see {log}:\n"
                           f"{(completed.stdout + completed.stderr)[-2000:]}")
    values = read_result(result)
    values["trace"] = str(trace)
    return values


# ------------------------------------------------------------------------------
# Result and trace files
# ------------------------------------------------------------------------------

def read_result(path):
    """Parse a harness result file; a missing, extra or garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"harness result {path} not found")
    values = {}
    slicers = {}
    nominal = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "training_ns" and len(words) == 2:
                values["training_ns"] = float(words[1])
            elif words[0] in SCALARS and len(words) == 2:
                values[words[0]] = int(words[1])
            elif words[0] == "slicer" and len(words) == 2 + 2 * len(SLICER_FIELDS):
                slicers[int(words[1])] = _fields(words[2:], SLICER_FIELDS)
            elif words[0] == "nominal" and len(words) == 2 + 2 * len(NOMINAL_FIELDS):
                nominal[int(words[1])] = _fields(words[2:], NOMINAL_FIELDS)
            else:
                raise ValueError("unknown record")
        except ValueError as problem:
            raise ValueError(f"{path}:{number}: cannot read {line!r} ({problem})") from None
    missing = [key for key in SCALARS + ("training_ns",) if key not in values]
    if missing or sorted(slicers) != list(range(SLICERS)) or sorted(nominal) != list(range(SLICERS)):
        raise ValueError(f"{path}: incomplete result (missing {missing}, slicers {sorted(slicers)}, "
                         f"nominal {sorted(nominal)})")
    if values["state"] not in STATES:
        raise ValueError(f"{path}: unknown state code {values['state']}")
    values["slicers"] = [slicers[index] for index in range(SLICERS)]
    values["nominal"] = [nominal[index] for index in range(SLICERS)]
    return values


def _fields(words, names):
    if [words[index] for index in range(0, len(words), 2)] != list(names):
        raise ValueError(f"fields {words[0::2]} are not {list(names)}")
    return {name: int(value) for name, value in zip(names, words[1::2])}


def read_trace(path):
    """Rows of a trace file as dicts of TRACE_COLUMNS."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(TRACE_COLUMNS)} columns in {line!r}")
        rows.append(dict(zip(TRACE_COLUMNS, (int(word) for word in words))))
    return rows


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def summary(values):
    """The training figures of a run, in the form that the model bench reads."""
    locked = values["locked"] == 1 and STATES[values["state"]] == "LOCKED"
    return {
        "locked":       locked,
        "training_us":  values["training_ns"] / 1000.0 if locked else None,
        "hf":           values["hf"],
        "lf":           values["lf"],
        "thr":          [slicer["thr"] for slicer in values["slicers"]],
        "trims":        [slicer["trim"] for slicer in values["slicers"]],
        "error_state":  None if locked else STATES[values["state"]],
        "error_slicer": None if locked else values["error_slicer"],
        "steps":        values["steps"],
        "trace":        values["trace"],
    }


def train(params, folder, offsets="lane", seed=1):
    """Train the RTL from reset on the model at params; the harness is built in folder."""
    if not Path(params).is_file():
        raise FileNotFoundError(f"parameter file {params} not found")
    if offsets not in OFFSETS:
        raise ValueError(f"offsets must be one of {OFFSETS}, got {offsets!r}")
    folder = Path(folder)
    binary = build(folder / "harness")
    return summary(run(binary, params, folder, offsets=offsets, seed=seed))
