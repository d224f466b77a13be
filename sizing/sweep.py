#!/usr/bin/env python3
# ============================================================================
# sweep.py   gm/ID tables of nfet_01v8 and pfet_01v8 from the kit
# ============================================================================
"""Sweep VGS of one device per length in ngspice and tabulate weak-inversion
figures against the current density ID*L/W.

The tables are generated files: sizing/tables/*.csv come from this script
(`make tables`), and each row says which corner it was taken at.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Corners of the locked limits: name, kit section, temperature
CORNERS = [
    ("tt_27c_1v80", "tt", 27.0),
    ("ss_0c_1v62", "ss", 0.0),
    ("ff_70c_1v98", "ff", 70.0),
]

LENGTHS_UM = [0.5, 1, 2, 4, 8, 16, 20]
WIDTH_UM = 4.0
VDS = 0.5
SOURCE_BIAS = {"nfet_01v8": [0.0, 0.5], "pfet_01v8": [0.0]}

# Densities ID*L/W at which the table is written, 4 a decade
DENSITIES = np.logspace(-12, -5, 29)

COLUMNS = ["corner", "device", "l_um", "w_um", "vsb", "id_sq_a", "vgs", "gm_id", "gds_id",
           "gm_gds", "slope_n"]


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("sweep.py: PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"sweep.py: no kit library at {path}")
    return path


def deck(device, section, temp, vsb, library):
    polarity = -1.0 if device.startswith("pfet") else 1.0
    lines = [f"{device} sweep at {section}", f".lib {library} {section}", f".temp {temp}"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        drain, gate, source = f"d{index}", "g", "s"
        lines.append(f"xm{index} {drain} {gate} {source} 0 sky130_fd_pr__{device} "
                     f"l={length} w={WIDTH_UM} ad={WIDTH_UM * 0.29} as={WIDTH_UM * 0.29} "
                     f"pd={2 * WIDTH_UM + 0.58} ps={2 * WIDTH_UM + 0.58}")
        lines.append(f"vd{index} {drain} {source} {polarity * VDS}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]"]
    lines += [f"vs s 0 {polarity * vsb}", "vg g s 0",
              ".control", "set num_threads=1", "set filetype=ascii",
              "save " + " ".join(saves),
              f"dc vg 0 {polarity * 1.6} {polarity * 0.002}",
              "wrdata sweep.dat " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, section, temp, vsb, library):
    with tempfile.TemporaryDirectory(prefix="sweep_") as folder:
        Path(folder, "sweep.sp").write_text(deck(device, section, temp, vsb, library))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                                capture_output=True, text=True)
        data_path = Path(folder, "sweep.dat")
        if result.returncode != 0 or not data_path.is_file():
            raise RuntimeError(f"ngspice failed for {device} at {corner}:\n{result.stdout[-2000:]}"
                               f"\n{result.stderr[-2000:]}")
        data = np.loadtxt(data_path)
    return tabulate(data, device, corner, temp, vsb)


def tabulate(data, device, corner, temp, vsb):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 6 * len(LENGTHS_UM) or len(data) < 2:
        raise ValueError(f"sweep data of shape {data.shape}, expected N x {6 * len(LENGTHS_UM)}")
    if not np.all(np.isfinite(data)):
        raise ValueError("sweep data holds a value that is not finite")
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        current = np.abs(data[:, 1 + 6 * index])
        gm = np.abs(data[:, 3 + 6 * index])
        gds = np.abs(data[:, 5 + 6 * index])
        density = current * length / WIDTH_UM
        keep = density > 1e-14
        log_density = np.log(density[keep])
        if np.any(np.diff(log_density) <= 0):
            raise ValueError(f"drain current of L = {length} um does not rise with VGS")
        for target in DENSITIES:
            if not log_density[0] <= math.log(target) <= log_density[-1]:
                continue
            at = lambda values: float(np.interp(math.log(target), log_density, values[keep]))
            gate = at(vgs)
            gm_id = at(gm / np.maximum(current, 1e-30))
            gds_id = at(gds / np.maximum(current, 1e-30))
            rows.append({
                "corner": corner, "device": device, "l_um": length, "w_um": WIDTH_UM,
                "vsb": vsb, "id_sq_a": f"{target:.4e}", "vgs": f"{gate:.4f}",
                "gm_id": f"{gm_id:.3f}", "gds_id": f"{gds_id:.4e}",
                "gm_gds": f"{gm_id / gds_id:.1f}", "slope_n": f"{1.0 / (gm_id * thermal):.3f}",
            })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="sizing/tables")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    library = kit_library()
    jobs = [(device, corner, section, temp, vsb)
            for corner, section, temp in CORNERS
            for device, biases in SOURCE_BIAS.items()
            for vsb in biases]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, library), jobs))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in SOURCE_BIAS:
        path = out / f"{device}.csv"
        with path.open("w", newline="") as handle:
            handle.write(f"# generated by sizing/sweep.py: {device}, VDS = {VDS} V, "
                         f"W = {WIDTH_UM} um, do not edit\n")
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for job, rows in zip(jobs, results):
                if job[0] == device:
                    writer.writerows(rows)
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
