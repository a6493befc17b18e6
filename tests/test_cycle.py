import numpy as np
import pytest

from measure import MeasureError, power_down_sequence

VCCD = 1.8
T = np.arange(0.0, 60e-6, 10e-9)
T_START = 3e-6


def wave(changes, start):
    """Logic record from (time, level) changes with 1 ns ramps."""
    times, levels = [T[0]], [start * VCCD]
    for when, level in changes:
        times += [when, when + 1e-9]
        levels += [levels[-1], level * VCCD]
    times.append(T[-1])
    levels.append(levels[-1])
    return np.interp(T, times, levels)


def cycle(pd_changes, valid_from=20e-6, valid_to=52e-6):
    return wave(pd_changes, 1), wave([(valid_from, 1), (valid_to, 0)], 0)


def test_right_cycle():
    pd, valid = cycle([(6.5e-6, 0), (53e-6, 1)])
    errors, release, power_down = power_down_sequence(T, pd, valid, VCCD / 2, T_START)
    assert errors == 0
    assert release == pytest.approx(6.5e-6, abs=10e-9)
    assert power_down == pytest.approx(53e-6, abs=10e-9)


def test_pd_never_high_again():
    pd, valid = cycle([(6.5e-6, 0)])
    errors, _, power_down = power_down_sequence(T, pd, valid, VCCD / 2, T_START)
    assert errors == 1
    assert power_down is None


def test_pd_high_while_valid():
    pd, valid = cycle([(6.5e-6, 0), (40e-6, 1)])
    errors, _, _ = power_down_sequence(T, pd, valid, VCCD / 2, T_START)
    assert errors == 1


def test_awake_before_start_and_no_release():
    # pd low from the beginning: no release after the start and awake before it
    pd, valid = cycle([(1e-6, 0), (53e-6, 1)])
    errors, release, _ = power_down_sequence(T, pd, valid, VCCD / 2, T_START)
    assert errors == 2
    assert release is None


def test_two_releases():
    # released, back in power down during the settle count, released again
    pd, valid = cycle([(6.5e-6, 0), (10e-6, 1), (12e-6, 0), (53e-6, 1)])
    errors, release, _ = power_down_sequence(T, pd, valid, VCCD / 2, T_START)
    assert errors == 1
    assert release == pytest.approx(6.5e-6, abs=10e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "start"])
def test_garbled_records_fail(bad):
    pd, valid = cycle([(6.5e-6, 0), (53e-6, 1)])
    t, start = T.copy(), T_START
    if bad == "nan":
        pd[100] = np.nan
    elif bad == "short":
        valid = valid[:-5]
    elif bad == "backwards":
        t[200] = t[10]
    else:
        start = 80e-6
    with pytest.raises(MeasureError):
        power_down_sequence(t, pd, valid, VCCD / 2, start)
