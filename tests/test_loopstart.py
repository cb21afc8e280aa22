import numpy as np
import pytest

from altone import measure
from altone.loopstart import first_full_count

CLOCK = 1 / 4.8e9


def test_skips_a_partial_first_count():
    clock = np.arange(200) * CLOCK
    feedback = np.array([5, 21, 37, 53, 69, 85]) * CLOCK
    feedback = np.insert(feedback, 0, 1.5 * CLOCK)
    edge, period = first_full_count(clock, feedback)
    assert edge == pytest.approx(5 * CLOCK)
    assert period == pytest.approx(16 * CLOCK)


def test_rejects_a_divider_that_counts_wrong():
    clock = np.arange(200) * CLOCK
    feedback = np.arange(0, 180, 8) * CLOCK
    with pytest.raises(measure.MeasureError):
        first_full_count(clock, feedback)


def test_needs_edges():
    with pytest.raises(measure.MeasureError):
        first_full_count(np.arange(10) * CLOCK, np.array([0.0, 1e-9]))
