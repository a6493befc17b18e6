"""Settling time of a transient record to a known final value."""

import numpy as np

from measure.errors import MeasureError, check_record


def _check_record(t, v):
    t, v = check_record(t, v)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def settle_time(t, v, final, tolerance, t_start):
    """Time from t_start until v enters, for good, a band of +/-tolerance around final.

    final must come from outside the record (an operating point, or a run long enough to have
    settled), because a record's own last sample hides a slow tail. The record must end inside
    the band, or it is too short to tell.
    """
    t, v = _check_record(t, v)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance!r}")
    if not np.isfinite(final):
        raise MeasureError(f"final value is not finite: {final!r}")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:.4g} lies outside the record")
    error = np.abs(v - final)

    # settled at the end
    if error[-1] > tolerance:
        raise MeasureError(
            f"not settled: the record ends {error[-1]:.4g} from the final value at {t[-1]:.4g}, "
            f"tolerance {tolerance:.4g}"
        )

    # last sample outside the band
    after = np.flatnonzero(t >= t_start)
    outside = after[error[after] > tolerance]
    if outside.size == 0:
        raise MeasureError(f"record never leaves +/-{tolerance:.4g} of its final value after t_start")
    last = outside[-1]

    # the band edge is crossed between samples last and last + 1
    t0, t1 = t[last], t[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0)
    return float(crossing - t_start)


def settle_time_all(t, records, finals, tolerance, t_start):
    """Latest settle_time over several records sharing one time axis, each with its final value."""
    if len(records) == 0:
        raise MeasureError("no records to settle")
    if len(finals) != len(records):
        raise MeasureError(f"{len(records)} records but {len(finals)} final values")

    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance!r}")

    # A failure names the record furthest from its final value, not the first one found off.
    unsettled = []
    for index, (v, final) in enumerate(zip(records, finals)):
        _, values = _check_record(t, v)
        end_error = abs(values[-1] - final)
        if end_error > tolerance:
            unsettled.append((end_error, index))
    if unsettled:
        end_error, index = max(unsettled)
        raise MeasureError(
            f"not settled: {len(unsettled)} of {len(records)} records end outside "
            f"+/-{tolerance:.4g}, the furthest (record {index}) {end_error:.4g} from its final "
            f"value at {t[-1]:.4g}"
        )
    return max(settle_time(t, v, final, tolerance, t_start) for v, final in zip(records, finals))
