"""Tests of the average power against frame rate."""

import pytest

from measure import power
from measure.data import MeasureError


def test_two_frames_a_second_known_answer():
    # 160 rows of 30 us and a 20 us wake at 2 frames/s are awake 0.964% of the time
    assert power.duty(2.0, 160, 30e-6, 20e-6) == pytest.approx(0.00964, rel=1e-9)
    assert power.average_power(2.0, 31.6, 0.02, 160, 30e-6, 20e-6) == pytest.approx(0.02 + 31.6 * 0.00964, rel=1e-9)


def test_power_grows_with_frame_rate_and_wake():
    slow = power.average_power(0.5, 31.6, 0.02, 160, 30e-6, 20e-6)
    fast = power.average_power(60.0, 31.6, 0.02, 160, 30e-6, 20e-6)
    assert fast / slow == pytest.approx((0.02 + 31.6 * 60 * 4.82e-3) / (0.02 + 31.6 * 0.5 * 4.82e-3), rel=1e-9)
    short = power.average_power(2.0, 31.6, 0.02, 160, 30e-6, 20e-6)
    long = power.average_power(2.0, 31.6, 0.02, 160, 30e-6, 221e-6)
    assert long - short == pytest.approx(31.6 * 2.0 * 201e-6, rel=1e-9)


@pytest.mark.parametrize("frame_rate, active, standby, rows, wake", [
    (0.0, 31.6, 0.02, 160, 20e-6),
    (250.0, 31.6, 0.02, 160, 20e-6),
    (2.0, 31.6, 40.0, 160, 20e-6),
    (2.0, 0.0, 0.0, 160, 20e-6),
    (2.0, 31.6, 0.02, 0, 20e-6),
    (2.0, 31.6, 0.02, 160, -1e-6),
])
def test_impossible_inputs_fail(frame_rate, active, standby, rows, wake):
    with pytest.raises(MeasureError):
        power.average_power(frame_rate, active, standby, rows, 30e-6, wake)
