# ==============================================================================
# cputime.py   Time of each bench from the sign-off run logs
# ==============================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATTERNS = {
    "cpu": re.compile(r"^Total CPU time \(seconds\) = ([0-9.eE+-]+)", re.M),
    "analysis": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M),
}


def bench_of(log, signoff):
    """(configuration, stage, bench) of one run's log: stage is spec, or the
    fault whose copy ran it."""
    parts = log.relative_to(signoff).parts
    config = parts[0]
    if parts[1] == "faults":
        return config, f"fault {parts[2]}", parts[5]
    return config, "spec", parts[2]


def main():
    signoff = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"
    logs = sorted(signoff.glob("*/spec/*/*/run.log")) \
        + sorted(signoff.glob("*/spec/*/*/command.log")) \
        + sorted(signoff.glob("*/faults/*/run/spec/*/*/run.log")) \
        + sorted(signoff.glob("*/faults/*/run/spec/*/*/command.log"))
    if not logs:
        print(f"no bench logs under {signoff}")
        return

    # A command bench prints its own CPU time. A deck prints ngspice's analysis
    # time before every reset, which clears it, and at its end, so its lines
    # add; that figure follows the wall clock, so it reads high on a loaded
    # machine.
    totals = defaultdict(lambda: {"runs": 0, "cpu": 0.0, "unread": 0})
    for log in logs:
        text = log.read_text(errors="replace")
        found = {key: [float(value) for value in pattern.findall(text)]
                 for key, pattern in PATTERNS.items()}
        entry = totals[bench_of(log, signoff)]
        entry["runs"] += 1
        if found["cpu"]:
            entry["cpu"] += found["cpu"][-1]
        elif found["analysis"]:
            entry["cpu"] += sum(found["analysis"])
        else:
            entry["unread"] += 1

    print(f"{'configuration':14s} {'stage':30s} {'bench':12s} {'runs':>5s} {'minutes':>8s}")
    for (config, stage, bench), entry in sorted(totals.items()):
        note = f"  ({entry['unread']} runs print no time)" if entry["unread"] else ""
        print(f"{config:14s} {stage:30s} {bench:12s} {entry['runs']:5d} "
              f"{entry['cpu'] / 60:8.1f}{note}")
    cpu = sum(entry["cpu"] for entry in totals.values())
    print(f"benches in all: {cpu / 60:.1f} minutes (CPU for command benches, "
          f"ngspice analysis time for decks)")


if __name__ == "__main__":
    main()
