import pytest

from benches.dev import pulse_dev

DELAYS = (-50e-12, -20e-12, 0.0, 20e-12, 50e-12)


def test_a_straight_curve_gives_its_current_everywhere():
    # 10 uA: 0.5 fC of charge for 50 ps of error
    charges = [1e-5 * delay for delay in DELAYS]
    assert pulse_dev.fit_slope(DELAYS, charges) == pytest.approx(1e-5, rel=1e-9)
    assert pulse_dev.slopes(DELAYS, charges) == pytest.approx([1e-5] * 4, rel=1e-9)


def test_a_curve_that_softens_away_from_zero_reads_lower_at_its_ends():
    # 10 uA within 20 ps, 5 uA beyond, in either order of the points
    charges = [-0.35e-15, -0.2e-15, 0.0, 0.2e-15, 0.35e-15]
    ends = pulse_dev.slopes(DELAYS, charges)
    assert ends[0] == pytest.approx(5e-6) and ends[1] == pytest.approx(1e-5)
    assert pulse_dev.slopes(DELAYS[::-1], charges[::-1]) == pytest.approx(ends)
    assert pulse_dev.fit_slope(DELAYS, charges) < 1e-5


def test_a_swapped_curve_reads_a_negative_current():
    charges = [-1e-5 * delay for delay in DELAYS]
    assert pulse_dev.fit_slope(DELAYS, charges) == pytest.approx(-1e-5, rel=1e-9)


@pytest.mark.parametrize("delays, charges", [
    (DELAYS, [0.0] * 4), ((0.0,), (0.0,)), ((0.0, 0.0, 1e-12), (0.0, 1e-16, 2e-16)),
    (DELAYS, [0.0, float("nan"), 0.0, 0.0, 0.0])])
def test_a_garbled_curve_fails(delays, charges):
    with pytest.raises(ValueError):
        pulse_dev.fit_slope(delays, charges)
    with pytest.raises(ValueError):
        pulse_dev.slopes(delays, charges)
