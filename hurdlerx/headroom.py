# ==============================================================================
# headroom.py    tail headroom and device stress of the lane
# ==============================================================================
"""Operating point of the whole lane at a corner, against the level rules."""

import argparse
import re
import sys
from pathlib import Path

from hurdlerx import lane, netlist, spice

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Level rules
# ------------------------------------------------------------------------------
MOS_MAX = 1.32
MOS_HV_MAX = 3.0
NPN_VCE_MAX = 1.6
TAIL_MIN = 0.35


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
    lane.simulate(folder, name, text, {"SPICE_USERINIT_DIR": str(folder.resolve())})
    return read_raw(folder / f"{name}.raw")


def check(corner, folder):
    """Operating points of the CML lane and of the CMOS branch, each device against the rules.

    The whole lane has no DC solution that ngspice finds, so the CMOS branch
    and its loads are solved on their own, with every CML input at full swing.
    """
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "header.spice").write_text(spice.header(corner))
    (folder / "cells.spice").write_text(lane.cell_text())
    env = {"SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
           "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve())}
    vcc = spice.corners()[corner]["params"]["vcc"]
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
                worst = max(abs(volts[a] - volts[b]) for a in "dgsb" for b in "dgsb")
                if model.startswith("sg13_hv_"):
                    stress.append((worst, instance, "MOSHV", MOS_HV_MAX))
                else:
                    stress.append((worst, instance, "MOS", MOS_MAX))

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
    blocks = {}
    for value, instance, kind, limit in stress:
        block = instance.split(".")[0]
        key = (block, kind)
        if value > blocks.get(key, (-1, ""))[0]:
            blocks[key] = (value, instance, limit)
    print("block       kind  worst_v  limit_v  device")
    for (block, kind), (value, instance, limit) in sorted(blocks.items()):
        flag = "  BROKEN" if value > limit else ""
        print(f"{block:11s} {kind:5s} {value:7.3f} {limit:7.2f}   {instance}{flag}")
        if flag:
            broken.append(f"{instance} {kind} {value:.3f} V, rule {limit} V")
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
