"""Model headers for design runs outside sign-off"""

import argparse
import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical", "rc": "typical"},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "high", "rc": "high"},
    "ff_cold": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low", "rc": "low"},
}

# Crossings of the specification's ranges, run once outside sign-off
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "rescap": "typical", "rc": "typical"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "rescap": "typical", "rc": "typical"},
    "ss_lowrc": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "low", "rc": "low"},
    "ff_highrc": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "high", "rc": "high"},
}
CORNERS.update(CROSSINGS)

PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}
KIT = Path(__file__).resolve().parents[1] / "build" / "kit" / "cells.spice"


def header(corner, pdk_root, kit=KIT):
    spec = CORNERS[corner]
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    level = PARAMETERS[spec["rescap"]]
    rc = spec["rc"]
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{spec['process']}.spice",
        f".include {combined}/continuous/parameters_res_{level}.spice",
        f".include {combined}/continuous/parameters_cap_{level}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{spec['process']}.spice",
        f".include {combined}/corners/{spec['process']}/specialized_cells.spice",
        f".include {combined}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {combined}/rescap/res_{rc}__cap_{rc}__lin.spice",
        f".include {kit}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write a corner's model header")
    parser.add_argument("corner", choices=sorted(CORNERS))
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    print(header(args.corner, pdk_root), end="")


if __name__ == "__main__":
    main()
