"""Integrated noise contributions from an ngspice ASCII rawfile of the .noise summary plot."""

import math
import re
from pathlib import Path

from measure.errors import MeasureError
from measure.records import read_text

# per-source parts that ngspice lists beside each device's own total
PARTS = re.compile(r"[._](1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


def read_summary(path):
    """Names and values of a one-point ASCII rawfile (write with filetype=ascii)."""
    path = Path(path)
    lines = read_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII rawfile") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: variable line {line!r} is short")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables (one point expected)")
    values = []
    for field in fields[1:]:
        value = float(field)
        if not math.isfinite(value):
            raise MeasureError(f"{path}: value {field!r} is not finite")
        values.append(value)
    return dict(zip(names, values))


def device_totals(summary):
    """Each noisy device's integrated output noise (V rms), keyed by its instance path."""
    totals = {}
    for name, value in summary.items():
        match = re.fullmatch(r"onoise_total[._](.+)", name)
        if match and not PARTS.search(match.group(1)):
            totals[match.group(1)] = value
    if not totals:
        raise MeasureError("no device totals in the summary; was .noise run with pts_per_summary?")
    return totals


def flicker_total(summary):
    """Output noise of every device's 1/f part together (V rms)."""
    return math.sqrt(sum(value**2 for name, value in summary.items()
                         if name.startswith("onoise_total") and re.search(r"[._]1overf$", name)))
