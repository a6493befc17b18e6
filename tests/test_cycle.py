import numpy as np
import pytest

from measure import MeasureError, power_down_sequence
from measure.cycle import settle_wait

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


def test_awake_held_stays_powered():
    pd, valid = cycle([(4.5e-6, 0)])
    errors, release, power_down = power_down_sequence(T, pd, valid, VCCD / 2, T_START, awake_held=True)
    assert errors == 0
    assert release == pytest.approx(4.5e-6, abs=10e-9)
    assert power_down is None


def test_awake_held_but_powered_down():
    pd, valid = cycle([(4.5e-6, 0), (53e-6, 1)])
    errors, _, power_down = power_down_sequence(T, pd, valid, VCCD / 2, T_START, awake_held=True)
    assert errors == 1
    assert power_down == pytest.approx(53e-6, abs=10e-9)


def clock_and_strobe(first_strobe, strobes=3):
    """1 MHz clock rising at 0.5 us + k us, and strobes in the low half of the cycles from first_strobe."""
    clock = []
    for cycle_index in range(59):
        rise = 0.5e-6 + cycle_index * 1e-6
        clock += [(rise, 1), (rise + 0.5e-6, 0)]
    strobe = []
    for pulse in range(strobes):
        fall = first_strobe + pulse * 1e-6
        strobe += [(fall, 1), (fall + 0.5e-6, 0)]
    return wave(clock, 0), wave(strobe, 0)


def test_settle_wait_known_answer():
    # released on the edge at 4.5 us, first strobe in the low half of the edge 20 cycles later
    clock, strobe = clock_and_strobe(25e-6)
    errors, wait = settle_wait(T, clock, strobe, VCCD / 2, T_START, 4.5e-6, 20)
    assert errors == 0
    assert wait == pytest.approx(20.5, abs=0.01)


def test_settle_wait_early_strobe():
    clock, strobe = clock_and_strobe(24e-6)
    errors, wait = settle_wait(T, clock, strobe, VCCD / 2, T_START, 4.5e-6, 20)
    assert errors == 1
    assert wait == pytest.approx(19.5, abs=0.01)


def test_settle_wait_without_strobe_or_release():
    clock, strobe = clock_and_strobe(25e-6, strobes=0)
    assert settle_wait(T, clock, strobe, VCCD / 2, T_START, 4.5e-6, 20) == (1, None)
    clock, strobe = clock_and_strobe(25e-6)
    assert settle_wait(T, clock, strobe, VCCD / 2, T_START, None, 20) == (1, None)


@pytest.mark.parametrize("bad", ["nan", "short", "no clock", "count"])
def test_settle_wait_garbled_fails(bad):
    clock, strobe = clock_and_strobe(25e-6)
    cycles = 20
    if bad == "nan":
        strobe[300] = np.nan
    elif bad == "short":
        strobe = strobe[:-5]
    elif bad == "no clock":
        clock = np.zeros_like(clock)
    else:
        cycles = 0
    with pytest.raises(MeasureError):
        settle_wait(T, clock, strobe, VCCD / 2, T_START, 4.5e-6, cycles)
