import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import line  # noqa: E402

LEVELS = [5e-11, 5e-10, 5e-9, 5e-8]
GRID = np.linspace(-0.3, 0.3, 61)


def linear_line(space_constant=1.0, bipolar_gain=1.0, slope=0.2, readout=(1.0, 0.0, 0.0, 0.0)):
    """A line whose laws are straight: G = 100 nS, link g = L^2 G, slope volts a decade."""
    g_fol = 1e-7
    log_current = np.linspace(-11, -7, 81)
    photoreceptor = line.Photoreceptor(log_current, 1.5 - slope * (log_current + 11))
    rows = np.ones((len(LEVELS), 1))
    follower = line.Law(GRID, LEVELS, -g_fol * rows * GRID)
    link = line.Law(GRID, LEVELS, space_constant**2 * g_fol * rows * GRID)
    bipolar = line.Law(GRID, LEVELS, bipolar_gain * rows * GRID)
    return line.Line(photoreceptor, follower, link, bipolar, line.Readout(*readout), line.Window(0.05, 0.05))


# network


@pytest.mark.parametrize("space_constant", [0.7, 1.0, 2.0])
def test_linear_network_matches_closed_form(space_constant):
    """Unit step in a long line: v = 1 - c r^k on the bright side, c = a/(1 + 3a - a r), a = L^2."""
    ph = np.where(np.arange(64) >= 32, 1.0, 0.0)
    v = line.linear_network(ph, space_constant)
    a = space_constant**2
    r = line.decay_ratio(space_constant)
    c = a / (1 + 3 * a - a * r)
    assert v[32] - ph[32] == pytest.approx(-c, rel=1e-6)
    assert v[31] - ph[31] == pytest.approx(c, rel=1e-6)
    assert (v[33] - ph[33]) / (v[32] - ph[32]) == pytest.approx(r, rel=1e-6)
    assert line.space_constant((v[29] - ph[29]) / (v[30] - ph[30])) == pytest.approx(space_constant, rel=1e-6)


def test_edge_share_at_one_pixel():
    ph = np.where(np.arange(32) >= 16, 1.0, 0.0)
    v = line.linear_network(ph, 1.0)
    assert v[15] == pytest.approx(0.2764, abs=1e-4)
    assert line.decay_ratio(1.0) == pytest.approx(0.382, abs=1e-3)


def test_flat_field_has_no_end_edge():
    ph = np.full(32, 1.3)
    assert np.allclose(line.linear_network(ph, 1.0), ph, atol=1e-12)
    model = linear_line()
    assert np.allclose(model.outputs(np.full(32, 1e-9)), 0.0, atol=1e-9)


@pytest.mark.parametrize("space_constant", [0.8, 1.0, 1.5])
@pytest.mark.parametrize("step_dir", [1, -1])
def test_nonlinear_solver_with_straight_laws(space_constant, step_dir):
    model = linear_line(space_constant)
    currents = model.step(5e-10, step_dir)
    outputs = model.outputs(currents)
    ph = model.photoreceptor(currents)
    expected = line.linear_network(ph, space_constant) - ph
    assert np.allclose(outputs, expected, atol=1e-7)


@pytest.mark.parametrize("step_dir", [1, -1])
def test_edge_peak_sign_both_directions(step_dir):
    """The bright edge pixel reads positive: its photoreceptor sits lower than its node."""
    model = linear_line(bipolar_gain=2.0)
    values = model.edge(5e-10, step_dir)
    bright, dark = (16, 15) if step_dir == 1 else (15, 16)
    assert values[bright] > 0 > values[dark]
    expected = 2.0 * 0.2764 * 0.2
    assert line.edge_peak(values, step_dir) == pytest.approx(expected, rel=1e-3)
    assert line.edge_peak(values, -step_dir) == pytest.approx(-expected, rel=1e-3)
    assert line.next_ratio(values, step_dir) == pytest.approx(0.382, abs=1e-3)


def test_swapped_bipolar_sign_gives_negative_peak():
    model = linear_line(bipolar_gain=-1.0)
    assert line.edge_peak(model.edge(5e-10, 1), 1) < 0


def test_saturating_link_lowers_peak():
    model = linear_line()
    saturating = line.Law(GRID, LEVELS, 0.03 * 1e-7 * np.tanh(GRID / 0.03) * np.ones((len(LEVELS), 1)))
    clipped = line.Line(model.photoreceptor, model.follower, saturating, model.bipolar, model.readout, model.window)
    assert line.edge_peak(clipped.edge(5e-10, 1), 1) < 0.9 * line.edge_peak(model.edge(5e-10, 1), 1)


# worst of two, both orders


@pytest.mark.parametrize("bright, dark", [(0.040, -0.036), (0.036, -0.040)])
def test_peak_takes_smaller_side(bright, dark):
    assert line.edge_peak({15: dark, 16: bright}, 1) == pytest.approx(0.036)
    assert line.edge_peak({15: bright, 16: dark}, -1) == pytest.approx(0.036)


@pytest.mark.parametrize("swap", [False, True])
def test_next_ratio_takes_larger_side(swap):
    beyond_bright, beyond_dark = (0.3, 0.45) if swap else (0.45, 0.3)
    values = {14: -0.04 * beyond_dark, 15: -0.04, 16: 0.04, 17: 0.04 * beyond_bright}
    assert line.next_ratio(values, 1) == pytest.approx(0.45)


def test_bad_direction_raises():
    with pytest.raises(MeasureError):
        line.edge_peak({15: -1, 16: 1}, 0)


# readout


def test_readout_residuals():
    readout = line.Readout(1.0, 0.1, 0.02, 0.0)
    values = readout.scan(np.array([0.0, 0.0, 1.0, -1.0]), [0, 1, 2, 3])
    assert values[0] == pytest.approx(0.0)
    assert values[2] == pytest.approx(1.0 + 0.1 * (0.0 - 1.0) + 0.02 * (0.0 - 1.0))
    assert values[3] == pytest.approx(-1.0 + 0.1 * (0.0 + 1.0) + 0.02 * (1.0 + 1.0))


def test_readout_gain_is_kept():
    assert linear_line(readout=(0.9, 0.0, 0.0, 0.0)).edge(5e-10, 1)[16] == pytest.approx(0.9 * 0.2764 * 0.2, rel=1e-3)


# flags


def test_flag_probability_known_values():
    window = line.Window(0.05, 0.05, offset_sigma=0.01)
    assert line.right_probability([0.05], [1], window) == pytest.approx(0.5)
    assert line.right_probability([0.07], [1], window) == pytest.approx(0.97725, abs=1e-4)
    assert line.right_probability([-0.07], [1], window) == pytest.approx(0.0, abs=1e-12)
    assert line.right_probability([0.0], [0], window) == pytest.approx(1 - 2 * 0.00000029, abs=1e-6)
    sharp = line.Window(0.05, 0.05)
    assert line.right_probability([0.051, -0.051, 0.0], [1, -1, 0], sharp) == 1.0
    assert line.right_probability([0.051, -0.049, 0.0], [1, -1, 0], sharp) == 0.0


def test_trip_spread_lowers_yield():
    means = [-0.06, 0.06, 0.0]
    kinds = [-1, 1, 0]
    still = line.line_yield(means, kinds, line.Window(0.05, 0.05))
    spread = line.line_yield(means, kinds, line.Window(0.05, 0.05, width_sigma=0.008))
    assert still == 1.0
    assert 0.5 < spread < 0.95


# inputs that must fail


def test_law_outside_sweep_raises():
    model = linear_line()
    with pytest.raises(MeasureError):
        model.follower(0.5, 1e-9)


@pytest.mark.parametrize("y", [np.full((4, 61), np.nan), np.zeros((3, 61)), np.zeros(61)])
def test_garbled_law_raises(y):
    with pytest.raises(MeasureError):
        line.Law(GRID, LEVELS, y)


def test_unsorted_grid_raises():
    with pytest.raises(MeasureError):
        line.Law(GRID[::-1], LEVELS, np.zeros((4, 61)))


def test_rising_photoreceptor_raises():
    with pytest.raises(MeasureError):
        line.Photoreceptor(np.linspace(-11, -7, 5), np.linspace(1.0, 1.5, 5))


def test_bad_readout_raises():
    with pytest.raises(MeasureError):
        line.Readout(float("nan"), 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        line.Readout(0.0, 0.0, 0.0, 0.0)


def test_wrong_pixel_count_raises():
    with pytest.raises(MeasureError):
        linear_line().network(np.full(31, 1e-9))


# log parsing of the bench


def test_values_reads_printed_numbers():
    text = "p14                 =  -4.008540e-02\nvn_in_mv = 4.1e-01\n"
    assert model_bench.values(text, ["p14", "vn_in_mv"], "log") == {"p14": -0.0400854, "vn_in_mv": 0.41}


@pytest.mark.parametrize("text", ["", "p14 = \n", "p14 = abc\n", "p14 = nan\n", "p14 = 1\np14 = 2\n", "p1 = 3\n"])
def test_values_missing_or_garbled_raises(text):
    with pytest.raises(MeasureError):
        model_bench.values(text, ["p14"], "log")
