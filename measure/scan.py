"""Scan decode from the logic outputs of a transient run."""

import numpy as np

from measure.edges import PIXELS, edge_pixels
from measure.errors import MeasureError
from measure.records import check_records, crossings

SAMPLE_DELAY = 250e-9
GUARD_SHARE = 0.2


def decode_scan(t, clock, pix, valid, flag_p, flag_n, threshold, delay=SAMPLE_DELAY):
    """Return (pixel, flag_p, flag_n) for every clock cycle with valid high.

    Each signal is sampled at a rising clock edge plus delay. pix is the list of the
    pix0..pix4 records, pix0 first. A cycle whose sample time falls past the end of
    the record is not decoded.
    """
    if len(pix) != 5:
        raise MeasureError(f"expected the 5 records pix0..pix4, got {len(pix)}")
    named = {"clk": clock, "valid": valid, "flag_p": flag_p, "flag_n": flag_n}
    named.update({f"pix{bit}": record for bit, record in enumerate(pix)})
    t, waves = check_records(t, named)

    edges = crossings(t, waves["clk"], threshold)
    if edges.size == 0:
        raise MeasureError(f"clk never rises through {threshold:.4g} V")
    samples = edges + delay
    samples = samples[samples <= t[-1]]

    # a level near the threshold is neither 0 nor 1, so it stops the decode
    guard = GUARD_SHARE * threshold

    def bit(name, when):
        level = float(np.interp(when, t, waves[name]))
        if abs(level - threshold) < guard:
            raise MeasureError(
                f"{name} at {level:.3f} V at t = {when:.6g} s, too near the {threshold:.3f} V threshold"
            )
        return level > threshold

    records = []
    for when in samples:
        if not bit("valid", when):
            continue
        pixel = sum(bit(f"pix{index}", when) << index for index in range(5))
        records.append((pixel, bit("flag_p", when), bit("flag_n", when)))
    return records


def check_one_scan(records):
    """Raise unless the records are exactly one scan, pixels 0 to 31 once each and in order."""
    pixels = [pixel for pixel, _, _ in records]
    if pixels != list(range(PIXELS)):
        raise MeasureError(f"expected one scan of pixels 0 to {PIXELS - 1}, read {len(pixels)} records: {pixels}")


def expected_flags(pixel, step_dir, step_at=16):
    """(flag_p, flag_n) that a pixel must give for a step in step_dir at step_at (0 for a flat field)."""
    if step_dir == 0:
        return False, False
    bright, dark = edge_pixels(step_dir, step_at)
    return pixel == bright, pixel == dark


def flag_errors(records, step_dir, step_at=16):
    """Count the pixels whose flags are wrong or that are missing, repeated or out of order."""
    if step_dir not in (1, 0, -1):
        raise MeasureError(f"step_dir must be +1, 0 or -1, got {step_dir!r}")

    wrong = set()
    seen = set()
    highest = -1
    for pixel, flag_p, flag_n in records:
        if not 0 <= pixel < PIXELS:
            raise MeasureError(f"pixel {pixel} out of range 0..{PIXELS - 1}")
        if pixel in seen or pixel < highest:
            wrong.add(pixel)
        if (bool(flag_p), bool(flag_n)) != expected_flags(pixel, step_dir, step_at):
            wrong.add(pixel)
        seen.add(pixel)
        highest = max(highest, pixel)

    missing = set(range(PIXELS)) - seen
    return len(wrong | missing)
