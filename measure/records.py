"""Checks shared by the posts that read logic records of a transient."""

import numpy as np

from measure.errors import MeasureError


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
