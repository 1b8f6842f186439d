# ==============================================================================
# breakdown.py   Pre-trim offset sigma broken down by device group
# ==============================================================================

# Each mismatch sample is run once with every device's mismatch and once for
# each group alone, the others held at nominal by mm_ok=0. The offset is the
# output at mid-code and measurement gain, at tt, in units of V(-40) from the
# nominal -32 and -30 dBm points of the same deck.

# The points are read at the core and carried to the output by the chain's DC
# gain, because the amplifier has not settled 10 ns after the RF starts.

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import deck as deck_module
from valdetect.powerpoint import period_mean
from valdetect.squarelaw import minus40_equivalent
from valdetect.waveform import read_table

DEVICES = ("npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rhigh", "rppd", "cap_cmim")
BLOCKS = ("biasgen", "detcore", "trimdac", "bbamp", "strongarm")

# group: (subcircuit name or its prefix, instance-name pattern)
GROUPS = {
    "detector_hbt":  ("detcore", r"XQ[12]$"),
    "replica_hbt":   ("detcore", r"XQ[34][a-h]$"),
    "bias_hbt":      ("detcore", r"XQb$"),
    "loads":         ("detcore", r"XRo[a-h]?$"),
    "base_res":      ("detcore", r"XRb"),
    "emitter_res":   ("detcore", r"XRe"),
    "trim_res":      ("detcore", r"XRs[dr]$"),
    "dac":           ("trimdac", r"."),
    "amplifier":     ("bbamp", r"."),
    "bias":          ("biasgen", r"."),
}

# bbamp broken down, run with --groups amp
AMPLIFIER_GROUPS = {
    "amp_signal_pair":      ("bbamp", r"XMS[PN]$"),
    "amp_feedback_pair":    ("bbamp", r"XMF[PN]$"),
    "amp_degeneration":     ("bbamp", r"X[RC]D[SF]$"),
    "amp_tails":            ("bbamp", r"XMT[SF][PN]$"),
    "amp_fold_sources":     ("bbamp", r"XMTFX[PN]$"),
    "amp_cascodes":         ("bbamp", r"XM[PN]C[PN]$"),
    "amp_cascode_sinks":    ("bbamp", r"XMBOT[PN]$"),
    "amp_cmfb":             ("bbamp", r"(XMC|XMS[UDK]|XRC)"),
    "amp_output":           ("bbamp", r"(XM[OL][PN]|XRZ[PN]|XCC[PN])$"),
    "amp_followers":        ("bbamp", r"XMFOL[PN]$"),
    "amp_follower_sources": ("bbamp", r"XMFS[PN]$"),
    "amp_feedback_res":     ("bbamp", r"XR[12][PN]$"),
    "amp_switches":         ("bbamp", r"XSW"),
    "amp_bias":             ("bbamp", r"(XMBT?|XMN[1-4C]|XMP[BFC4-6]|XMPT0|XR[PN]C|XRREF)$"),
}
GROUPS.update(AMPLIFIER_GROUPS)

BENCH = """
{supply}

{drivers}

{rf_source}
Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
op
let offset = v(outp) - v(outn)
echo "offset $&offset" > {name}.txt
{points}quit
.endc
.end
"""

POINTS = """let core_zero = v(xch.rep) - v(xch.det)
let supply = @vdd[dc]
set out_zero = "$&offset"
set core_zero = "$&core_zero"
alter vb0 dc = $&supply
op
let gain = (v(outp) - v(outn) - ($out_zero))/(v(xch.rep) - v(xch.det) - ($core_zero))
echo "gain $&gain" > {name}_gain.txt
alter vb0 dc = 0
foreach power -32 -30 99
  let amplitude = 0
  if $power < 50
    let amplitude = sqrt(200e-3*10^($power/10))
  end
  let negative = -amplitude
  alter @vrfp[sin] = [ 0 $&amplitude 79e9 ]
  alter @vrfn[sin] = [ 0 $&negative 79e9 ]
  tran 0.4p 10n 5.9n 0.4p
  let core = v(xch.rep) - v(xch.det)
  wrdata {name}_{$power}.txt core
  destroy all
end
"""


def statements(lines):
    """Lines grouped into statements, each with its continuation lines."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def blocks(group):
    """The block subcircuits, with mm_ok=0 on every kit device outside group
    (no change for group None)."""
    text = []
    for block in BLOCKS:
        cell = None
        for statement in statements((ROOT / f"spice/{block}.sp").read_text().splitlines()):
            first = statement[0]
            match = re.match(r"\.subckt\s+(\S+)", first, re.I)
            if match:
                cell = match.group(1)
            text.extend(statement)
            words = first.split()
            if group is None or not first[:1] in "xX":
                continue
            if not any(word in DEVICES for word in words[1:]):
                continue
            keep_cell, keep_name = GROUPS[group]
            if not (cell.startswith(keep_cell) and re.match(keep_name, words[0])):
                text.append("+ mm_ok=0")
    return "\n".join(text) + "\n"


def deck(folder, name, seed, group, points=False):
    text = deck_module.typical_header("breakdown: pre-trim offset by device group",
                                      None if group is None else seed)
    text += blocks(None if group in (None, "all") else group)
    for source in ("spice/channel.sp", "benches/fixture.sp"):
        text += deck_module.without_includes(ROOT / source) + "\n"
    text += deck_module.expand(BENCH.replace("{name}", name).replace(
        "{points}", POINTS.replace("{name}", name) if points else ""))
    deck_module.run(folder, name, text)
    return float((folder / f"{name}.txt").read_text().split()[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/breakdown")
    parser.add_argument("--groups", default="channel", choices=("channel", "amp", "both", "hbt"),
                        help="the channel's groups, bbamp's own, both, or the core's HBTs alone")
    parser.add_argument("--first-seed", type=int, default=1,
                        help="seed of the first sample; the samples take the seeds that follow")
    args = parser.parse_args()
    chosen = {"channel": [g for g in GROUPS if g not in AMPLIFIER_GROUPS],
              "amp": ["amplifier", *AMPLIFIER_GROUPS],
              "both": list(GROUPS),
              "hbt": ["detector_hbt", "replica_hbt"]}[args.groups]
    seeds = range(args.first_seed, args.first_seed + args.samples)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    deck_module.write_spiceinit(folder)

    nominal = deck(folder, "nominal", 1, None, points=True)
    outputs = {}
    for power in (-32, -30, 99):
        table = read_table(folder / f"nominal_{power}.txt", ["time", "core"])
        outputs[power] = period_mean(table["time"], table["core"], 79e9, 158)
    gain = float((folder / "nominal_gain.txt").read_text().split()[1])
    m40 = gain * minus40_equivalent([-32, -30],
                                    [outputs[-32] - outputs[99], outputs[-30] - outputs[99]])

    jobs = [(f"{group}_{seed}", seed, group) for seed in seeds
            for group in ["all", *chosen]]
    with ThreadPoolExecutor(args.jobs) as pool:
        values = dict(zip([job[0] for job in jobs],
                          pool.map(lambda job: deck(folder, *job), jobs)))

    print(f"chain_gain = {gain:.4f}")
    print(f"m40_uv = {1e6 * m40:.3f}")
    print(f"nominal_ratio = {nominal / m40:.3f}")
    full = np.array([values[f"all_{seed}"] for seed in seeds]) / m40
    print(f"{'pretrim':20s} mean {full.mean():+7.3f}  sigma {full.std(ddof=1):6.3f}  (V(-40))")
    summed = [group for group in chosen if group != "amplifier" or args.groups == "channel"]
    total = 0.0
    for group in ["all", *chosen]:
        ratios = np.array([values[f"{group}_{seed}"] - nominal for seed in seeds]) / m40
        sigma = ratios.std(ddof=1)
        if group in summed:
            total += sigma ** 2
        error = sigma / np.sqrt(len(ratios))
        print(f"{group:20s} mean {ratios.mean():+7.3f} +- {error:5.3f}  sigma {sigma:6.3f}  (V(-40))")
    print(f"{'sum of groups':20s} sigma {np.sqrt(total):6.3f}  (V(-40), in quadrature)")


if __name__ == "__main__":
    main()
