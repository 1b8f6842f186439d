# ==============================================================================
# plots.py   Datasheet plots from one sign-off run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from valdetect.scalars import read_printed, read_values
from valdetect.waveform import WaveformError, read_table

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
POWERS = range(-32, -7, 2)
BAND = (-30, -10)
ERROR_LIMIT = 1.0                        # dB
RESIDUAL_LIMIT = -40.0                   # dBm
CODES = 64
GAINS = {"measure": "measurement gain", "calibrate": "calibration gain"}
SIZE = (7.0, 4.5)                        # inches at 100 dpi
DPI = 100
PLOTS = ("powerpoints", "codes", "loopgain", "residual")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders and their figures
# ------------------------------------------------------------------------------

def run_folder(build, bench, where):
    folder = build / "spec" / bench / where
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of bench {bench}")
    return folder


def printed(path, names):
    try:
        return read_printed(path, names)
    except WaveformError as error:
        raise PlotError(str(error)) from None


def table(path, names):
    try:
        return read_table(path, names)
    except WaveformError as error:
        raise PlotError(str(error)) from None


# values.csv names "schematic" also for runs that took the extracted detcore,
# so the cells of each run are read from its own cells.spice.
def netlist_source(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing, so the netlist of the run is unknown")
    text = path.read_text(errors="replace")
    if not text.startswith("* The cells of bench"):
        raise PlotError(f"{path}: not a cell list written by signoff")
    extracted = re.findall(r"(?m)^\* (\w+), extracted by (\w+)$", text)
    if not extracted:
        return "all blocks schematic"
    cells = ", ".join(f"{cell} extracted by {tool}" for cell, tool in extracted)
    return f"{cells}, other blocks schematic"


def sources(folders):
    found = {label: netlist_source(folder) for label, folder in folders.items()}
    if len(set(found.values())) == 1:
        return next(iter(found.values()))
    return "; ".join(f"{label} {source}" for label, source in found.items())


def power_name(power):
    return f"m{-power}"


# ------------------------------------------------------------------------------
# Data of each plot
# ------------------------------------------------------------------------------

def load_powerpoints(build):
    output, error, folders = {}, {}, {}
    for corner in CORNERS:
        folder = run_folder(build, "ppe", corner)
        path = folder / "post.log"
        names = [f"{kind}_{power_name(p)}_{unit}" for kind, unit in (("out", "mv"), ("error", "db"))
                 for p in POWERS]
        figures = printed(path, names)
        output[corner] = np.array([figures[f"out_{power_name(p)}_mv"] for p in POWERS])
        error[corner] = np.array([figures[f"error_{power_name(p)}_db"] for p in POWERS])
        if np.any(output[corner] <= 0):
            raise PlotError(f"{path}: output not positive at every point")
        folders[corner] = folder
    return {"output": output, "error": error, "source": sources(folders)}


def trim_samples(build):
    found = {}
    for folder in (build / "spec" / "trim").glob("tt_sample_*"):
        match = re.fullmatch(r"tt_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            found[int(match.group(1))] = folder
    if not found:
        raise PlotError(f"{build / 'spec' / 'trim'}: no mismatch sample folders")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{build / 'spec' / 'trim'}: samples {numbers} are not 1 to {len(numbers)}")
    return {number: found[number] for number in numbers}


def load_codes(build):
    sweeps, trips = {}, {}
    samples = trim_samples(build)
    for number, folder in samples.items():
        sweep = table(folder / "sweep.txt", ["code", "out_cal"])
        if not np.array_equal(sweep["code"], np.arange(CODES)):
            raise PlotError(f"{folder / 'sweep.txt'}: codes are not 0 to {CODES - 1}")
        sweeps[number] = 1000 * sweep["out_cal"]
        path = folder / "command.log"
        figures = printed(path, ["code", "trip_mv"])
        code = figures["code"]
        if code != round(code) or not 0 <= code < CODES:
            raise PlotError(f"{path}: code {code:g} is not one of the {CODES} codes")
        trips[number] = (int(code), figures["trip_mv"])
    return {"sweeps": sweeps, "trips": trips,
            "source": sources({f"sample {n}": f for n, f in samples.items()})}


def load_loopgain(build):
    curves, folders = {}, {}
    for corner in CORNERS:
        folder = run_folder(build, "pm", corner)
        folders[corner] = folder
        for gain in GAINS:
            curve = table(folder / f"loopgain_{gain}.txt", ["frequency", "loop_db", "loop_deg"])
            if curve["frequency"].size < 2 or np.any(np.diff(curve["frequency"]) <= 0):
                raise PlotError(f"{folder / f'loopgain_{gain}.txt'}: frequency not increasing")
            curves[corner, gain] = curve

    names = [f"{corner}/loopgain_{gain}.txt" for corner, gain in curves]
    grids = [curve["frequency"] for curve in curves.values()]
    for name, grid in zip(names[1:], grids[1:]):
        if grid.shape != grids[0].shape or not np.allclose(grid, grids[0]):
            raise PlotError(f"{build / 'spec' / 'pm'}: frequencies of {name} differ from {names[0]}")
    return {"curves": curves, "source": sources(folders)}


def load_residual(build):
    path = build / "spec" / "values.csv"
    try:
        values, units = read_values(path)
    except WaveformError as error:
        raise PlotError(str(error)) from None
    rows = {"residual_zero_mismatch": {}, "offset_before_trim": {}}
    for name in rows:
        if units.get(name) != "dBm":
            raise PlotError(f"{path}: {name} in '{units.get(name)}', not dBm")
        for where, value in values[name].items():
            match = re.fullmatch(r"tt sample (\d+)", where)
            if not match:
                raise PlotError(f"{path}: {name} at '{where}', not a tt sample")
            rows[name][int(match.group(1))] = value

    samples = trim_samples(build)
    for name, values in rows.items():
        if sorted(values) != sorted(samples):
            raise PlotError(f"{path}: {name} has samples {sorted(values)}, "
                            f"the trim bench ran 1 to {len(samples)}")
    return {"rows": rows, "source": sources({f"sample {n}": f for n, f in samples.items()})}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_figure(rows=1):
    plot, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return plot, list(axes[:, 0])


def finish(plot, path, run, bench, source):
    plot.text(0.01, 0.01, f"{run}. {bench}, {source}.", fontsize=7, color="0.3",
              ha="left", va="bottom", wrap=True)
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    plot.savefig(path, dpi=DPI)
    plt.close(plot)


def draw_powerpoints(data, path, run):
    plot, (top, bottom) = new_figure(2)
    powers = np.array(POWERS)
    for corner in CORNERS:
        top.semilogy(powers, data["output"][corner], "o-", color=COLOURS[corner],
                     markersize=3, label=corner)
        bottom.plot(powers, data["error"][corner], "o-", color=COLOURS[corner], markersize=3)
    top.set_ylabel("outp - outn (mV)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(True, which="both", linewidth=0.3)

    bottom.axvspan(*BAND, color="0.92", label=f"fit band, {BAND[0]} to {BAND[1]} dBm")
    bottom.axhline(ERROR_LIMIT, color="0.4", linestyle="--", linewidth=0.8,
                   label=f"limit, {ERROR_LIMIT:g} dB")
    bottom.axhline(-ERROR_LIMIT, color="0.4", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("input power (dBm)")
    bottom.set_ylabel("power-point error (dB)")
    bottom.set_xlim(powers[0] - 1, powers[-1] + 1)
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    finish(plot, path, run, "ppe bench at tt, slow_cold and fast_hot", data["source"])


def draw_codes(data, path, run):
    plot, (axes,) = new_figure()
    codes = np.arange(CODES)
    for index, sweep in enumerate(data["sweeps"].values()):
        axes.plot(codes, sweep, color="tab:blue", linewidth=0.6, alpha=0.7,
                  label=f"samples 1 to {len(data['sweeps'])}" if index == 0 else None)
    found = np.array([code for code, _ in data["trips"].values()])
    trips = np.array([trip for _, trip in data["trips"].values()])
    axes.plot(found, trips, "o", color="tab:red", markersize=3.5,
              label="comparator trip at the code found")
    axes.set_xlabel("trim code")
    axes.set_ylabel("outp - outn at calibration gain (mV)")
    axes.set_xlim(0, CODES - 1)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, linewidth=0.3)
    finish(plot, path, run, "trim bench at tt, RF off", data["source"])


def draw_loopgain(data, path, run):
    plot, (top, bottom) = new_figure(2)
    styles = {"measure": "-", "calibrate": "--"}
    for corner in CORNERS:
        for gain in GAINS:
            curve = data["curves"][corner, gain]
            top.semilogx(curve["frequency"], curve["loop_db"], styles[gain],
                         color=COLOURS[corner], linewidth=1)
            bottom.semilogx(curve["frequency"], curve["loop_deg"], styles[gain],
                            color=COLOURS[corner], linewidth=1)

    top.axhline(0, color="0.4", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.grid(True, which="both", linewidth=0.3)

    # one entry a corner and one a gain
    handles = [plt.Line2D([], [], color=COLOURS[corner], linewidth=1, label=corner)
               for corner in CORNERS]
    handles += [plt.Line2D([], [], color="0.3", linestyle=styles[gain], linewidth=1, label=words)
                for gain, words in GAINS.items()]
    bottom.legend(handles=handles, loc="lower left", fontsize=7, ncol=2)
    bottom.axhline(-180, color="0.4", linewidth=0.6)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    finish(plot, path, run, "pm bench, differential loop broken at the follower gates, "
           "two injections, 2 pF on each output",
           data["source"])


def draw_residual(data, path, run):
    plot, (axes,) = new_figure()
    residual = data["rows"]["residual_zero_mismatch"]
    offset = data["rows"]["offset_before_trim"]
    samples = sorted(residual)
    axes.plot(samples, [offset[n] for n in samples], "s", color="0.5", markerfacecolor="none",
              label="offset before trim")
    axes.plot(samples, [residual[n] for n in samples], "o", color="tab:blue",
              label="residual after the code search")
    axes.axhline(RESIDUAL_LIMIT, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"limit {RESIDUAL_LIMIT:g} dBm")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("equivalent input power (dBm)")
    axes.set_xticks(samples)
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, fontsize=8,
                frameon=False)
    axes.grid(True, linewidth=0.3)
    finish(plot, path, run, "trim bench at tt", data["source"])


LOADERS = {"powerpoints": load_powerpoints, "codes": load_codes,
           "loopgain": load_loopgain, "residual": load_residual}
DRAWERS = {"powerpoints": draw_powerpoints, "codes": draw_codes,
           "loopgain": draw_loopgain, "residual": draw_residual}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run")
    parser.add_argument("build", nargs="?", default=str(ROOT / "build/signoff/valdetect"))
    parser.add_argument("--run", required=True, help='e.g. "CI run of commit 1d14180, 2026-12-24"')
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()

    build = Path(arguments.build)
    if not (build / "spec").is_dir():
        sys.exit(f"plots: {build}: no spec folder of a sign-off run")

    # every file is read before any plot is written
    try:
        loaded = {name: LOADERS[name](build) for name in arguments.only}
    except PlotError as error:
        sys.exit(f"plots: {error}")

    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name, data in loaded.items():
        path = Path(arguments.out) / f"plot_{name}.png"
        DRAWERS[name](data, path, arguments.run)
        print(path)


if __name__ == "__main__":
    main()
