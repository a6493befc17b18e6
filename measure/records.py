"""File reads, record checks and threshold crossings shared by the measurement code."""

from pathlib import Path

import numpy as np

from measure.errors import MeasureError


def read_text(path):
    """A file's text, or a MeasureError that names the file."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None


def crossings(t, wave, threshold, rising=True):
    """Times at which wave crosses threshold, rising or falling, interpolated between samples.

    A sample at the threshold counts as above it.
    """
    high = wave >= threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + share * (t[index + 1] - t[index])


def check_records(t, named):
    """Time and the named records as float arrays, after checking that they line up.

    Time must be one-dimensional, at least two samples long and monotonic, and every record
    must have its shape and hold finite samples only.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time record has shape {t.shape}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    waves = {}
    for name, record in named.items():
        record = np.asarray(record, dtype=float)
        if record.shape != t.shape:
            raise MeasureError(f"{name} has shape {record.shape}, time has {t.shape}")
        if not np.all(np.isfinite(record)):
            raise MeasureError(f"{name} holds non-finite samples")
        waves[name] = record
    return t, waves
