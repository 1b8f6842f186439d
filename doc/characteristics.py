# ==============================================================================
# characteristics.py   Datasheet tables from a sign-off run's values
# ==============================================================================

import argparse
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from trim import DRIFT_SAMPLES
from valdetect.scalars import read_printed, read_values
from valdetect.waveform import WaveformError

DATASHEET = ROOT / "doc/datasheet.rst"
CONFIGS = [ROOT / "signoff/valdetect.limits.toml", ROOT / "signoff/valdetect.toml"]
CROSSING = ROOT / "signoff/crossing.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
BLOCKS = ["characteristics", "model", "crossing"]

# ------------------------------------------------------------------------------
# Rows by group, with the datasheet's words for them
# ------------------------------------------------------------------------------

GROUPS = [
    ("RF input and square-law", [
        ("return_loss_76", "Differential return loss, 76 GHz"),
        ("return_loss_81", "Differential return loss, 81 GHz"),
        ("return_loss_cm_76", "Common-mode return loss, 76 GHz"),
        ("return_loss_cm_81", "Common-mode return loss, 81 GHz"),
        ("power_point_error", "Power-point error, -30 to -10 dBm"),
        ("error_band_wide", "Power-point error, -32 to -8 dBm"),
        ("responsivity_spread", "Responsivity against the typical value"),
        ("trim_lsb", "Trim step over V(-40)"),
        ("follower_headroom", "Follower margin below vdd at the -8 dBm output"),
        ("follower_gain", "DC transfer gain error at the -8 dBm output"),
    ]),
    ("calibration and whole-channel", [
        ("calibration_cycles", "Clock cycles from start to done"),
        ("residual_zero", "Residual after calibration, no RF"),
        ("residual_half_step", "Residual after the DC code search, in code steps"),
        ("calibration_edge", "Code error with the true code at 47 to 48"),
        ("channel_corners", "Error at -30, -20 and -10 dBm against the channel's fit"),
        ("supply_current", "Supply current"),
        ("output_noise", "Output noise, 1 kHz to 1 MHz (.noise estimate)"),
    ]),
    ("amplifier, comparator and trim", [
        ("phase_margin_measure", "Phase margin, measurement gain"),
        ("phase_margin_calibrate", "Phase margin, calibration gain"),
        ("amplifier_gbw", "Loop unity-gain frequency, measurement gain"),
        ("calibration_gain", "Calibration gain"),
        ("calibration_settling", "Settling time constant, calibration gain"),
        ("cmfb_phase_margin", "CMFB phase margin, measurement gain"),
        ("cmfb_phase_margin_calibrate", "CMFB phase margin, calibration gain"),
        ("comparator_delay", "Comparator clock-to-output delay"),
        ("trim_dac_dnl", "Trim DAC largest step error"),
        ("trim_dac_half_step", "Calibration half-step over the code step"),
        ("trim_reference_start_time", "Trim reference start time after the supply is up"),
    ]),
    ("model", [
        ("model_agreement", "Model against transistors at -20 dBm"),
    ]),
]

MODEL = [
    ("responsivity", "Responsivity at det - rep", "V/mW", 1),
    ("expansion", "Expansion", "1/mW", 1),
    ("core_zero", "det - rep at code 32, no RF", "µV", 1e6),
    ("trim_step", "Trim step at det - rep", "µV", 1e6),
    ("cal_shift", "Shift while cal is high", "steps", 1),
    ("gain_measure", "Measurement gain", "", 1),
    ("gain_calibrate", "Calibration gain", "", 1),
    ("tau_measure_ns", "Time constant, measurement gain", "ns", 1),
    ("tau_calibrate_ns", "Time constant, calibration gain", "ns", 1),
    ("common_mode", "Output common mode", "V", 1),
    ("comp_offset", "Comparator offset at the outputs", "µV", 1e6),
    ("out_m20_mv", "Transistors' output at -20 dBm", "mV", 1),
    ("model_out_m20_mv", "Model output at -20 dBm", "mV", 1),
    ("error_m20_signed_db", "Model error at -20 dBm", "dB", 1),
]

SAMPLED = [
    ("offset_before_trim", "Offset before trim"),
    ("residual_zero_mismatch", "Residual after the code search"),
]


def fail(message):
    sys.exit(f"characteristics.py: {message}")


def read_rows():
    rows = {}
    for path in CONFIGS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) or "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def table(title, header, lines):
    out = [title, "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def model_table(folder):
    names = [entry[0] for entry in MODEL]
    try:
        printed = {corner: read_printed(folder / f"spec/model/{corner}/command.log", names)
                   for corner in CORNERS}
    except WaveformError as error:
        fail(str(error))
    body = []
    for name, label, unit, scale in MODEL:
        body.append([label] + [number(scale * printed[corner][name]) for corner in CORNERS]
                    + [unit])
    return table("The table below gives the model's parameters and its check at each corner.",
                 ["Parameter"] + CORNERS + ["Unit"], body)


def trim_table(folder, count):
    """Pre-trim offset in V(-40), samples beyond the trim range and the drift
    to -40 C, from the trim bench's own logs."""
    logs = [folder / f"spec/trim/tt_sample_{sample}/command.log" for sample in range(1, count + 1)]
    try:
        figures = [read_printed(log, ["offset_pretrim_ratio", "in_range"]) for log in logs]
        cold = [read_printed(log, ["residual_cold_dbm"])["residual_cold_dbm"]
                for log in logs[:DRIFT_SAMPLES]]
    except WaveformError as error:
        fail(str(error))
    offsets = [figure["offset_pretrim_ratio"] for figure in figures]
    outside = sum(figure["in_range"] == 0 for figure in figures)
    body = [
        ["Offset before trim, mean and sigma",
         f"{statistics.mean(offsets):.1f} and {statistics.stdev(offsets):.1f} V(-40)"],
        ["Samples whose offset lies beyond the trim range", f"{outside} of {count}"],
        [f"Residual at -40 C with the code found at 27 C, samples 1 to {DRIFT_SAMPLES}",
         f"{min(cold):.2f} to {max(cold):.2f} dBm"],
    ]
    return table("The table below gives the trim bench's own figures over the same samples.",
                 ["Figure", "Value"], body)


def crossing_table(folder):
    """Every row of the crossing configuration with its one value."""
    config = tomllib.loads(CROSSING.read_text())
    corner = config["corner"][0]["name"]
    try:
        values, _ = read_values(folder / "spec/values.csv")
    except WaveformError as error:
        fail(str(error))
    body = []
    for spec in config["spec"]:
        found = values.get(spec["name"], {})
        if corner not in found:
            fail(f"crossing row {spec['name']} has no value at {corner}")
        body.append([spec["about"][0].upper() + spec["about"][1:], number(found[corner]),
                     spec.get("unit", ""), limit_text(spec)])
    return table(f"The table below gives every row at {corner}.",
                 ["Parameter", "Value", "Unit", "Limit"], body)


def build(values, rows, run, folder):
    lines = []
    for title, entries in GROUPS:
        body = []
        for name, label in entries:
            if name not in values:
                fail(f"row {name} has no value in the run")
            spec = rows[name]
            found = values[name]
            at_corners = [found[corner] for corner in CORNERS if corner in found]
            if "tt" not in found:
                fail(f"row {name} has no typical value")
            if len(at_corners) == 3:
                least, most = number(min(at_corners)), number(max(at_corners))
            elif spec.get("corners") == ["tt"] and len(at_corners) == 1:
                least, most = "", ""
            else:
                fail(f"row {name} lacks a corner")
            body.append([label, least, number(found["tt"]), most, spec.get("unit", ""),
                         limit_text(spec)])
        lines += table(f"The table below gives the {title} figures.",
                       ["Parameter", "Min", "Typ", "Max", "Unit", "Limit"], body)

    body = []
    for name, label in SAMPLED:
        samples = [value for where, value in values.get(name, {}).items() if "sample" in where]
        if len(samples) != rows[name].get("samples"):
            fail(f"row {name} holds {len(samples)} samples, not {rows[name].get('samples')}")
        over = sum(value > rows[name]["max"] for value in samples) if "max" in rows[name] else ""
        body.append([label, number(min(samples)), number(statistics.median(samples)),
                     number(max(samples)), rows[name].get("unit", ""), limit_text(rows[name]),
                     str(over)])
    lines += table(f"The table below gives the mismatch figures over {len(samples)} samples at "
                   "the typical corner.",
                   ["Parameter", "Min", "Median", "Max", "Unit", "Limit", "Samples over"], body)
    lines += trim_table(folder, len(samples))
    return {"characteristics": lines, "model": model_table(folder)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/valdetect")
    parser.add_argument("--crossing", default="build/signoff/crossing",
                        help="sign-off run of signoff/crossing.toml")
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    arguments = parser.parse_args()

    try:
        values, _ = read_values(Path(arguments.folder) / "spec/values.csv")
    except WaveformError as error:
        fail(str(error))
    generated = build(values, read_rows(), arguments.run, Path(arguments.folder))
    generated["crossing"] = crossing_table(Path(arguments.crossing))

    text = DATASHEET.read_text().splitlines()
    for block in BLOCKS:
        begin, end = f".. begin generated {block}", f".. end generated {block}"
        if text.count(begin) != 1 or text.count(end) != 1:
            fail(f"{DATASHEET} must hold one '{begin}' and one '{end}' line")
        start, stop = text.index(begin), text.index(end)
        note = f".. Generated by doc/characteristics.py from {arguments.run}; do not edit by hand."
        text = text[:start + 1] + ["", note, ""] + generated[block] + text[stop:]
    DATASHEET.write_text("\n".join(text) + "\n")
    print(f"tables written into {DATASHEET}")


if __name__ == "__main__":
    main()
