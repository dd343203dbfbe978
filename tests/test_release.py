import math
from types import SimpleNamespace

import pytest

from benches import release

NS = 1e-9
R0 = [5 * NS, 10 * NS, 15 * NS]


# FIRST V0 EDGE AGAINST THE NEAREST R0 EDGE

def test_aligned_edge_known_answer():
    offset = release.release_offset(R0, [5.23 * NS, 10.23 * NS], 4 * NS)
    assert offset == pytest.approx(0.23 * NS, abs=1e-15)


def test_early_edge_is_negative_against_the_next_r0():
    offset = release.release_offset(R0, [9.8 * NS], 6 * NS)
    assert offset == pytest.approx(-0.2 * NS, abs=1e-15)


def test_second_stable_state_is_caught():
    offset = release.release_offset(R0, [7.5 * NS, 12.5 * NS], 4 * NS)
    assert abs(offset) == pytest.approx(2.5 * NS, abs=1e-15)
    assert release.aligned([0.23 * NS, offset]) == 0


def test_edge_exactly_at_the_limit_is_aligned():
    offset = release.release_offset(R0, [6.25 * NS], 4 * NS)
    assert abs(offset) == pytest.approx(1.25 * NS, abs=1e-15)
    assert release.aligned([offset]) == 1
    assert release.aligned([1.26 * NS]) == 0


def test_only_the_first_edge_after_release_counts():
    # V0 starts 2 ns off, then the later edges would look aligned
    offset = release.release_offset(R0, [7.0 * NS, 10.1 * NS], 4 * NS)
    assert offset == pytest.approx(2.0 * NS, abs=1e-15)


def test_next_r0_past_the_run_end_is_extrapolated():
    offset = release.release_offset([5 * NS], [9.9 * NS], 6 * NS)
    assert offset == pytest.approx(-0.1 * NS, abs=1e-15)


def test_no_v0_edge_fails():
    with pytest.raises(ValueError):
        release.release_offset(R0, [], 4 * NS)


def test_v0_edge_before_release_fails():
    with pytest.raises(ValueError):
        release.release_offset(R0, [3.5 * NS, 5.2 * NS], 4 * NS)


def test_no_r0_edge_fails():
    with pytest.raises(ValueError):
        release.release_offset([], [5.2 * NS], 4 * NS)


def test_v0_far_past_the_r0_edges_fails():
    with pytest.raises(ValueError):
        release.release_offset([5 * NS], [12 * NS], 4 * NS)


def test_garbled_release_time_fails():
    with pytest.raises(ValueError):
        release.release_offset(R0, [5.2 * NS], math.nan)


# WORST OVER THE SWEEP

@pytest.mark.parametrize("offsets", [[0.3 * NS, -0.9 * NS], [-0.9 * NS, 0.3 * NS],
                                     [0.9 * NS, -0.3 * NS], [-0.3 * NS, 0.9 * NS]])
def test_worst_offset_in_both_orders(offsets):
    assert release.worst_offset(offsets) == pytest.approx(0.9 * NS)


def test_worst_offset_of_nothing_fails():
    with pytest.raises(ValueError):
        release.worst_offset([])


def test_worst_offset_with_a_missing_value_fails():
    with pytest.raises(ValueError):
        release.worst_offset([0.2 * NS, math.nan])


def test_retiming_edge_counts_r0_periods():
    retime = 5 * NS
    assert release.retiming_edge((4.99 * NS, 5.23 * NS, 0.23 * NS, 5.02 * NS), retime) == 0
    assert release.retiming_edge((5.01 * NS, 10.23 * NS, 0.23 * NS, 10.02 * NS), retime) == 1
    assert release.retiming_edge((5.01 * NS, 12.5 * NS, 2.5 * NS, 10.02 * NS), retime) == 1


def test_fast_process_keeps_the_finer_step():
    assert release.max_step(SimpleNamespace(corner={"process": "ff"})) == pytest.approx(2e-12)
    assert release.max_step(SimpleNamespace(corner={"process": "tt"})) == pytest.approx(3e-12)
    assert release.max_step(SimpleNamespace(corner={"process": "ss"})) == pytest.approx(3e-12)
