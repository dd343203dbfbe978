import math

import pytest

from benches import ngspice
from benches.detector_offset import (COMPARISON, COMPARISONS, DELAYS, FIRST_EDGE, charges, edge_delay,
                                     stop_time, window, worst_offset, zero_crossing)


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


def test_worst_offset_picks_the_largest_magnitude_in_both_orders():
    for offsets in ({0.35: -4.0, 0.5: 2.0, 0.65: 7.5}, {0.35: 7.5, 0.5: 2.0, 0.65: -4.0}):
        share, worst = worst_offset(offsets)
        assert worst == 7.5
        assert offsets[share] == 7.5


def test_worst_offset_keeps_the_sign():
    for offsets in ({0.35: -9.0, 0.5: 3.0}, {0.35: 3.0, 0.5: -9.0}):
        _, worst = worst_offset(offsets)
        assert worst == -9.0


@pytest.mark.parametrize("bad", [None, "failed", math.nan, math.inf])
def test_worst_offset_rejects_a_garbled_point(bad):
    with pytest.raises(ValueError):
        worst_offset({0.35: 1.0, 0.5: bad, 0.65: 2.0})


def test_worst_offset_rejects_no_points():
    with pytest.raises(ValueError):
        worst_offset({})


def test_each_window_sees_its_own_delay():
    for index, delay in enumerate(DELAYS):
        start, stop = window(index)
        edges = [n for n in range(200) if start < FIRST_EDGE + n * COMPARISON < stop]
        assert len(edges) == COMPARISONS
        assert all(edge_delay(n) == delay for n in edges)
        # the comparison before each window already runs at its delay
        assert edge_delay(edges[0] - 1) == delay


def test_windows_do_not_overlap_and_end_before_the_stop():
    spans = [window(index) for index in range(len(DELAYS))]
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        assert start > stop
    assert spans[-1][1] < stop_time()


def window_result(charges, cz_steps=(0.0, 0.0, 0.0), vdd=0.7, share=0.5):
    result = {"filter_cz": 20e-12, "filter_cp": 1e-12}
    for index, charge in enumerate(charges):
        result.update({f"charge{index}": charge, f"vctrl_mean{index}": share * vdd,
                       f"vctrl_start{index}": share * vdd, f"vctrl_stop{index}": share * vdd,
                       f"cz_start{index}": share * vdd, f"cz_stop{index}": share * vdd + cz_steps[index]})
    return result


def test_charges_are_per_comparison():
    result = window_result([-8e-15, 0.0, 8e-15])
    assert charges(result, 0.7, 0.5) == pytest.approx([-1e-15, 0.0, 1e-15])


def test_charge_on_cz_counts_with_the_hold_current():
    # 0.1 mV on 20 pF is 2 fC over the window, 0.25 fC a comparison
    result = window_result([0.0, 0.0, 0.0], cz_steps=(0.0, 1e-4, -1e-4))
    assert charges(result, 0.7, 0.5) == pytest.approx([0.0, 0.25e-15, -0.25e-15])


def test_unheld_vctrl_fails():
    result = window_result([0.0, 0.0, 0.0])
    result["vctrl_mean1"] = 0.5 * 0.7 + 0.02
    with pytest.raises(ngspice.SimulationError):
        charges(result, 0.7, 0.5)
