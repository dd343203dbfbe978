import math

import pytest

from benches.detector_offset import zero_crossing


def test_known_crossing():
    delays = [-20.0, 0.0, 20.0]
    charges = [0.005 * (d + 7.0) for d in delays]
    offset, slope = zero_crossing(delays, charges)
    assert offset == pytest.approx(-7.0)
    assert slope == pytest.approx(0.005)


def test_least_squares_through_four_points():
    offset, _ = zero_crossing([-40, -20, 0, 20], [-0.11, 0.01, 0.09, 0.21])
    assert offset == pytest.approx(-19.615, abs=0.01)


def test_late_v_gives_positive_offset():
    offset, _ = zero_crossing([-20, 0, 20], [-0.15, -0.05, 0.05])
    assert offset == pytest.approx(10.0)


def test_swapped_sign_raises():
    with pytest.raises(ValueError, match="swapped"):
        zero_crossing([-20, 0, 20], [0.1, 0.0, -0.1])


def test_flat_charge_raises():
    with pytest.raises(ValueError):
        zero_crossing([-20, 0, 20], [0.1, 0.1, 0.1])


def test_missing_point_raises():
    with pytest.raises(ValueError):
        zero_crossing([-20, 0, 20], [0.1, 0.2])
    with pytest.raises(ValueError):
        zero_crossing([-20, 0], [0.1, 0.2])


@pytest.mark.parametrize("bad", [None, "failed", "", math.nan, math.inf])
def test_garbled_charge_raises(bad):
    with pytest.raises(ValueError):
        zero_crossing([-20, 0, 20], [-0.1, bad, 0.1])


def test_repeated_delay_raises():
    with pytest.raises(ValueError):
        zero_crossing([0, 0, 0], [-0.1, 0.0, 0.1])


def test_far_crossing_raises():
    with pytest.raises(ValueError, match="outside"):
        zero_crossing([-20, 0, 20], [1.0, 1.01, 1.02])
