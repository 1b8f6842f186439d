# ==============================================================================
# logic.py   Testbench of the trim search around the channel model
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import deck

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cal_sar.sv", "model/valdetect.sv", "tests/cal_sar_tb.sv"]
FIGURES = ["failures", "reset_unknowns"]
MARKER = "logic bench complete"


def run(command, folder, log):
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "cal_sar_tb.vvp"
    log_path = folder / "cal_sar_tb.log"

    # ---------------------------------------------------------------------------
    # Compile and run
    # ---------------------------------------------------------------------------

    with open(log_path, "w") as log:
        build = run(["iverilog", "-g2012", "-o", str(image),
                     *[str(ROOT / source) for source in SOURCES]], folder, log)
        if build.returncode != 0:
            sys.exit(f"iverilog failed; see {log_path}")
        simulation = run(["vvp", "-n", str(image)], folder, log)
    if simulation.returncode != 0 or "error" in simulation.stderr.lower():
        sys.exit(f"vvp failed with exit code {simulation.returncode}; see {log_path}")

    # ---------------------------------------------------------------------------
    # Counts and the closing line
    # ---------------------------------------------------------------------------

    lines = simulation.stdout.splitlines()
    if MARKER not in lines:
        sys.exit(f"the testbench did not reach its last line; see {log_path}")
    values = {}
    for name in FIGURES:
        found = [int(match.group(1)) for line in lines
                 if (match := re.fullmatch(rf"{name} = (\d+)", line))]
        if len(found) != 1:
            sys.exit(f"expected one '{name} = N' line, found {len(found)}; see {log_path}")
        values[name] = found[0]

    for line in lines:
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    deck.report_cpu()


if __name__ == "__main__":
    main()
