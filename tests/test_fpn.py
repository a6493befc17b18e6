import numpy as np
import pytest

from measure import MeasureError, fpn_sigma


def test_sample_sigma():
    assert fpn_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3))


def test_offset_does_not_count():
    values = np.random.default_rng(7).normal(0.0, 2.8e-3, 32)
    assert fpn_sigma(values + 1.35) == pytest.approx(fpn_sigma(values))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan, 2.0], [1.0, np.inf], [[1.0, 2.0]]])
def test_bad_input_raises(values):
    with pytest.raises(MeasureError):
        fpn_sigma(values)
