import numpy as np
import pytest

from moina.errors import MeasureError
from moina.worst import inside, nearest, worst

FREQUENCY = np.array([5.1, 5.3, 5.5, 5.7, 5.9])


@pytest.mark.parametrize("values, pick, expected", [
    ([1.0, 2.0, 3.0, 4.0, 5.0], "min", (1.0, 5.1)),
    ([1.0, 2.0, 3.0, 4.0, 5.0], "max", (5.0, 5.9)),
    ([5.0, 4.0, 3.0, 2.0, 1.0], "min", (1.0, 5.9)),
    ([5.0, 4.0, 3.0, 2.0, 1.0], "max", (5.0, 5.1)),
    ([2.0, -7.0, 3.0, 9.0, 0.5], "min", (-7.0, 5.3)),
    ([2.0, -7.0, 3.0, 9.0, 0.5], "max", (9.0, 5.7)),
])
def test_worst_picks(values, pick, expected):
    assert worst(FREQUENCY, values, pick) == expected


def test_worst_rejects_nan_and_mismatch():
    with pytest.raises(MeasureError):
        worst(FREQUENCY, [1.0, np.nan, 3.0, 4.0, 5.0], "max")
    with pytest.raises(MeasureError):
        worst(FREQUENCY, [1.0, 2.0], "max")


def test_nearest_and_band():
    assert nearest(FREQUENCY, 5.45) == 2
    assert nearest(FREQUENCY, 5.9) == 4
    with pytest.raises(MeasureError):
        nearest(FREQUENCY, 5.62, tolerance=0.01)
    assert inside(FREQUENCY, 5.3, 5.7).tolist() == [False, True, True, True, False]
