# ==============================================================================
# rxmodel.py    build and run the SystemVerilog lane model
# ==============================================================================
"""Verilator builds of rx_model, its pulse and codeword runs, and eyes by superposition."""

import hashlib
import shutil
import subprocess
from pathlib import Path

import numpy as np

from hurdlerx import characterise, eye, prbs, threads
from hurdlerx import pulse as pulse_rule

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
MODEL_FILES = [MODEL / name for name in (
    "model_params.sv", "lti_sections.sv", "channel.sv", "ctle.sv", "tx_prbs7.sv",
    "pulse_model.sv", "slicer.sv", "gray_demux.sv", "rx_model.sv")]
BENCH = MODEL / "model_bench.sv"

UI               = 62.5e-12
FINE             = 250           # pulse points per UI
FOOT             = 0.002         # of the peak, for h(ts - T) = 0
CODEWORD_SYMBOLS = 2720          # RS(544,514), 5440 bits
LONG_KEYS        = ("symbols", "symbol_errors", "bit_errors", "codewords",
                    "rs_symbol_errors", "worst_codeword_symbol_errors")

# Loops are not unrolled, because the word loops of the model hold long tap
# sums and unrolled copies of them take minutes to compile. The C++ is
# compiled at -O1, and its run-once code and the Verilator runtime at -O0,
# which saves about a fifth of each build for a few seconds of run time. The
# output is not split, so the training harness compiles as one file: split
# into eleven, each of them parsed the headers again, and the build took 44
# CPU s against 24.
VERILATOR_FLAGS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--unroll-count", "4", "-O3", "--output-split", "0",
                   "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_SLOW=-O0", "-MAKEFLAGS", "OPT_GLOBAL=-O0"]

# The Verilator runtime takes about 10 CPU s to compile. A second build of the
# same flags in one run takes these objects from the first. make is told to
# keep them as they are, because Verilator's makefile remakes them whenever
# the freshly written V<top>.mk is newer.
RUNTIME = ("verilated", "verilated_timing", "verilated_threads")


class ModelError(RuntimeError):
    """A build or run of the model that failed."""


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def verilator():
    path = shutil.which("verilator") or "/usr/local/bin/verilator"
    if not Path(path).exists():
        raise ModelError("verilator is not installed")
    return path


def build(folder, top_files=(BENCH,), top="model_bench", runtime=None):
    """Verilator binary of the model files plus top_files with top as its top module, built in folder.

    The build is skipped when the sources, the top and the flags are unchanged.
    runtime is the folder of an earlier build with the same flags, whose
    compiled Verilator runtime is taken over.
    """
    folder = Path(folder).resolve()
    sources = []
    for path in [*MODEL_FILES, *map(Path, top_files)]:
        path = path.resolve()
        if not path.is_file():
            raise ModelError(f"missing source {path}")
        if path not in sources:
            sources.append(path)
    objects = folder / "obj"
    binary = objects / f"V{top}"
    command = [verilator(), *VERILATOR_FLAGS, "--build-jobs", str(threads()),
               "--top-module", top, "-Mdir", str(objects), *map(str, sources)]

    # the runtime's make flags leave the binary as it is, so they stay out of the stamp
    digest = hashlib.sha256(" ".join(command).encode())
    for path in sources:
        digest.update(path.read_bytes())
    stamp = folder / f"{top}.stamp"
    if binary.exists() and stamp.exists() and stamp.read_text() == digest.hexdigest():
        return binary

    objects.mkdir(parents=True, exist_ok=True)
    stamp.unlink(missing_ok=True)
    if runtime is not None:
        reuse_runtime(Path(runtime).resolve() / "obj", objects)
        kept = [flag for name in RUNTIME for flag in ("-MAKEFLAGS", f"--old-file={name}.o")]
        command[1:1] = kept
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator build of {top} failed:\n{(result.stdout + result.stderr)[-3000:]}")
    stamp.write_text(digest.hexdigest())
    return binary


def reuse_runtime(source, objects):
    """Copies the runtime objects and their dependency files of the build in source into objects."""
    if not source.is_dir():
        raise ModelError(f"no earlier build in {source} to take the Verilator runtime from")
    for name in RUNTIME:
        for suffix in (".o", ".d"):
            path = source / f"{name}{suffix}"
            if not path.is_file():
                raise ModelError(f"the earlier build in {source} has no {path.name}")
            shutil.copy2(path, objects / path.name)


def run(binary, arguments, folder):
    """Run a built binary with plusargs in folder and return its standard output."""
    result = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed:\n{(result.stdout + result.stderr)[-3000:]}")
    return result.stdout


def _params(params):
    path = Path(params).resolve()
    if not path.is_file():
        raise ModelError(f"missing parameter file {path}")
    return path


def _ctle(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise ValueError(f"ctle code {code!r} outside 0..31")
    return int(code)


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def read_pulse(path):
    """Time, pulse and header of a pulse file of the model (ts, peak, taps)."""
    header, rows = {"tap": {}}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "#":
                if fields[1] == "tap" and len(fields) == 4:
                    header["tap"][int(fields[2])] = float(fields[3])
                elif len(fields) == 3:
                    header[fields[1]] = fields[2] if fields[1] == "corner" else float(fields[2])
                else:
                    raise ValueError
            elif len(fields) == 2:
                rows.append((float(fields[0]), float(fields[1])))
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise ModelError(f"{path} line {number}: cannot read '{line}'") from error
    if len(rows) < 2 * FINE or "ts" not in header:
        raise ModelError(f"{path}: no pulse or no ts")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ModelError(f"{path}: pulse not finite")
    return data[:, 0], data[:, 1], header


def pulse(params, ctle_code, folder):
    """Model pulse (t, h) on the 0.25 ps grid, V at the CTLE output per LEVELS unit."""
    time_axis, response, _ = pulse_with_header(params, ctle_code, folder)
    return time_axis, response


def pulse_with_header(params, ctle_code, folder):
    folder = Path(folder).resolve()
    code = _ctle(ctle_code)
    binary = build(folder)
    output = folder / f"pulse_{code}.txt"
    output.unlink(missing_ok=True)
    run(binary, [f"+params={_params(params)}", "+mode=pulse", f"+ctle={code}", f"+out={output}"], folder)
    return read_pulse(output)


def waveform(params, ctle_code, symbols, folder, per_ui=16):
    """CTLE output (t, v) of the repeated PRBS7 pattern, noise-free, stepped at per_ui points a UI.

    Symbol n is sent at n UI on the same time axis as the pulse, so symbol n
    is sampled at ts + n UI. The step error falls as the square of the step
    (about 1 to 5 % of the peak at 16 points a UI on a pulse that rises in
    one UI), so eyes are taken from the fine pulse with eye_at.
    """
    folder = Path(folder).resolve()
    code = _ctle(ctle_code)
    if not 1 <= int(symbols) <= 1_000_000 or not 1 <= int(per_ui) <= 256:
        raise ValueError(f"symbol count {symbols} or points per UI {per_ui} out of range")
    output = folder / f"wave_{code}.txt"
    output.unlink(missing_ok=True)
    run(build(folder), [f"+params={_params(params)}", "+mode=wave", f"+ctle={code}",
                        f"+symbols={int(symbols)}", f"+per_ui={int(per_ui)}", f"+out={output}"], folder)
    rows = []
    for number, line in enumerate(output.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "#":
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise ModelError(f"{output} line {number}: cannot read '{line}'") from error
    data = np.array(rows)
    points = int(symbols) * int(per_ui) + 1
    if data.shape != (points, 2) or not np.isfinite(data).all():
        raise ModelError(f"{output}: expected {points} finite points")
    return data[:, 0], data[:, 1]


def _uniform_step(time_axis, response):
    time_axis, response = pulse_rule.checked(time_axis, response)
    steps = np.diff(time_axis)
    step = float(np.median(steps))
    if step <= 0 or np.abs(steps - step).max() > 1e-6 * step:
        raise ValueError("pulse grid is not uniform and rising")
    return time_axis, response, step


def sampling_time(time_axis, response, fraction=FOOT):
    """ts by the rule h(ts - T) = 0: one UI after the interpolated crossing of fraction of the peak."""
    time_axis, response, _ = _uniform_step(time_axis, response)
    return pulse_rule.sampling_time(time_axis, response, fraction, UI)


# ------------------------------------------------------------------------------
# Pulse of the parameter file in closed form
# ------------------------------------------------------------------------------

def _rational_at(s, poles, residues, direct):
    total = np.full(np.shape(s), direct, dtype=complex)
    for pole, residue in zip(poles, residues):
        total = total + residue / (s - pole)
        if pole.imag != 0:
            total = total + np.conj(residue) / (s - np.conj(pole))
    return total


def _poles_of(rows):
    return ([complex(row[-4], row[-3]) for row in rows], [complex(row[-2], row[-1]) for row in rows])


def chain_terms(params, ctle_code):
    """Poles, residues and direct term of channel times CTLE at one code, from the parameter file."""
    code = _ctle(ctle_code)
    records = characterise.read_parameters(_params(params))
    channel_poles, channel_residues = _poles_of(records["chan_pole"])
    channel_direct = records["chan_d"][0][0]
    ctle_rows = [row for row in records["ctle_pole"] if int(row[0]) == code]
    ctle_poles, ctle_residues = _poles_of(ctle_rows)
    ctle_direct = next(row[1] for row in records["ctle_d"] if int(row[0]) == code)

    # partial fractions of the product, every pole simple
    for pole in channel_poles:
        if any(abs(pole - other) <= 1e-9 * abs(pole) for other in ctle_poles):
            raise ValueError(f"channel and CTLE code {code} share the pole {pole:.6g}, which has no simple fraction")
    poles, residues = [], []
    for pole, residue in zip(channel_poles, channel_residues):
        poles.append(pole)
        residues.append(residue * _rational_at(pole, ctle_poles, ctle_residues, ctle_direct))
    for pole, residue in zip(ctle_poles, ctle_residues):
        poles.append(pole)
        residues.append(residue * _rational_at(pole, channel_poles, channel_residues, channel_direct))
    return poles, residues, channel_direct * ctle_direct, records


def reference_pulse(params, ctle_code, time_axis):
    """Pulse of the parameter file's channel and CTLE code in closed form, on any time axis."""
    poles, residues, direct, records = chain_terms(params, ctle_code)
    ui = records["ui"][0][0]
    swing = records["tx_swing"][0][0]
    ramp = records["tx_edge"][0][0] / 0.6
    delay = records["chan_delay"][0][0]
    return 2 * swing * characterise.rational_pulse(time_axis, poles, residues, direct, delay, ui, ramp, ui / 2)


# ------------------------------------------------------------------------------
# Eyes by superposition over the pattern
# ------------------------------------------------------------------------------

def _pattern(pattern):
    symbols = prbs.pattern() if pattern is None else np.asarray(pattern)
    if symbols.ndim != 1 or symbols.size < 2 or not np.isin(symbols, (0, 1, 2, 3)).all():
        raise ValueError("pattern must be a 1-D array of level indices 0..3")
    return symbols


def periodic_wave(time_axis, response, pattern=None):
    """One period of the waveform of the repeated pattern: (origin, step, wave).

    wave[j] is the CTLE output at origin + j step (modulo the period), where
    symbol m of the pattern starts at m UI on the pulse's own time axis.
    """
    time_axis, response, step = _uniform_step(time_axis, response)
    symbols = _pattern(pattern)
    per_ui = UI / step
    if abs(per_ui - round(per_ui)) > 1e-6 * per_ui:
        raise ValueError(f"pulse step {step:.4g} s does not divide the UI")
    per_ui = int(round(per_ui))
    points = symbols.size * per_ui

    folded = np.zeros(points)
    np.add.at(folded, np.arange(response.size) % points, response)
    drive = np.zeros(points)
    drive[np.arange(symbols.size) * per_ui] = np.asarray(prbs.LEVELS)[symbols]
    wave = np.fft.irfft(np.fft.rfft(drive) * np.fft.rfft(folded), points)
    return float(time_axis[0]), step, wave


def eye_at(time_axis, response, instant, pattern=None):
    """Heights (V) at instant and widths (UI) at mid-level of the three eyes, as eye.eye gives them."""
    symbols = _pattern(pattern)
    origin, step, wave = periodic_wave(time_axis, response, symbols)
    period = wave.size * step
    first = origin + period + np.mod(instant - origin, period)
    times = origin + np.arange(3 * wave.size) * step
    return eye.eye(times, np.tile(wave, 3), first, UI, symbols, 0, symbols.size)


def _sampled(origin, step, wave, count, phases):
    """The periodic wave at each phase plus every symbol of the pattern, one row a phase."""
    per_ui = int(round(UI / step))
    positions = (phases[:, None] - origin) / step + np.arange(count)[None, :] * per_ui
    return np.interp(np.mod(positions, wave.size), np.arange(wave.size + 1), np.append(wave, wave[0]))


def outer_edges(time_axis, response, instant, pattern=None):
    """Lowest top-level sample and highest bottom-level sample at instant (V).

    They are the top eye's upper edge and the bottom eye's lower edge, which
    the threshold search must reach.
    """
    symbols = _pattern(pattern)
    origin, step, wave = periodic_wave(time_axis, response, symbols)
    values = _sampled(origin, step, wave, symbols.size, np.array([instant]))[0]
    return float(values[symbols == 3].min()), float(values[symbols == 0].max())


def eye_centres(time_axis, response, instant, pattern=None):
    """Mid-point between the edges of each of the three eyes at instant (V), lowest eye first."""
    symbols = _pattern(pattern)
    origin, step, wave = periodic_wave(time_axis, response, symbols)
    values = _sampled(origin, step, wave, symbols.size, np.array([instant]))[0]
    return [float(values[symbols > level].min() + values[symbols <= level].max()) / 2 for level in range(3)]


def eye_scan(time_axis, response, start, pattern=None):
    """Worst eye height against sampling phase over one UI from start, and the phase of the widest."""
    symbols = _pattern(pattern)
    origin, step, wave = periodic_wave(time_axis, response, symbols)
    phases = start + np.arange(int(round(UI / step))) * step
    values = _sampled(origin, step, wave, symbols.size, phases)

    worst = np.full(phases.size, np.inf)
    for level in range(3):
        upper = values[:, symbols > level].min(axis=1)
        lower = values[:, symbols <= level].max(axis=1)
        worst = np.minimum(worst, upper - lower)
    widest = int(np.argmax(worst))
    return {"phase": phases, "worst_height": worst,
            "widest_phase": float(phases[widest]), "widest_height": float(worst[widest])}


# ------------------------------------------------------------------------------
# Codeword run
# ------------------------------------------------------------------------------

def long_run(params, ctle_code, thr_codes, symbols, seed, folder, offsets="mismatch", noise=True, flips=None,
             mute=False, ped=True):
    """Symbol errors in each RS(544,514) codeword of a run of PRBS7 symbols through the model.

    flips, a file of symbol indices, inverts the received LSB of those
    symbols to give a known error pattern. mute and ped drive the model's
    mute and ped_en for the whole run.
    """
    folder = Path(folder).resolve()
    code = _ctle(ctle_code)
    codes = [int(value) for value in thr_codes]
    if len(codes) != 6 or any(not -32 <= value <= 31 for value in codes):
        raise ValueError(f"need six threshold codes in -32..31, got {thr_codes}")
    if offsets not in ("lane", "mismatch"):
        raise ValueError(f"offsets {offsets!r}, expected lane or mismatch")
    if int(symbols) < 1 or int(seed) < 0:
        raise ValueError(f"bad symbol count {symbols} or seed {seed}")

    arguments = [f"+params={_params(params)}", "+mode=long", f"+ctle={code}",
                 f"+thr={','.join(map(str, codes))}", f"+symbols={int(symbols)}", f"+seed={int(seed)}",
                 f"+offsets={offsets}", f"+noise={1 if noise else 0}", f"+mute={1 if mute else 0}",
                 f"+ped={1 if ped else 0}"]
    if flips is not None:
        if not Path(flips).is_file():
            raise ModelError(f"missing flip file {flips}")
        arguments.append(f"+flips={Path(flips).resolve()}")
    output = run(build(folder), arguments, folder)
    return parse_long(output)


def parse_long(text):
    """Figures of a codeword run from its 'name = value' lines; every count must be there."""
    figures = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name.strip().replace("_", "").isalnum():
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise ModelError(f"cannot read '{line}'") from error
    missing = [key for key in LONG_KEYS if key not in figures]
    if missing:
        raise ModelError(f"codeword run printed no {', '.join(missing)}")
    for key in LONG_KEYS:
        figures[key] = int(figures[key])
    return figures
