#!/usr/bin/env python3
# ==============================================================================
# mos_table.py   gm/ID tables of the low-voltage MOS devices
# ==============================================================================
"""Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and write one CSV per
device and corner into sizing/ (lv_nmos_tt.csv, lv_pmos_slow_cold.csv, ...).

Usage: python3 sizing/mos_table.py [--corner tt] [--device nmos]
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "bbamp" / "sizing"
OUT = ROOT / "sizing"

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

WIDTH_UM   = 10.0
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0)
VDS        = 0.3
VGS_STOP   = 1.2
VGS_STEP   = 0.025
Z1_UM      = 0.34          # kit's source/drain extension for as, ad, ps, pd

CORNERS = {
    "tt":        {"mos": "mos_tt", "temp": 27},
    "slow_cold": {"mos": "mos_ss", "temp": -40},
    "fast_hot":  {"mos": "mos_ff", "temp": 125},
}

DEVICES = {
    "nmos": {"subckt": "sg13_lv_nmos", "sign": 1.0},
    "pmos": {"subckt": "sg13_lv_pmos", "sign": -1.0},
}

QUANTITIES = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol")

COLUMNS = ("l_um", "vgs_v", "id_a", "id_w_a_per_um", "gm_id_per_v",
           "gm_gds", "gds_s", "vth_v", "ft_ghz")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instance_name(index):
    return f"xm{index}"


def osdi_path(index, device):
    return f"@n.{instance_name(index)}.n{device['subckt']}"


def write_deck(path, device, corner, data_file):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sign = device["sign"]
    area = WIDTH_UM * Z1_UM
    perimeter = 2 * (WIDTH_UM + Z1_UM)

    lines = [
        f"gm/ID sweep of {device['subckt']} at {corner}",
        f".lib {models}/cornerMOSlv.lib {CORNERS[corner]['mos']}",
        f".temp {CORNERS[corner]['temp']}",
        "",
        f"vgate gate 0 0",
        f"vdrain drain 0 {sign * VDS}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(
            f"{instance_name(index)} drain gate 0 0 {device['subckt']} "
            f"w={WIDTH_UM}u l={length}u ng=1 as={area:.4f}p ad={area:.4f}p "
            f"ps={perimeter:.4f}u pd={perimeter:.4f}u")

    saved = []
    for index in range(len(LENGTHS_UM)):
        base = osdi_path(index, device)
        saved += [f"{base}[{name}]" for name in QUANTITIES]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"dc vgate 0 {sign * VGS_STOP} {sign * VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Run and tabulate
# ------------------------------------------------------------------------------

def run_corner(device_name, corner):
    device = DEVICES[device_name]
    stem = f"lv_{device_name}_{corner}"
    deck = WORK / f"{stem}.sp"
    data = WORK / f"{stem}.dat"
    if data.exists():
        data.unlink()
    write_deck(deck, device, corner, data.name)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, env=env,
                            capture_output=True, text=True)
    (WORK / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        sys.exit(f"ngspice failed for {stem}, see {WORK / (stem + '.log')}")

    table = np.loadtxt(data, skiprows=1, ndmin=2)
    vgs = np.abs(table[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        first = 1 + index * len(QUANTITIES)

        def column(quantity):
            return table[:, first + QUANTITIES.index(quantity)]

        current = np.abs(column("ids"))
        gm = np.abs(column("gm"))
        gds = np.abs(column("gds"))
        cgg = np.abs(column("cgg")) + np.abs(column("cgsol")) + np.abs(column("cgdol"))
        vth = np.abs(column("vth"))
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(current > 0, gm / current, np.nan)
            gain = np.where(gds > 0, gm / gds, np.nan)
            ft = np.where(cgg > 0, gm / (2 * np.pi * cgg) / 1e9, np.nan)
        for point in range(len(vgs)):
            rows.append((length, vgs[point], current[point], current[point] / WIDTH_UM,
                         gm_id[point], gain[point], gds[point], vth[point], ft[point]))
    return stem, rows


def write_csv(stem, device_name, corner, rows):
    header = (
        f"# generated by sizing/mos_table.py, do not edit; sg13_lv_{device_name} "
        f"W={WIDTH_UM} um ng=1 |VDS|={VDS} V corner={corner} "
        f"({CORNERS[corner]['mos']}, {CORNERS[corner]['temp']} C); "
        "ft from gm over cgg plus both overlaps")
    with open(OUT / f"{stem}.csv", "w") as handle:
        handle.write(header + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:.2f},{row[1]:.3f},{row[2]:.4e},{row[3]:.4e},"
                         f"{row[4]:.3f},{row[5]:.2f},{row[6]:.4e},{row[7]:.4f},{row[8]:.3f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--device", choices=DEVICES, action="append")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    WORK.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, WORK / ".spiceinit")

    for device_name in args.device or DEVICES:
        for corner in args.corner or CORNERS:
            stem, rows = run_corner(device_name, corner)
            write_csv(stem, device_name, corner, rows)
            print(f"{stem}.csv  {len(rows)} rows")


if __name__ == "__main__":
    main()
