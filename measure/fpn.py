"""Fixed-pattern noise over the pixels of a flat field."""

import numpy as np

from measure.errors import MeasureError


def fpn_sigma(values):
    """Sample standard deviation (ddof=1) of the pixel values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"expected one value a pixel, got shape {values.shape}")
    if values.size < 2:
        raise MeasureError(f"{values.size} pixel values, at least 2 needed")
    if not np.all(np.isfinite(values)):
        bad = np.flatnonzero(~np.isfinite(values)).tolist()
        raise MeasureError(f"pixel values not finite at pixels {bad}")
    return float(np.std(values, ddof=1))
