"""Power-down sequence of a wake-and-scan cycle, from the pd and valid records of a transient."""

import numpy as np

from measure.errors import MeasureError
from measure.records import check_records, crossings


def power_down_sequence(t, pd, valid, threshold, t_start, awake_held=False):
    """Check pd over one cycle started at t_start, and time its edges.

    The cycle is right when pd is high from the record's start to t_start, falls once after
    t_start, stays low wherever valid is high, and is high again at the record's end. With
    awake_held, awake rose with the start and stayed high, so pd must instead stay low from its
    release to the record's end. Returns (errors, t_release, t_power_down), where errors counts
    the failed conditions among those four and a missing edge time is None.
    """
    t, waves = check_records(t, {"pd": pd, "valid": valid})
    if not t[0] < t_start < t[-1]:
        raise MeasureError(f"start at {t_start:.4g} s lies outside the record")

    pd_high = waves["pd"] > threshold
    errors = 0

    # asleep before the start
    if not np.all(pd_high[t < t_start]):
        errors += 1

    # one release after the start
    falls = crossings(t, waves["pd"], threshold, rising=False)
    falls = falls[falls > t_start]
    t_release = float(falls[0]) if falls.size else None
    if falls.size != 1:
        errors += 1

    # powered while any flag is valid
    if np.any(pd_high & (waves["valid"] > threshold)):
        errors += 1

    # asleep again at the end, or still powered with awake held
    rises = crossings(t, waves["pd"], threshold, rising=True)
    rises = rises[rises > t_start]
    t_power_down = float(rises[-1]) if rises.size else None
    if awake_held:
        if rises.size or pd_high[-1]:
            errors += 1
    elif not pd_high[-1]:
        errors += 1

    return errors, t_release, t_power_down


def settle_wait(t, clock, strobe, threshold, t_start, t_release, cycles):
    """Check that the first strobe after t_start comes at least `cycles` clock periods after t_release.

    The clock period is the median spacing of the clock's rising edges. Returns (errors, wait),
    where wait is the time from t_release to the first strobe in clock periods. A missing release
    or strobe is one error and leaves wait None.
    """
    t, waves = check_records(t, {"clock": clock, "strobe": strobe})
    if not t[0] < t_start < t[-1]:
        raise MeasureError(f"start at {t_start:.4g} s lies outside the record")
    if cycles <= 0:
        raise MeasureError(f"settle count of {cycles} cycles")

    edges = crossings(t, waves["clock"], threshold)
    if edges.size < 3:
        raise MeasureError(f"clock rises {edges.size} times, too few for its period")
    period = float(np.median(np.diff(edges)))

    strobes = crossings(t, waves["strobe"], threshold)
    strobes = strobes[strobes > t_start]
    if t_release is None or strobes.size == 0:
        return 1, None

    wait = (float(strobes[0]) - t_release) / period
    return int(wait < cycles), wait
