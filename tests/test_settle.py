import numpy as np
import pytest

from measure import MeasureError, settle_time, settle_time_all

TAU = 100e-9
T_STEP = 1e-6


def step(t, amplitude=1.0, tau=TAU, t_step=T_STEP, final=0.5):
    """Exponential approach to final from final + amplitude, starting at t_step."""
    decay = np.exp(-np.clip(t - t_step, 0.0, None) / tau)
    return final + amplitude * decay


T = np.linspace(0.0, 5e-6, 5001)


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_exponential_settles_on_time(amplitude):
    settled = settle_time(T, step(T, amplitude), 0.5e-3, T_STEP)
    assert settled == pytest.approx(TAU * np.log(abs(amplitude) / 0.5e-3), abs=0.2e-9)


def test_counted_from_t_start():
    settled = settle_time(T, step(T, 0.1), 0.5e-3, 0.5e-6)
    assert settled == pytest.approx(0.5e-6 + TAU * np.log(200), abs=0.2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_all_takes_latest(order):
    records = [step(T, 0.1, tau=50e-9), step(T, 0.1, tau=150e-9)][::order]
    settled = settle_time_all(T, records, 0.5e-3, T_STEP)
    assert settled == pytest.approx(150e-9 * np.log(200), abs=0.2e-9)


def test_ringing_takes_last_exit():
    ringing = 0.5 + 0.1 * np.exp(-np.clip(T - T_STEP, 0, None) / TAU) * np.cos(2e7 * np.pi * (T - T_STEP))
    fine = np.linspace(T_STEP, 5e-6, 400001)
    envelope = 0.1 * np.exp(-(fine - T_STEP) / TAU) * np.abs(np.cos(2e7 * np.pi * (fine - T_STEP)))
    last_exit = fine[np.flatnonzero(envelope > 0.5e-3)[-1]] - T_STEP
    assert settle_time(T, ringing, 0.5e-3, T_STEP) == pytest.approx(last_exit, abs=1e-9)


def test_still_moving_raises():
    ramp = step(T, 0.1, tau=2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(T, ramp, 0.5e-3, T_STEP)


def test_never_leaves_raises():
    with pytest.raises(MeasureError, match="never leaves"):
        settle_time(T, np.full_like(T, 0.5), 0.5e-3, T_STEP)


def test_start_in_tail_raises():
    with pytest.raises(MeasureError, match="settled tail"):
        settle_time(T, step(T, 0.1), 0.5e-3, 4.8e-6)


def test_one_bad_record_fails_all():
    records = [step(T, 0.1), step(T, 0.1, tau=2e-6)]
    with pytest.raises(MeasureError, match="not settled"):
        settle_time_all(T, records, 0.5e-3, T_STEP)
