import numpy as np
import pytest

from measure import MeasureError, settle_time, settle_time_all

TAU = 100e-9
T_STEP = 1e-6
FINAL = 0.5


def step(t, amplitude=1.0, tau=TAU, t_step=T_STEP, final=FINAL):
    """Exponential approach to final from final + amplitude, starting at t_step."""
    decay = np.exp(-np.clip(t - t_step, 0.0, None) / tau)
    return final + amplitude * decay


T = np.linspace(0.0, 5e-6, 5001)


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_exponential_settles_on_time(amplitude):
    settled = settle_time(T, step(T, amplitude), FINAL, 0.5e-3, T_STEP)
    assert settled == pytest.approx(TAU * np.log(abs(amplitude) / 0.5e-3), abs=0.2e-9)


def test_counted_from_t_start():
    settled = settle_time(T, step(T, 0.1), FINAL, 0.5e-3, 0.5e-6)
    assert settled == pytest.approx(0.5e-6 + TAU * np.log(200), abs=0.2e-9)


# A wake-up with a 35 us tail, 13.3 mV off at 60 us: a 150 us record must read what a 600 us
# record reads, about 126 us, where its own last sample would give some 14 us less.
def test_slow_tail_reads_the_long_record():
    tau, tolerance = 35e-6, 2e-3
    amplitude = 13.3e-3 * np.exp(60e-6 / tau)
    expected = tau * np.log(amplitude / tolerance)
    short = np.linspace(0.0, 150e-6, 3001)
    long = np.linspace(0.0, 600e-6, 12001)
    from_short = settle_time(short, step(short, amplitude, tau, 0.0), FINAL, tolerance, 0.0)
    from_long = settle_time(long, step(long, amplitude, tau, 0.0), FINAL, tolerance, 0.0)
    assert from_short == pytest.approx(expected, rel=1e-3)
    assert from_long == pytest.approx(expected, rel=1e-3)
    own_last = settle_time(short, step(short, amplitude, tau, 0.0), step(short, amplitude, tau, 0.0)[-1],
                           tolerance, 0.0)
    assert own_last < expected - 10e-6


@pytest.mark.parametrize("order", [1, -1])
def test_all_takes_latest(order):
    records = [step(T, 0.1, tau=50e-9), step(T, 0.1, tau=150e-9)][::order]
    settled = settle_time_all(T, records, [FINAL, FINAL], 0.5e-3, T_STEP)
    assert settled == pytest.approx(150e-9 * np.log(200), abs=0.2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_all_pairs_each_record_with_its_final(order):
    records = [step(T, 0.1, final=0.2), step(T, 0.1, tau=150e-9, final=0.7)][::order]
    finals = [0.2, 0.7][::order]
    settled = settle_time_all(T, records, finals, 0.5e-3, T_STEP)
    assert settled == pytest.approx(150e-9 * np.log(200), abs=0.2e-9)


def test_ringing_takes_last_exit():
    ringing = FINAL + 0.1 * np.exp(-np.clip(T - T_STEP, 0, None) / TAU) * np.cos(2e7 * np.pi * (T - T_STEP))
    fine = np.linspace(T_STEP, 5e-6, 400001)
    envelope = 0.1 * np.exp(-(fine - T_STEP) / TAU) * np.abs(np.cos(2e7 * np.pi * (fine - T_STEP)))
    last_exit = fine[np.flatnonzero(envelope > 0.5e-3)[-1]] - T_STEP
    assert settle_time(T, ringing, FINAL, 0.5e-3, T_STEP) == pytest.approx(last_exit, abs=1e-9)


def test_still_moving_raises():
    ramp = step(T, 0.1, tau=2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(T, ramp, FINAL, 0.5e-3, T_STEP)


def test_wrong_final_raises():
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(T, step(T, 0.1), FINAL + 5e-3, 0.5e-3, T_STEP)


def test_never_leaves_raises():
    with pytest.raises(MeasureError, match="never leaves"):
        settle_time(T, np.full_like(T, FINAL), FINAL, 0.5e-3, T_STEP)


def test_start_outside_record_raises():
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(T, step(T, 0.1), FINAL, 0.5e-3, 6e-6)


@pytest.mark.parametrize("final", [np.nan, np.inf])
def test_final_not_finite_raises(final):
    with pytest.raises(MeasureError, match="not finite"):
        settle_time(T, step(T, 0.1), final, 0.5e-3, T_STEP)


def test_one_bad_record_fails_all():
    records = [step(T, 0.1), step(T, 0.1, tau=2e-6)]
    with pytest.raises(MeasureError, match="not settled"):
        settle_time_all(T, records, [FINAL, FINAL], 0.5e-3, T_STEP)


def test_finals_must_match_records():
    with pytest.raises(MeasureError, match="final values"):
        settle_time_all(T, [step(T, 0.1)], [FINAL, FINAL], 0.5e-3, T_STEP)


def test_unsettled_names_the_furthest_record():
    records = [step(T, 0.1), step(T, 0.1, tau=4e-6), step(T, 0.1, tau=2e-6)]
    with pytest.raises(MeasureError, match=r"2 of 3 records .* \(record 1\)"):
        settle_time_all(T, records, [FINAL, FINAL, FINAL], 0.5e-3, T_STEP)
