import re

import numpy as np
import pytest

from benches import loop, loop_compare, measure, mismatch, quad_skew
from model import figures
from model import loop as model_loop

PS = 1e-12
NS = 1e-9
QUARTER = 1.25 * NS


# SPURS BY OFFSET

def test_spur_levels_split_by_offset():
    carrier = 4.8e9
    period = 1 / carrier
    nominal = np.arange(2400) * period + 0.3 * period
    tones = {200e6: -50.0, 400e6: -44.0, 800e6: -62.0}
    shift = sum(2 * 10 ** (dbc / 20) * np.sin(2 * np.pi * offset * nominal + 0.4) for offset, dbc in tones.items())
    times = nominal + shift / (2 * np.pi) * period
    worst, levels = measure.spur_dbc(times, 300 * NS, 340 * NS, loop.SPUR_OFFSETS)
    for offset, dbc in tones.items():
        assert levels[offset] == pytest.approx(dbc, abs=0.2)
    assert worst == pytest.approx(-44.0, abs=0.2)


# RESPONSE COMPARISON

def decay(count=40, step=80 * PS, settled=-30 * PS):
    periods = np.arange(count)
    return settled + step * np.exp(-periods / 6) * np.cos(periods / 5)


def test_equal_responses_give_zero():
    share, step, difference = loop_compare.response_mismatch(decay(), decay(), -30 * PS, -30 * PS)
    assert share == 0.0 and difference == 0.0
    assert step == pytest.approx(80 * PS)


def test_response_scaled_by_1_3_gives_30_percent():
    run = decay()
    model = -30 * PS + 1.3 * (run + 30 * PS)
    share, _, difference = loop_compare.response_mismatch(run, model, -30 * PS, -30 * PS)
    assert share == pytest.approx(0.30)
    assert difference == pytest.approx(-24 * PS)
    share, _, _ = loop_compare.response_mismatch(model, run, -30 * PS, -30 * PS)
    assert share == pytest.approx(0.3 / 1.3)


def test_offset_alone_gives_zero():
    run = decay()
    share, _, _ = loop_compare.response_mismatch(run, run + 12 * PS, -30 * PS, -18 * PS)
    assert share == pytest.approx(0.0, abs=1e-12)


def test_sign_of_the_step_does_not_matter():
    run = decay(step=-80 * PS)
    model = -30 * PS + 1.1 * (run + 30 * PS)
    share, step, _ = loop_compare.response_mismatch(run, model, -30 * PS, -30 * PS)
    assert share == pytest.approx(0.10)
    assert step < 0


def test_the_step_is_the_run_s_largest_excursion():
    # a start off frequency: 5 ps at the start, then 24 ps the other way before the loop pulls it back
    run = np.array([5.0, -13.0, -21.0, -24.0, -20.0, -12.0]) * PS
    model = run + np.array([0.0, 0.0, 1.2, 0.0, 0.0, 0.0]) * PS
    share, step, difference = loop_compare.response_mismatch(run, model, 0.0, 0.0)
    assert step == pytest.approx(-24 * PS)
    assert difference == pytest.approx(-1.2 * PS)
    assert share == pytest.approx(0.05)


def test_model_error_is_the_larger_comparison_in_both_orders():
    assert measure.model_error_pct(0.05, 0.12) == pytest.approx(12.0)
    assert measure.model_error_pct(0.12, 0.05) == pytest.approx(12.0)


@pytest.mark.parametrize("run, model, run_settled", [
    (decay(), decay()[:-1], 0.0),
    (decay()[:1], decay()[:1], 0.0),
    (np.where(np.arange(40) == 3, np.nan, decay()), decay(), 0.0),
    (decay(), decay(), np.inf),
    (np.full(40, -30 * PS), decay(), -30 * PS),
])
def test_garbled_responses_fail(run, model, run_settled):
    with pytest.raises(ValueError):
        loop_compare.response_mismatch(run, model, run_settled, 0.0)


def test_settled_mean_needs_a_period_in_the_window():
    times = np.arange(10) * 5 * NS
    assert loop_compare.settled_mean(times, np.arange(10.0), 30 * NS, 50 * NS) == pytest.approx(7.5)
    with pytest.raises(ValueError):
        loop_compare.settled_mean(times, np.arange(10.0), 60 * NS, 70 * NS)


# EDGES

def quadrature(offsets, count=6, start=1 * NS):
    base = start + np.arange(count) * 4 * QUARTER
    return [base + k * QUARTER + offsets[k] for k in range(4)]


def test_quad_spacings_known_answer():
    offsets = [0.0, 3 * PS, -2 * PS, 1 * PS]
    spacings = loop_compare.quad_spacings(quadrature(offsets), 0.0, 30 * NS)
    expected = [QUARTER + 3 * PS, QUARTER - 5 * PS, QUARTER + 3 * PS, QUARTER - 1 * PS]
    np.testing.assert_allclose(spacings, expected, atol=1e-16)


def test_quad_spacings_fail_on_a_missing_edge():
    edges = quadrature([0.0] * 4)
    edges[2] = np.delete(edges[2], 3)
    with pytest.raises(ValueError):
        loop_compare.quad_spacings(edges, 0.0, 30 * NS)


def test_detector_errors_pair_each_v_with_its_r():
    ref = quadrature([0.0] * 4)
    fb = quadrature([5 * PS, -3 * PS, 7 * PS, 0.0])
    times, detectors, errors = loop_compare.detector_errors(ref, fb)
    np.testing.assert_array_equal(detectors[:8], [0, 1, 2, 3, 0, 1, 2, 3])
    np.testing.assert_allclose(errors[:4], [5 * PS, -3 * PS, 7 * PS, 0.0], atol=1e-16)
    _, means = figures.period_response(times, detectors, errors, 0.0)
    np.testing.assert_allclose(means, np.full(means.size, 2.25 * PS), atol=1e-16)


def test_mean_over_weights_by_time():
    time = np.array([0.0, 1.0, 3.0]) * NS
    values = np.array([0.0, 2.0, 2.0])
    assert loop_compare.mean_over(time, values, 0.0, 3 * NS) == pytest.approx(5 / 3)
    assert loop_compare.mean_over(time, values, 0.5 * NS, 1.5 * NS) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        loop_compare.mean_over(time, values, 0.0, 4 * NS)


def test_ring_frequency_reads_the_divided_clock():
    edges = 2 * NS + np.arange(12) * 12 / 4.8e9
    assert loop_compare.ring_frequency(edges, 0.0, 40 * NS, 12) == pytest.approx(4.8e9)
    with pytest.raises(ValueError):
        loop_compare.ring_frequency(edges[:2], 0.0, 40 * NS, 12)


# MISMATCH SEED

def test_quad_skew_and_loop_share_the_mismatch_draw():
    assert quad_skew.mismatched is mismatch.mismatched


def cells():
    return "\n".join((loop.CORE.parent / f"{cell}.sp").read_text() for cell in loop.CELLS)


def seeded_copy(text, name):
    return re.search(rf"^\.subckt {name}\b.*?^\.ends {name}$", text, re.MULTILINE | re.DOTALL).group(0)


def test_seeded_core_replaces_the_clock_path_pumps_and_divider():
    text = loop.seeded_core(cells())
    assert ".subckt hueds_core_seeded " in text
    assert {cell for _, cell in loop.SEEDED} >= {"ref_buffer", "quad_divider", "pfd", "charge_pump",
                                                 "feedback_divider"}
    for instance, cell in loop.SEEDED:
        name = f"{cell}_{instance[1:].lower()}_seed{loop.SEED}"
        assert re.search(rf"^{instance} .* {name}$", text, re.MULTILINE)
        devices = [line for line in seeded_copy(text, name).splitlines() if line.startswith("N")]
        assert devices and all("delvtrand=" in line for line in devices)
    assert re.search(r"^Xvco .* ring_vco$", text, re.MULTILINE)
    assert re.search(r"^Xcp2 .* charge_pump_cp2_seed1$", text, re.MULTILINE)


def test_seeded_core_is_fixed_and_each_copy_draws_its_own():
    text = loop.seeded_core(cells())
    assert text == loop.seeded_core(cells())
    assert text != loop.seeded_core(cells(), seed=2)
    shifts = {name: re.findall(r"delvtrand=(\S+)", seeded_copy(text, name))
              for name in ("pfd_pfd0_seed1", "pfd_pfd90_seed1", "charge_pump_cp1_seed1", "charge_pump_cp2_seed1")}
    assert shifts["pfd_pfd0_seed1"] != shifts["pfd_pfd90_seed1"]
    assert shifts["charge_pump_cp1_seed1"] != shifts["charge_pump_cp2_seed1"]


def test_settling_run_carries_the_transistor_runs_draw():
    fitted = loop.settling_core(cells())
    seeded = loop.seeded_core(cells())
    for instance, cell in loop.SEEDED:
        name = f"{cell}_{instance[1:].lower()}_seed{loop.SEED}"
        if instance in loop.BEHAVIOURAL:
            assert f".subckt {name}" not in fitted
            continue
        assert seeded_copy(fitted, name) == seeded_copy(seeded, name)
        assert re.search(rf"^{instance} .* {name}$", fitted, re.MULTILINE)
    assert re.search(r"^Xfbdiv .* feedback_divider_fit$", fitted, re.MULTILINE)


def test_seeded_cell_refuses_an_instance_without_a_draw():
    with pytest.raises(Exception, match="no mismatch draw"):
        loop.seeded_cell(cells(), "Xvco")


# MODEL FROM A RUN'S START

def truth_params(pump_scale=1.0, leakage=-2e-9):
    currents = [0.5e-6 * code * pump_scale for code in range(64)]
    pumps = {"pump1_up_current_a": currents, "pump1_dn_current_a": currents, "pump2_up_current_a": currents,
             "pump2_dn_current_a": currents, "pump1_x2_ratio": 2.0, "vctrl_leakage_a": leakage,
             "pump_unit_current_a": 0.5e-6}
    return loop_compare.model_parameters(
        400e6, 12, 0.7, [0.2, 0.4, 0.6], [4.0e9, 4.8e9, 5.6e9], pumps, 40 * PS, (9.3e3, 5.5e-12, 0.29e-12),
        [QUARTER + 2 * PS, QUARTER - 1 * PS, QUARTER, QUARTER - 1 * PS],
        [QUARTER - 3 * PS, QUARTER + 1 * PS, QUARTER + 1 * PS, QUARTER + 1 * PS]).replace(
        pump1_pulse_gain=[[17, 0, 0.4, 1.0]])


ENABLE = 12 * NS
STEP = 150 * PS
STOP = 300 * NS


def as_run(run):
    return run.r_edges_s, run.v_edges_s, run.fb_rising_s, run.time_s, run.vctrl_v, run.vcz_v


def stand_in_runs(params, ring_scale=1.0):
    """The model itself in place of a free-running and a stepped transistor run."""
    table = loop_compare.scaled_table(params, ring_scale)
    common = dict(phase_error_s=-60 * PS, mode_code=0)
    free = model_loop.simulate(table, 0, 17, 16 * NS, 0.4, **common)
    run = model_loop.simulate(table, 0, 17, STOP, 0.4, step_time_s=6.5 * NS, step_s=STEP,
                              mode_changes=[(ENABLE + loop_compare.ENABLE_DELAY, 2)], **common)
    return as_run(free), as_run(run)


def test_model_from_its_own_start_meets_the_run():
    params = truth_params()
    free, run = stand_in_runs(params)
    result, rows = loop_compare.compare(free, run, (8.5 * NS, 16 * NS), ENABLE, STEP, params, 17, 12, STOP,
                                        40 * NS, settled_window=(STOP - 40 * NS, STOP))
    assert result["cmp_pct"] < 0.5
    assert result["ring_offset_pct"] == pytest.approx(0.0, abs=1e-4)
    # V starts 60 ps early and the reference moves 150 ps later, so V leads by 210 ps less the
    # correction of the first period's enabled detectors
    assert -215 < result["cmp_step_ps"] + result["run_settled_ps"] < -170


def test_model_with_other_pump_currents_misses_the_run():
    free, run = stand_in_runs(truth_params(pump_scale=1.5))
    result, _ = loop_compare.compare(free, run, (8.5 * NS, 16 * NS), ENABLE, STEP, truth_params(), 17, 12, STOP,
                                     40 * NS, settled_window=(STOP - 40 * NS, STOP))
    assert result["cmp_pct"] > 5


def test_a_ring_off_its_table_starts_the_model_off_frequency_too():
    params = truth_params()
    free, run = stand_in_runs(params, ring_scale=1.001)
    result, _ = loop_compare.compare(free, run, (8.5 * NS, 16 * NS), ENABLE, STEP, params, 17, 12, STOP,
                                     40 * NS, settled_window=(STOP - 40 * NS, STOP))
    assert result["ring_offset_pct"] == pytest.approx(0.1, rel=1e-3)
    assert result["cmp_pct"] < 0.5
    assert result["cmp_fitted_table_pct"] > 5


def test_a_static_offset_of_the_run_is_no_model_error():
    free, run = stand_in_runs(truth_params(leakage=-200e-9))
    result, _ = loop_compare.compare(free, run, (8.5 * NS, 16 * NS), ENABLE, STEP, truth_params(), 17, 12, STOP,
                                     40 * NS, settled_window=(STOP - 40 * NS, STOP))
    # a 29 ps offset on a 196 ps step would read as 15%; what is left is the leakage's own drift of
    # vctrl while the PFDs are off
    assert abs(result["run_settled_ps"] - result["model_settled_ps"]) > 25
    assert result["cmp_pct"] < 4


def test_leakage_moving_vctrl_is_no_ring_offset():
    params = truth_params(leakage=300e-9)
    free, run = stand_in_runs(params)
    result, _ = loop_compare.compare(free, run, (8.5 * NS, 16 * NS), ENABLE, STEP, params, 17, 12, STOP,
                                     40 * NS, settled_window=(STOP - 40 * NS, STOP))
    assert result["ring_offset_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["cmp_pct"] < 0.5
