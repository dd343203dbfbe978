import math

import numpy as np
import pytest

from model import figures

PS = 1e-12
NS = 1e-9


# STATIC PHASE ERROR

def quadrature_edges(count=12, offsets=(0, 0, 0, 0), start=0.0):
    period = 5 * NS
    reference = [start + phase * 1.25 * NS + np.arange(count) * period for phase in range(4)]
    feedback = [edges + offset for edges, offset in zip(reference, offsets)]
    return reference, feedback


def test_spe_lagging_is_positive():
    reference, feedback = quadrature_edges(offsets=[12 * PS] * 4)
    assert figures.static_phase_error(reference, feedback, 10 * NS, 50 * NS) == pytest.approx(12 * PS, abs=1e-6 * PS)
    assert figures.static_phase_error(feedback, reference, 10 * NS, 50 * NS) == pytest.approx(-12 * PS, abs=1e-6 * PS)


def test_spe_averages_the_four_detectors():
    reference, feedback = quadrature_edges(offsets=[10 * PS, 20 * PS, -30 * PS, 100 * PS])
    assert figures.static_phase_error(reference, feedback, 10 * NS, 50 * NS) == pytest.approx(25 * PS, abs=1e-6 * PS)


def test_spe_uses_only_the_window():
    reference, feedback = quadrature_edges(offsets=[12 * PS] * 4)
    feedback = [np.where(edges < 10 * NS, edges + 400 * PS, edges) for edges in feedback]
    assert figures.static_phase_error(reference, feedback, 10 * NS, 50 * NS) == pytest.approx(12 * PS, abs=1e-6 * PS)


def test_spe_bad_inputs():
    reference, feedback = quadrature_edges(offsets=[12 * PS] * 4)
    with pytest.raises(ValueError):
        figures.static_phase_error(reference[:3], feedback[:3], 10 * NS, 50 * NS)
    with pytest.raises(ValueError):
        figures.static_phase_error(reference, feedback, 50 * NS, 10 * NS)
    feedback[2] = feedback[2][feedback[2] < 10 * NS]
    with pytest.raises(ValueError):
        figures.static_phase_error(reference, feedback, 10 * NS, 50 * NS)


# LOCK

REF_PERIOD = 2.5 * NS
START, STOP = 100 * NS - 1.25 * NS, 140 * NS - 1.25 * NS


def lock_edges(ppm=0.0, offset=10 * PS, count=80):
    reference = np.arange(count) * REF_PERIOD
    feedback = np.arange(count) * REF_PERIOD * (1 + ppm * 1e-6) + offset
    return reference, feedback


def test_lock_with_static_offset():
    locked, drift, missing = figures.lock_check(*lock_edges(offset=150 * PS), START, STOP)
    assert locked and missing == 0 and drift < 1e-3 * PS


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_lock_drift_over_limit(ppm):
    locked, drift, missing = figures.lock_check(*lock_edges(ppm=ppm), START, STOP)
    assert not locked and missing == 0
    assert drift == pytest.approx(2.0 * PS, rel=0.02)


@pytest.mark.parametrize("ppm", [20.0, -20.0])
def test_lock_drift_under_limit(ppm):
    locked, drift, _ = figures.lock_check(*lock_edges(ppm=ppm), START, STOP)
    assert locked
    assert drift == pytest.approx(0.8 * PS, rel=0.02)


def test_lock_missing_cycle():
    reference, feedback = lock_edges()
    feedback = np.delete(feedback, 50)
    locked, _, missing = figures.lock_check(reference, feedback, START, STOP)
    assert not locked and missing >= 1


def test_lock_no_feedback():
    reference, _ = lock_edges()
    locked, drift, missing = figures.lock_check(reference, np.array([]), START, STOP)
    assert not locked and math.isinf(drift) and missing == 16


def test_lock_too_few_reference_edges():
    with pytest.raises(ValueError):
        figures.lock_check(np.array([0.0]), np.array([0.0]), 0.0, 1 * NS)


# STEP RESPONSE

def comparisons(values, start_detector=0, period=5 * NS):
    detectors = (np.arange(len(values)) + start_detector) % 4
    times = np.arange(len(values)) * period / 4
    return times, detectors, np.asarray(values, dtype=float)


def test_period_response_averages_each_200mhz_period():
    values = [8, 0, 4, 4,  1, 1, 1, 5,  2, 2, 2, 2,  7]
    times, detectors, errors = comparisons(values)
    centres, means = figures.period_response(times, detectors, errors, 0.0)
    np.testing.assert_allclose(means, [4.0, 2.0, 2.0])
    np.testing.assert_allclose(centres, [1.875 * NS, 6.875 * NS, 11.875 * NS])


def test_period_response_starts_on_r0():
    values = [9, 9, 8, 0, 4, 4, 1, 1, 1, 5]
    times, detectors, errors = comparisons(values, start_detector=2)
    _, means = figures.period_response(times, detectors, errors, 0.0)
    np.testing.assert_allclose(means, [4.0, 2.0])


def test_period_response_out_of_order():
    times, detectors, errors = comparisons([1, 2, 3, 4, 5, 6, 7, 8])
    detectors[5] = 3
    with pytest.raises(ValueError):
        figures.period_response(times, detectors, errors, 0.0)
    with pytest.raises(ValueError):
        figures.period_response(times[:-1], detectors, errors, 0.0)


def test_group_mean():
    np.testing.assert_allclose(figures.group_mean([1, 3, 5, 7, 100], 2), [2.0, 6.0])
    with pytest.raises(ValueError):
        figures.group_mean([1.0], 2)


def test_about_settled_mean():
    times = np.arange(6.0)
    np.testing.assert_allclose(figures.about_settled_mean(times, [5, 1, 3, 2, 4, 3], 3, 6), [2, -2, 0, -1, 1, 0])
    with pytest.raises(ValueError):
        figures.about_settled_mean(times, [1, 2], 3, 6)
    with pytest.raises(ValueError):
        figures.about_settled_mean(times, np.ones(6), 10, 12)


def test_step_mismatch_ignores_static_offsets():
    times = np.arange(10.0)
    response = 500 * np.exp(-times / 2)
    assert figures.step_mismatch(times, response, response + 30, 500, 8, 10) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_step_mismatch_takes_the_larger_difference_of_either_sign(swap):
    times = np.arange(10.0)
    first = np.zeros(10)
    second = np.zeros(10)
    second[2] = 40.0
    second[4] = -75.0
    if swap:
        first, second = second, first
    assert figures.step_mismatch(times, first, second, -500, 8, 10) == pytest.approx(0.15)


def test_step_mismatch_zero_step():
    with pytest.raises(ValueError):
        figures.step_mismatch(np.arange(3.0), np.zeros(3), np.zeros(3), 0.0, 1, 3)


@pytest.mark.parametrize("values, expected", [((0.12, 0.31), 31.0), ((0.31, 0.12), 31.0), ((0.05,), 5.0)])
def test_model_error_takes_the_larger_comparison(values, expected):
    assert figures.model_error_pct(*values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(), (0.1, math.nan), (-0.1,), (math.inf, 0.1)])
def test_model_error_bad_comparisons(values):
    with pytest.raises(ValueError):
        figures.model_error_pct(*values)
