# ==============================================================================
# headroom.py    tail headroom and device stress of the lane
# ==============================================================================
"""Operating point and power-up transient of the whole lane at a corner, against the level rules."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from hurdlerx import lane, netlist, prbs

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Level rules
# ------------------------------------------------------------------------------
MOS_MAX     = 1.32
MOS_HV_MAX  = 3.0
NPN_VCE_MAX = 1.6
TAIL_MIN    = 0.35

# ------------------------------------------------------------------------------
# Power-up transient
# ------------------------------------------------------------------------------
# The run covers the supply ramp to 0.5 ns, the reference current to 1 ns,
# the release of the LF bits at 1.5 ns and 4.5 ns of data after it. Every
# code is zero after reset, because the off switches are the ones whose
# plates can follow their capacitors up. The transmitter sits at the rx_term
# centre tap, vcc - 0.6 V, as in the lane's pulse decks.
POWER_UP_STOP  = 6e-9
POWER_UP_CODES = {"hf": 0, "lf": 0, "thr": [0, 0, 0, 0, 0, 0], "ped": True}
TX_BELOW_VCC   = 0.6


def read_raw(path):
    """Node voltages of an ASCII raw file of one operating point."""
    text = path.read_text()
    head, _, tail = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("\nVariables:\n")[2])
    values = [float(word) for word in tail.split()[1:]]
    if len(names) != len(values) or not names:
        raise SystemExit(f"headroom: {path} holds {len(names)} names and {len(values)} values")
    voltages = {"0": 0.0}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.*)\)", name) or re.fullmatch(r"([^()]*)", name)
        if match:
            voltages[match[1].lower()] = value
    return voltages


def operating_point(folder, name, env, body):
    text = "\n".join([f"* lane operating point, {name}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      f".include {ROOT}/benches/channel.sp", *body, ".control", "set filetype=ascii", "op",
                      f"write {name}.raw", "quit", ".endc", ".end", ""])
    lane.simulate(folder, name, text, {"SPICE_USERINIT_DIR": env["SPICE_USERINIT_DIR"]})
    return read_raw(folder / f"{name}.raw")


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def mos_rule(model):
    """Kind and largest terminal voltage of a kit MOS model."""
    if model.startswith("sg13_hv_"):
        return "MOSHV", MOS_HV_MAX
    if model.startswith("sg13_lv_"):
        return "MOS", MOS_MAX
    raise ValueError(f"{model} is not a kit MOS model")


def mos_devices(devices):
    return [(instance, model, pins) for instance, model, pins in devices if model != "npn13g2"]


def stress_saves(devices):
    """Saved vectors for the terminals of the MOS devices, ground left out."""
    nodes = {node for _, _, pins in mos_devices(devices) for node in pins.values()}
    return [f"v({node})" for node in sorted(nodes - {"0"})]


def node_wave(data, node, points):
    if node == "0":
        return np.zeros(points)
    if f"v({node})" not in data:
        raise ValueError(f"no waveform of node {node}")
    wave = np.asarray(data[f"v({node})"], dtype=float)
    if wave.shape != (points,) or not np.isfinite(wave).all():
        raise ValueError(f"waveform of node {node} holds {wave.size} points, not {points} finite values")
    return wave


def terminal_peaks(data, devices):
    """Largest voltage across any two terminals of each MOS device over a run.

    Returns (volts, instance, kind, limit, time) for each device.
    """
    time_axis = np.asarray(data.get("time", []), dtype=float)
    if time_axis.ndim != 1 or time_axis.size == 0 or not np.isfinite(time_axis).all():
        raise ValueError("the run holds no time axis")
    peaks = []
    for instance, model, pins in mos_devices(devices):
        kind, limit = mos_rule(model)
        terminals = np.array([node_wave(data, pins[pin], time_axis.size) for pin in "dgsb"])
        spread = terminals.max(axis=0) - terminals.min(axis=0)
        index = int(np.argmax(spread))
        peaks.append((float(spread[index]), instance, kind, limit, float(time_axis[index])))
    if not peaks:
        raise ValueError("no MOS device to check")
    return peaks


def worst_by_block(stress):
    """The entry of the largest voltage for each top-level block and kind, the first one on a tie."""
    blocks = {}
    for entry in stress:
        value, instance, kind = entry[:3]
        key = (instance.split(".")[0], kind)
        if key not in blocks or value > blocks[key][0]:
            blocks[key] = entry
    return blocks


def stress_table(blocks):
    """Print the worst device of each block and kind, and return the lines of those over their limits."""
    timed = any(len(entry) > 4 for entry in blocks.values())
    print("block       kind  worst_v  limit_v  " + ("at_ns   " if timed else "") + "device")
    broken = []
    for (block, kind), (value, instance, _, limit, *when) in sorted(blocks.items()):
        flag = "  BROKEN" if value > limit else ""
        at = f"{when[0] * 1e9:6.3f}  " if when else ""
        print(f"{block:11s} {kind:5s} {value:7.3f} {limit:7.2f}   {at}{instance}{flag}")
        if flag:
            moment = f" at {when[0] * 1e9:.3f} ns of the transient" if when else ""
            broken.append(f"{instance} {kind} {value:.3f} V{moment}, rule {limit} V")
    return broken


# ------------------------------------------------------------------------------
# Power-up transient
# ------------------------------------------------------------------------------

def power_up(env, folder, vcc):
    """Largest terminal voltages of every MOS device of the lane from power-up, the run's stop and its CPU time."""
    subcircuits, top = netlist.read([Path(env["SIGNOFF_NETLIST"]), *lane.assembly_files()])
    devices = mos_devices(netlist.flatten(top, subcircuits))
    saves = stress_saves(devices)
    symbols = np.resize(prbs.pattern(), int(round(POWER_UP_STOP / lane.UI)))
    stop = len(symbols) * lane.UI

    body = lane.lane_body(symbols, 0.0, vcc - TX_BELOW_VCC, ramp=True, codes=POWER_UP_CODES)
    body += lane.divider_start(lane.DIVIDER_START, float(env["SIGNOFF_VDD"]))
    analysis = f".tran {lane.LANE_STEP} {stop} 0 {lane.LANE_STEP} uic"
    text = lane.deck("* lane power-up transient", env, body, analysis, saves, "acct")
    data, profile = lane.transient(folder, "power_up", text, saves, stop, env)

    if data["time"][-1] < stop * (1 - 1e-6):
        raise SystemExit(f"headroom: the power-up transient ended at {data['time'][-1] * 1e9:.3f} ns of {stop * 1e9:g}")
    try:
        return terminal_peaks(data, devices), stop, profile["cpu_s"]
    except ValueError as error:
        raise SystemExit(f"headroom: power-up transient: {error}")


# ------------------------------------------------------------------------------
# Corner check
# ------------------------------------------------------------------------------

def check(corner, folder):
    """Operating points of the CML lane and of the CMOS branch, and the power-up transient, against the rules.

    The whole lane has no DC solution that ngspice finds, so the CMOS branch
    and its loads are solved on their own, with every CML input at full swing.
    """
    env = lane.corner_environment(corner, folder)
    vcc = float(env["SIGNOFF_VCC"])
    *cml_files, cmos_file = lane.assembly_files()

    voltages = operating_point(folder, "cml", env, lane.lane_body(None, vcc=vcc, files=cml_files))
    drive = ["vvbt vbt 0 0.95"]
    for key in lane.STREAMS:
        node = lane.stream_node(key)
        drive += [f"vd{node}p {node}p 0 {{vcc}}", f"vd{node}n {node}n 0 {{vcc-0.25}}"]
    drive += ["vdi1p i1p 0 {vcc-0.9}", "vdi1n i1n 0 {vcc-1.15}", f".include {cmos_file}"]
    cmos = operating_point(folder, "cmos", env, lane.supply_lines(("branch", "cmos_clock", "loads")) + drive)

    tails, stress, broken = [], [], []
    for files, voltages in ((cml_files, voltages), ([cmos_file], cmos)):
        subcircuits, top = netlist.read([folder / "cells.spice", *files])
        for instance, model, pins in netlist.flatten(top, subcircuits):
            try:
                volts = {pin: voltages[node] for pin, node in pins.items()}
            except KeyError as missing:
                raise SystemExit(f"headroom: no voltage for node {missing} of {instance}")
            if model == "npn13g2":
                vce = volts["c"] - volts["e"]
                stress.append((vce, instance, "Vce", NPN_VCE_MAX))
                if pins["b"] == "vbt":
                    tails.append((volts["c"], vce, instance))
            else:
                kind, limit = mos_rule(model)
                stress.append((max(abs(volts[a] - volts[b]) for a in "dgsb" for b in "dgsb"), instance, kind, limit))

    print(f"corner = {corner}")
    print("block       tails  lowest_tail_v  vce_v  device")
    lowest = {}
    for collector, vce, instance in tails:
        block = instance.split(".")[0]
        count, worst = lowest.get(block, (0, None))
        lowest[block] = (count + 1, min(worst, (collector, vce, instance)) if worst else (collector, vce, instance))
    for block, (count, (collector, vce, instance)) in sorted(lowest.items()):
        flag = "  BROKEN" if collector < TAIL_MIN else ""
        print(f"{block:11s} {count:5d} {collector:13.3f} {vce:6.3f}  {instance}{flag}")
    for collector, vce, instance in tails:
        if collector < TAIL_MIN:
            broken.append(f"{instance} tail at {collector:.3f} V, rule {TAIL_MIN} V")
    broken += stress_table(worst_by_block(stress))

    # power-up transient
    peaks, stop, cpu = power_up(env, folder, vcc)
    print(f"transient = power-up to {stop * 1e9:g} ns, {len(peaks)} MOS devices, cpu_s = {cpu:.0f}")
    broken += stress_table(worst_by_block(peaks))
    return broken


def main():
    parser = argparse.ArgumentParser(description="Tail headroom and device stress of the lane at its corners.")
    parser.add_argument("--corner", nargs="+", default=["slow_cold", "fast"])
    arguments = parser.parse_args()
    broken = []
    for corner in arguments.corner:
        broken += [f"{corner}: {line}" for line in check(corner, ROOT / "build" / "headroom" / corner)]
    print(f"broken = {len(broken)}")
    for line in broken:
        print(f"  {line}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
