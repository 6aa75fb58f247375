import numpy as np
import pytest

from khumbu.errors import MismatchError
from khumbu.mismatch import split


def test_known_parts():
    rng = np.random.default_rng(3)
    cause = rng.normal(0.0, 2.0, 4000)      # mV
    own = rng.normal(0.0, 1.5, 4000)        # %
    figure = 0.8 * cause + own + 0.4
    result = split(figure, cause)
    assert result.slope == pytest.approx(0.8, abs=0.02)
    assert result.cause_3sigma == pytest.approx(3 * 0.8 * 2.0, rel=0.05)
    assert result.rest_3sigma == pytest.approx(3 * 1.5, rel=0.05)
    assert result.total_3sigma == pytest.approx(3 * np.hypot(1.6, 1.5), rel=0.05)


def test_sign_of_slope_kept():
    cause = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    result = split(-2.0 * cause, cause)
    assert result.slope == pytest.approx(-2.0)
    assert result.rest_3sigma == pytest.approx(0.0, abs=1e-12)
    assert result.cause_3sigma == pytest.approx(result.total_3sigma)


@pytest.mark.parametrize("figure, cause", [
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0, 4.0, np.nan], [1.0, 2.0, 3.0, 4.0, 5.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 1.0, 1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0]),
])
def test_bad_samples_fail(figure, cause):
    with pytest.raises(MismatchError):
        split(figure, cause)
