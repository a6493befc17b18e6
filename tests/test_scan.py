import numpy as np
import pytest

from measure import MeasureError, decode_scan, flag_errors
from measure.scan import check_one_scan

VCCD = 1.8
PERIOD = 1e-6
EDGE = 1e-9
OUTPUT_DELAY = 20e-9
T = np.arange(0.0, 35e-6, 5e-9)


def wave(changes, start=0):
    """Logic record from (time, level) changes with EDGE-long ramps."""
    times, levels = [T[0]], [start * VCCD]
    for when, level in changes:
        times += [when, when + EDGE]
        levels += [levels[-1], level * VCCD]
    times.append(T[-1])
    levels.append(levels[-1])
    return np.interp(T, times, levels)


def bench_scan(pattern, skip=(), flag_delay=OUTPUT_DELAY):
    """Waveforms of one scan: pixel k leaves on the rising edge of cycle k + 1."""
    clock = []
    for cycle in range(35):
        rise = 0.5e-6 + cycle * PERIOD
        clock += [(rise, 1), (rise + PERIOD / 2, 0)]
    pix = [[] for _ in range(5)]
    valid, flag_p, flag_n = [], [], []
    for pixel in range(32):
        when = 0.5e-6 + (pixel + 1) * PERIOD + OUTPUT_DELAY
        for bit in range(5):
            pix[bit].append((when, (pixel >> bit) & 1))
        valid.append((when, 0 if pixel in skip else 1))
        p, n = pattern.get(pixel, (0, 0))
        flag_p.append((when - OUTPUT_DELAY + flag_delay, p))
        flag_n.append((when - OUTPUT_DELAY + flag_delay, n))
    end = 0.5e-6 + 33 * PERIOD + OUTPUT_DELAY
    valid.append((end, 0))
    return dict(
        t=T,
        clock=wave(clock),
        pix=[wave(changes) for changes in pix],
        valid=wave(valid),
        flag_p=wave(flag_p + [(end, 0)]),
        flag_n=wave(flag_n + [(end, 0)]),
        threshold=VCCD / 2,
    )


PATTERNS = {1: {16: (1, 0), 15: (0, 1)}, -1: {15: (1, 0), 16: (0, 1)}, 0: {}}


@pytest.mark.parametrize("step_dir", [1, -1, 0])
def test_decode_clean_scan(step_dir):
    records = decode_scan(**bench_scan(PATTERNS[step_dir]))
    assert [pixel for pixel, _, _ in records] == list(range(32))
    flagged = {pixel: (p, n) for pixel, p, n in records if p or n}
    assert flagged == {pixel: (bool(p), bool(n)) for pixel, (p, n) in PATTERNS[step_dir].items()}
    assert flag_errors(records, step_dir) == 0


@pytest.mark.parametrize("scan_dir, judged_dir, errors", [(1, -1, 2), (-1, 1, 2), (1, 0, 2), (0, 1, 2)])
def test_wrong_direction_counts(scan_dir, judged_dir, errors):
    records = decode_scan(**bench_scan(PATTERNS[scan_dir]))
    assert flag_errors(records, judged_dir) == errors


@pytest.mark.parametrize("step_dir", [1, -1])
def test_missing_pixel(step_dir):
    records = decode_scan(**bench_scan(PATTERNS[step_dir], skip={7}))
    assert 7 not in [pixel for pixel, _, _ in records]
    assert len(records) == 31
    assert flag_errors(records, step_dir) == 1


def test_missing_edge_pixel():
    records = decode_scan(**bench_scan(PATTERNS[1], skip={16}))
    assert flag_errors(records, 1) == 1


def test_false_flag_counts():
    records = decode_scan(**bench_scan({16: (1, 0), 15: (0, 1), 17: (1, 0)}))
    assert flag_errors(records, 1) == 1


@pytest.mark.parametrize("delay, errors", [(250e-9, 0), (50e-9, 3)])
def test_sampled_after_delay(delay, errors):
    # flags that leave 100 ns after pix pair with the previous pixel when sampled early
    waves = bench_scan(PATTERNS[1], flag_delay=100e-9)
    records = decode_scan(**waves, delay=delay)
    assert [pixel for pixel, _, _ in records] == list(range(32))
    assert flag_errors(records, 1) == errors


def perfect():
    return [(pixel, pixel == 16, pixel == 15) for pixel in range(32)]


def test_repeated_pixel():
    records = perfect()
    records.insert(10, (9, False, False))
    assert flag_errors(records, 1) == 1


def test_out_of_order():
    records = perfect()
    records[20], records[21] = records[21], records[20]
    assert flag_errors(records, 1) == 1


def test_empty_scan_counts_every_pixel():
    assert flag_errors([], 0) == 32


def test_undefined_level_raises():
    waves = bench_scan(PATTERNS[1])
    waves["flag_n"] = np.full_like(T, VCCD / 2)
    with pytest.raises(MeasureError, match="flag_n"):
        decode_scan(**waves)


def test_no_clock_raises():
    waves = bench_scan(PATTERNS[1])
    waves["clock"] = np.zeros_like(T)
    with pytest.raises(MeasureError, match="never rises"):
        decode_scan(**waves)


@pytest.mark.parametrize("step_dir", [2, None])
def test_bad_direction_raises(step_dir):
    with pytest.raises(MeasureError):
        flag_errors(perfect(), step_dir)


@pytest.mark.parametrize("step_dir", [1, -1])
@pytest.mark.parametrize("step_at", [1, 31])
def test_step_beside_an_end_is_judged_there(step_dir, step_at):
    bright, dark = (step_at, step_at - 1) if step_dir == 1 else (step_at - 1, step_at)
    records = decode_scan(**bench_scan({bright: (1, 0), dark: (0, 1)}))
    assert flag_errors(records, step_dir, step_at) == 0
    assert flag_errors(records, step_dir) == 4
    assert flag_errors(records, -step_dir, step_at) == 2


def test_one_scan_passes():
    check_one_scan(decode_scan(**bench_scan(PATTERNS[1])))


@pytest.mark.parametrize("garble", ["missing", "repeated", "swapped", "second scan", "empty"])
def test_anything_but_one_scan_raises(garble):
    records = perfect()
    if garble == "missing":
        records = decode_scan(**bench_scan(PATTERNS[1], skip={7}))
    elif garble == "repeated":
        records.insert(10, (9, False, False))
    elif garble == "swapped":
        records[20], records[21] = records[21], records[20]
    elif garble == "second scan":
        records += perfect()
    else:
        records = []
    with pytest.raises(MeasureError, match="one scan"):
        check_one_scan(records)
