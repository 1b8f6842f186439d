# ==============================================================================
# scalars.py   Readers of bench scalars, printed figures and run values
# ==============================================================================

import csv
import math
import re
from pathlib import Path

from .waveform import WaveformError


def read_scalars(path, names):
    """Read lines of 'name value' and return the named values as floats.
    Every name must be present once, with a finite number."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such scalar file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise WaveformError(f"{path}:{number}: expected 'name value': {line}")
        try:
            value = float(parts[1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: not a finite number: {line}")
        if parts[0] in values:
            raise WaveformError(f"{path}:{number}: {parts[0]} given twice")
        values[parts[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    return values


def read_printed(path, names):
    """Figures that a bench printed as 'name = number' in its log.  Every
    name must be printed exactly once, as a finite number."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such log")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise WaveformError(f"{path}: {name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise WaveformError(f"{path}: {name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}: {name} is not finite: {found[0]}")
        values[name] = value
    return values


def read_values(path):
    """Figures of a sign-off run's spec/values.csv, by row and then by where
    (corner or sample), and the unit of each row.  Every value must be a
    finite number, given once, and each row must keep one unit."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    values, units = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or []):
            raise WaveformError(f"{path}: header lacks row, where, value or unit")
        for record in reader:
            row, where = record["row"], record["where"]
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise WaveformError(f"{path}: {row} at {where}: not a number: "
                                    f"'{record['value']}'") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}: {row} at {where}: not finite")
            if where in values.setdefault(row, {}):
                raise WaveformError(f"{path}: {row} at {where} given twice")
            if units.setdefault(row, record["unit"]) != record["unit"]:
                raise WaveformError(f"{path}: {row} given in '{units[row]}' and "
                                    f"'{record['unit']}'")
            values[row][where] = value
    return values, units
