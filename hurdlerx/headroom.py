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


def check(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "header.spice").write_text(spice.header(corner))
    (folder / "cells.spice").write_text(lane.cell_text())
    env = {"SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
           "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve())}
    body = lane.lane_body(symbols=None)
    text = "\n".join(["* lane operating point", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      f".include {ROOT}/benches/channel.sp", *body, ".control", "set filetype=ascii", "op",
                      "write op.raw", "quit", ".endc", ".end", ""])
    lane.simulate(folder, "op", text, {"SPICE_USERINIT_DIR": str(folder.resolve())})
    voltages = read_raw(folder / "op.raw")

    subcircuits, top = netlist.read([folder / "cells.spice", *lane.assembly_files()])
    tails, stress, broken = [], [], []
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
            stress.append((worst, instance, "MOS", MOS_MAX))

    print(f"corner = {corner}")
    print("tail                                        collector_v  vce_v")
    for collector, vce, instance in sorted(tails):
        flag = "  BROKEN" if collector < TAIL_MIN else ""
        print(f"{instance:42s} {collector:10.3f} {vce:7.3f}{flag}")
        if flag:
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


if __name__ == "__main__":
    sys.exit(main())
