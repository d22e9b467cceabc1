# ==============================================================================
# channel.py    RLGC host-trace channel generator and loss plot
# ==============================================================================
"""Differential host trace: lossy RLGC ladder, connector step and a T line for the flight time.

Run as ``python3 -m hurdlerx.channel`` to rewrite benches/channel.sp and
doc/channel_loss.png.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

from hurdlerx import spice, waves

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "channel.sp"
AC_DECK   = ROOT / "benches" / "channel_ac.sp"
PLOT      = ROOT / "doc" / "channel_loss.png"

# ------------------------------------------------------------------------------
# Channel targets
# ------------------------------------------------------------------------------

Z0                 = 50.0          # odd mode, ohm per side
TARGET_DB          = 9.0           # SDD21 loss at TARGET_HZ
TARGET_HZ          = 8e9
SKIN_SHARE         = 0.45          # part of the loss at TARGET_HZ from the conductor
DC_OHMS            = 0.4           # conductor resistance per side
SECTIONS           = 32
SECTION_DELAY      = 6e-12
FLIGHT             = 0.3e-9        # ideal T line ahead of the ladder
CONNECTOR_OHMS     = 60.0
CONNECTOR_DELAY    = 15e-12
CONNECTOR_AT       = 28            # trace sections ahead of the connector

# Foster branch corners (Hz) and the band that the fit weighs
SKIN_CORNERS       = np.geomspace(2e7, 1.5e11, 6)
DIELECTRIC_CORNERS = np.geomspace(3e8, 3e11, 6)
FIT_BAND           = (1e7, 4e10)


@dataclass
class Design:
    skin_resistance:        np.ndarray   # per section, parallel R-L branches in series
    skin_inductance:        np.ndarray
    dielectric_resistance:  np.ndarray   # per section, series R-C branches to ground
    dielectric_capacitance: np.ndarray
    dc_resistance:          float
    inductance:             float
    capacitance:            float
    loss_np:                tuple        # (skin, dielectric) nepers at TARGET_HZ


# ------------------------------------------------------------------------------
# Foster fit
# ------------------------------------------------------------------------------

def _branch_shape(frequencies, corners):
    ratio = (frequencies[:, None] / corners[None, :]) ** 2
    return ratio / (1 + ratio)


def fit_branches(frequencies, target, corners, weight):
    """Non-negative high-frequency values of first-order branches whose real parts sum to target."""
    shape = _branch_shape(frequencies, corners) / weight[:, None]
    values, _ = nnls(shape, target / weight)
    keep = values > 0
    return values[keep], corners[keep]


def design(skin_np, dielectric_np):
    """Ladder with the given skin and dielectric loss (nepers at TARGET_HZ), delay excluded."""
    frequencies = np.geomspace(*FIT_BAND, 300)
    scale = frequencies / TARGET_HZ
    total = (skin_np * np.sqrt(scale) + dielectric_np * scale) / SECTIONS

    # skin: R ~ sqrt(f), weighed against the whole loss so the tiny low-frequency part is not chased
    resistance = 2 * Z0 * skin_np / SECTIONS * np.sqrt(scale)
    skin_r, skin_corner = fit_branches(frequencies, resistance, SKIN_CORNERS, 2 * Z0 * total)
    skin_l = skin_r / (2 * np.pi * skin_corner)

    # dielectric: G ~ f
    conductance = 2 / Z0 * dielectric_np / SECTIONS * scale
    shunt_g, shunt_corner = fit_branches(frequencies, conductance, DIELECTRIC_CORNERS, 2 / Z0 * total)
    shunt_r = 1 / shunt_g
    shunt_c = 1 / (2 * np.pi * shunt_corner * shunt_r)

    # L and C set Z0 and the section delay at TARGET_HZ, with the branch reactance counted
    omega = 2 * np.pi * TARGET_HZ
    internal = np.sum((skin_r * 1j * omega * skin_l / (skin_r + 1j * omega * skin_l)).imag) / omega
    extra = np.sum((1j * omega * shunt_c / (1 + 1j * omega * shunt_r * shunt_c)).imag) / omega
    return Design(skin_r, skin_l, shunt_r, shunt_c, DC_OHMS / SECTIONS,
                  Z0 * SECTION_DELAY - internal, SECTION_DELAY / Z0 - extra, (skin_np, dielectric_np))


# ------------------------------------------------------------------------------
# Element order, shared by the ABCD model and the netlist
# ------------------------------------------------------------------------------

def elements():
    """(kind, fraction) from input to output: trace or connector, series or shunt."""
    def segment(kind, count):
        items = [(kind + "_series", 0.5)]
        for index in range(count):
            items.append((kind + "_shunt", 1.0))
            items.append((kind + "_series", 1.0 if index < count - 1 else 0.5))
        return items

    return segment("trace", CONNECTOR_AT) + segment("connector", 2) + segment("trace", SECTIONS - CONNECTOR_AT)


def _connector_lc():
    delay = CONNECTOR_DELAY / 2
    return CONNECTOR_OHMS * delay, delay / CONNECTOR_OHMS


def series_impedance(channel, frequencies):
    omega = 2 * np.pi * np.asarray(frequencies)[:, None]
    branches = channel.skin_resistance * 1j * omega * channel.skin_inductance
    branches /= channel.skin_resistance + 1j * omega * channel.skin_inductance
    return channel.dc_resistance + 1j * omega[:, 0] * channel.inductance + branches.sum(axis=1)


def shunt_admittance(channel, frequencies):
    omega = 2 * np.pi * np.asarray(frequencies)[:, None]
    branches = 1j * omega * channel.dielectric_capacitance
    branches /= 1 + 1j * omega * channel.dielectric_resistance * channel.dielectric_capacitance
    return 1j * omega[:, 0] * channel.capacitance + branches.sum(axis=1)


def abcd(channel, frequencies, flight=True):
    """ABCD matrix of one side, shape (F, 2, 2)."""
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    series = series_impedance(channel, frequencies)
    shunt = shunt_admittance(channel, frequencies)
    inductance, capacitance = _connector_lc()
    matrix = np.tile(np.eye(2, dtype=complex), (frequencies.size, 1, 1))
    for kind, fraction in elements():
        step = np.tile(np.eye(2, dtype=complex), (frequencies.size, 1, 1))
        if kind == "trace_series":
            step[:, 0, 1] = fraction * series
        elif kind == "trace_shunt":
            step[:, 1, 0] = shunt
        elif kind == "connector_series":
            step[:, 0, 1] = 1j * omega * fraction * inductance
        else:
            step[:, 1, 0] = 1j * omega * capacitance
        matrix = matrix @ step
    if flight:
        phase = omega * FLIGHT
        line = np.empty_like(matrix)
        line[:, 0, 0] = line[:, 1, 1] = np.cos(phase)
        line[:, 0, 1] = 1j * Z0 * np.sin(phase)
        line[:, 1, 0] = 1j * np.sin(phase) / Z0
        matrix = line @ matrix
    return matrix


def sdd21(channel, frequencies, flight=True):
    """Differential insertion gain, 100 ohm reference.

    scikit-rf turns the ABCD of each side into S and the four single-ended
    ports into mixed mode. The sides are uncoupled, so odd and even modes match.
    """
    side = skrf.network.a2s(abcd(channel, frequencies, flight), Z0)
    four = np.zeros((side.shape[0], 4, 4), dtype=complex)
    for first, second in ((0, 2), (1, 3)):
        four[:, first, first] = side[:, 0, 0]
        four[:, first, second] = side[:, 0, 1]
        four[:, second, first] = side[:, 1, 0]
        four[:, second, second] = side[:, 1, 1]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=four, z0=Z0)
    network.se2gmm(p=2)
    return network.s[:, 1, 0]


def loss_db(channel, frequencies, flight=True):
    return -20 * np.log10(np.abs(sdd21(channel, frequencies, flight)))


def tuned(target_db=TARGET_DB):
    """Design scaled until the loss at TARGET_HZ is target_db, connector included."""
    total = target_db / 8.686
    skin, dielectric = SKIN_SHARE * total, (1 - SKIN_SHARE) * total
    for _ in range(6):
        channel = design(skin, dielectric)
        error = target_db / loss_db(channel, [TARGET_HZ])[0]
        skin, dielectric = skin * error, dielectric * error
    return channel


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _value(number):
    return f"{number:.6g}"


def netlist(channel):
    inductance, capacitance = _connector_lc()
    lines = [
        "* generated by hurdlerx/channel.py (python3 -m hurdlerx.channel), edit the generator instead",
        "* " + "=" * 78,
        "* channel.sp    differential host trace, skin and dielectric loss",
        "* " + "=" * 78,
        f"* Fitted to {TARGET_DB:g} dB SDD21 at {TARGET_HZ / 1e9:g} GHz. The two sides are uncoupled {Z0:g} ohm lines,",
        "* so the channel has no mode conversion. The ladder was fitted for loss with",
        f"* the delay taken out and holds {SECTIONS * SECTION_DELAY * 1e9:.3g} ns ({SECTIONS} sections of "
        f"{SECTION_DELAY * 1e12:g} ps). The T line",
        f"* ahead of it adds {FLIGHT * 1e9:g} ns of flight time. A {CONNECTOR_OHMS:g} ohm, "
        f"{CONNECTOR_DELAY * 1e12:g} ps connector step",
        f"* sits {SECTIONS - CONNECTOR_AT} sections before the output.",
        "",
        ".subckt channel inp inn outp outn",
    ]
    order = elements()
    last = sum(kind.endswith("_series") for kind, _ in order)
    for side in "pn":
        def node(index):
            return f"out{side}" if index == last else f"{side}{index}"

        lines += ["", f"* side {side}", f"T{side} in{side} 0 {node(0)} 0 Z0={_value(Z0)} TD={_value(FLIGHT)} rel=10"]
        index = 0
        for kind, fraction in order:
            here = node(index)
            if kind == "trace_series":
                tag, after = f"{side}{index + 1}", node(index + 1)
                lines.append(f"R{tag} {here} {tag}a {_value(fraction * channel.dc_resistance)}")
                lines.append(f"L{tag} {tag}a {tag}s0 {_value(fraction * channel.inductance)}")
                count = channel.skin_resistance.size
                for branch, (resistance, skin) in enumerate(zip(channel.skin_resistance, channel.skin_inductance)):
                    start = f"{tag}s{branch}"
                    end = after if branch == count - 1 else f"{tag}s{branch + 1}"
                    lines.append(f"R{tag}s{branch} {start} {end} {_value(fraction * resistance)}")
                    lines.append(f"L{tag}s{branch} {start} {end} {_value(fraction * skin)}")
                index += 1
            elif kind == "connector_series":
                lines.append(f"L{side}{index + 1} {here} {node(index + 1)} {_value(fraction * inductance)}")
                index += 1
            elif kind == "trace_shunt":
                lines.append(f"C{here} {here} 0 {_value(channel.capacitance)}")
                for branch, (resistance, shunt) in enumerate(zip(channel.dielectric_resistance,
                                                                channel.dielectric_capacitance)):
                    lines.append(f"R{here}d{branch} {here} {here}d{branch} {_value(resistance)}")
                    lines.append(f"C{here}d{branch} {here}d{branch} 0 {_value(shunt)}")
            else:
                lines.append(f"C{here} {here} 0 {_value(capacitance)}")
    lines += ["", ".ends channel", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Pulse response from AC data
# ------------------------------------------------------------------------------

def pulse_response(frequencies, gain, times, width, ramp, centre):
    """Output of a unit trapezoid pulse (width at half height, linear ramp 0-100 %, centred at centre).

    frequencies must run from 0 Hz in equal steps, and gain is the complex
    transfer from source to output at each. The spectrum is summed directly at
    the requested times, so the result repeats every 1 / step.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 3 or gain.shape != frequencies.shape:
        raise ValueError("need matching 1-D frequency and gain arrays")
    step = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), step, rtol=1e-9, atol=0):
        raise ValueError("frequencies must start at 0 Hz in equal steps")
    if not np.isfinite(gain).all():
        raise ValueError("gain holds NaN or infinite values")
    spectrum = width * np.sinc(frequencies * width) * np.sinc(frequencies * ramp) * gain
    spectrum = spectrum * np.exp(-2j * np.pi * frequencies * centre)
    weights = np.full(frequencies.size, 2.0)
    weights[0] = 1.0
    phase = np.exp(2j * np.pi * np.outer(np.asarray(times, dtype=float), frequencies))
    return step * np.real(phase @ (weights * spectrum))


# ------------------------------------------------------------------------------
# AC run and plot
# ------------------------------------------------------------------------------

def run_ac(folder):
    """Run benches/channel_ac.sp at tt and return (frequency, SDD21 complex, log)."""
    log, failed = spice.run(spice.prepare(AC_DECK, folder, "tt"), folder)
    if failed:
        raise RuntimeError(f"channel AC run failed:\n{log[-2000:]}")
    data = waves.read(folder / "channel_ac.txt", ["real", "imag"], scale="frequency")
    return data["frequency"], data["real"] + 1j * data["imag"], log


def plot(frequencies, simulated, model, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    frequencies, simulated, model = frequencies[1:], simulated[1:], model[1:]
    axes.plot(frequencies / 1e9, 20 * np.log10(np.abs(simulated)), label="ngspice AC")
    axes.plot(frequencies / 1e9, 20 * np.log10(np.abs(model)), "--", label="ABCD model")
    at = np.interp(TARGET_HZ, frequencies, 20 * np.log10(np.abs(simulated)))
    axes.plot([TARGET_HZ / 1e9], [at], "o", color="black")
    axes.annotate(f"{at:.2f} dB at {TARGET_HZ / 1e9:g} GHz", (TARGET_HZ / 1e9, at), (9, at + 3))
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    channel = tuned()
    DECK.write_text(netlist(channel))
    frequencies, simulated, _ = run_ac(ROOT / "build" / "runs" / "benchside_channel_ac")
    shown = frequencies <= 20e9
    plot(frequencies[shown], simulated[shown], sdd21(channel, frequencies[shown]))
    at = np.interp(TARGET_HZ, frequencies, -20 * np.log10(np.abs(simulated)))
    print(f"channel_loss_8g_db = {at:.4f}")
    print(f"skin_np = {channel.loss_np[0]:.4f}")
    print(f"dielectric_np = {channel.loss_np[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
