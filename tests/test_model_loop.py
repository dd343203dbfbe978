import math
import pathlib

import numpy as np
import pytest
from scipy import integrate
from scipy import linalg

from model import figures
from model import linear
from model import loop
from model import parameters

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"
PS = 1e-12
NS = 1e-9


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TYPICAL)


@pytest.fixture(scope="module")
def lock_point(typical):
    figures_ds = linear.loop_figures(typical, 12, 2)
    return figures_ds["band"], figures_ds["pump_code"], figures_ds["vctrl_v"]


def settled_errors(run, start, stop, detectors=(0, 1, 2, 3)):
    times, which, errors = run.detector_errors()
    keep = (times >= start) & (times < stop) & np.isin(which, detectors)
    return which[keep], errors[keep]


# FILTER

def test_filter_update_against_state_space():
    r_ohm, cz_f, cp_f, current = 9.3e3, 5.5e-12, 0.29e-12, 8.5e-6
    vctrl, vcz = 0.36, 0.33
    # x' = A x + B i for x = (vctrl, vcz)
    a = np.array([[-1 / (r_ohm * cp_f), 1 / (r_ohm * cp_f)], [1 / (r_ohm * cz_f), -1 / (r_ohm * cz_f)]])
    for span in (37e-12, 1.25e-9, 40e-9):
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = a
        augmented[0, 2] = current / cp_f
        state = linalg.expm(augmented * span) @ np.array([vctrl, vcz, 1.0])
        got = loop.filter_update(vctrl, vcz, current, span, r_ohm, cz_f, cp_f)
        np.testing.assert_allclose(got, state[:2], rtol=0, atol=1e-12)


def test_filter_charge_and_settled_drop():
    r_ohm, cz_f, cp_f, current = 9.3e3, 5.5e-12, 0.29e-12, -4e-6
    vctrl, vcz = loop.filter_update(0.35, 0.35, current, 1e-6, r_ohm, cz_f, cp_f)
    assert cp_f * vctrl + cz_f * vcz - (cp_f + cz_f) * 0.35 == pytest.approx(current * 1e-6, rel=1e-12)
    assert vctrl - vcz == pytest.approx(current * r_ohm * cz_f / (cz_f + cp_f), rel=1e-9)


def test_control_voltage_and_its_integral():
    a, b, c, tau = loop.control_voltage_coefficients(0.36, 0.33, 8.5e-6, 9.3e3, 5.5e-12, 0.29e-12)
    for span in (0.3e-9, 2e-9):
        expected = loop.filter_update(0.36, 0.33, 8.5e-6, span, 9.3e3, 5.5e-12, 0.29e-12)[0]
        assert loop.control_voltage(a, b, c, tau, span) == pytest.approx(expected, abs=1e-13)
        area = integrate.quad(lambda s: loop.control_voltage(a, b, c, tau, s), 0, span, epsabs=1e-22)[0]
        assert loop.control_voltage_integral(a, b, c, tau, span) == pytest.approx(area, rel=1e-10)


# PHASE ACCUMULATOR

def test_phase_accumulator_across_knots(typical):
    knots, intercepts, slopes = loop.band_curve(typical, 5)
    # vctrl falls from 0.40 V towards 0.30 V and crosses the 0.35 V knot
    a, b, c, tau = loop.control_voltage_coefficients(0.40, 0.30, 0.0, 9.3e3, 0.29e-12, 0.29e-12)
    span = 3e-9

    def frequency(s):
        return loop.oscillator_frequency_hz(loop.control_voltage(a, b, c, tau, s), knots, intercepts, slopes)

    cycles = integrate.quad(frequency, 0, span, points=[1.2e-9], limit=200, epsabs=1e-9)[0]
    hit, gained = loop.phase_accumulator(span, 1e6, a, b, c, tau, knots, intercepts, slopes)
    assert hit == -1.0
    assert gained == pytest.approx(cycles, abs=1e-8)

    when, reached = loop.phase_accumulator(span, 6.0, a, b, c, tau, knots, intercepts, slopes)
    assert reached == 6.0
    assert integrate.quad(frequency, 0, when, limit=200, epsabs=1e-10)[0] == pytest.approx(6.0, abs=1e-8)


def test_oscillator_stops_below_its_table(typical):
    knots, intercepts, slopes = loop.band_curve(typical, 0)
    assert loop.oscillator_frequency_hz(-1.0, knots, intercepts, slopes) == 0.0
    assert loop.oscillator_frequency_hz(0.35, knots, intercepts, slopes) == pytest.approx(typical.band_frequencies_hz[0][2])


# DETECTOR AND PUMPS

@pytest.mark.parametrize("up, dn, pump2, x2, expected_ua", [
    ([1, 0, 0, 0], [0, 0, 0, 0], 1, 0, 10.0),
    ([0, 0, 0, 0], [0, 0, 1, 0], 1, 0, -9.0),
    ([1, 1, 0, 0], [0, 0, 0, 0], 1, 0, 10.0 + 6.0),
    ([1, 1, 0, 0], [0, 0, 0, 0], 0, 0, 10.0),
    ([0, 0, 0, 0], [0, 0, 1, 1], 1, 0, -9.0 - 5.0),
    ([1, 0, 1, 0], [0, 0, 0, 0], 1, 0, 10.0),
    ([1, 0, 0, 1], [0, 1, 0, 0], 0, 1, 2 * (10.0 - 9.0)),
    ([0, 0, 0, 0], [0, 0, 0, 0], 1, 1, 0.0),
], ids=["up", "down", "adjacent ups", "pump 2 off", "adjacent downs", "opposite ups", "x2", "idle"])
def test_pump_charge(up, dn, pump2, x2, expected_ua):
    currents = np.array([10e-6, 9e-6, 6e-6, 5e-6])
    got = loop.pump_charge_current_a(np.array(up), np.array(dn), pump2, x2, currents, 2.0, 0.0)
    assert got == pytest.approx(expected_ua * 1e-6, abs=1e-15)
    leaky = loop.pump_charge_current_a(np.array(up), np.array(dn), pump2, x2, currents, 2.0, 0.3e-6)
    assert leaky - got == pytest.approx(0.3e-6, rel=1e-9)


def test_quadrature_offsets():
    offsets = loop.quadrature_offsets_s([1.26e-9, 1.24e-9, 1.26e-9, 1.24e-9])
    np.testing.assert_allclose(offsets, [-5 * PS, 5 * PS, -5 * PS, 5 * PS], atol=1e-18)
    offsets = loop.quadrature_offsets_s([1.27e-9, 1.25e-9, 1.23e-9, 1.25e-9])
    np.testing.assert_allclose(offsets, [-10 * PS, 10 * PS, 10 * PS, -10 * PS], atol=1e-18)


def test_reference_step_delays_later_edges():
    edges = loop.reference_edges_s(400e6, 20 * NS, step_time_s=10 * NS, step_s=500 * PS)
    assert edges[0] == pytest.approx(loop.REFERENCE_START_S)
    early = edges < 10 * NS
    np.testing.assert_allclose(np.diff(edges[early]), 1.25 * NS)
    assert edges[~early][0] == pytest.approx(10 * NS + 500 * PS)
    with pytest.raises(ValueError):
        loop.reference_edges_s(400e6, 20 * NS, step_time_s=10 * NS, step_s=-2 * NS)


# STEP RESPONSE OF THE TYPE-II LOOP

@pytest.mark.parametrize("mode", [2, 1])
def test_phase_step_settles_to_zero(typical, lock_point, mode):
    band, code, vctrl = lock_point
    step_time = 400 * NS
    # preset 5 mV off the lock point, so the loop also pulls in a frequency error
    run = loop.simulate(typical, band, code, 1000 * NS, vctrl + 5e-3, step_time_s=step_time, step_s=500 * PS,
                        mode_code=mode)
    times, which, errors = run.detector_errors()
    acting = (0, 2) if mode == 1 else (0, 1, 2, 3)
    active = np.isin(which, acting)

    before = active & (times > step_time - 40 * NS) & (times < step_time)
    assert np.max(np.abs(errors[before])) < 1 * PS
    first = np.nonzero(active & (times >= step_time + 500 * PS))[0][0]
    assert errors[first] == pytest.approx(-500 * PS, abs=2 * PS)

    after = active & (times > step_time)
    assert np.max(errors[after]) > 20 * PS
    _, tail = settled_errors(run, 960 * NS, 1000 * NS, acting)
    assert np.max(np.abs(tail)) < 0.01 * PS

    rising = run.vctrl_v[run.time_s > step_time]
    assert rising.min() < vctrl - 1e-3


# STATIC OFFSETS

@pytest.mark.parametrize("mode", [2, 1])
@pytest.mark.parametrize("leakage", [0.3e-6, -0.3e-6])
def test_leakage_offset(typical, lock_point, mode, leakage):
    band, code, vctrl = lock_point
    run = loop.simulate(typical.replace(vctrl_leakage_a=leakage), band, code, 700 * NS, vctrl, mode_code=mode)
    acting = (0, 2) if mode == 1 else (0, 1, 2, 3)
    _, errors = settled_errors(run, 660 * NS, 700 * NS, acting)
    period = linear.comparison_period_s(typical.reference_frequency_hz, mode)
    current = linear.pump1_current_a(typical, code, mode)
    # leakage into vctrl speeds the ring, so V leads and the pumps pull down
    expected = -leakage * period / current
    assert abs(expected) == pytest.approx(44.1 * PS, abs=0.1 * PS)
    assert np.mean(errors) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("down_over_up, expected_ps", [(1.1, 38 * 0.1), (0.9, -38 * (1 / 0.9 - 1))])
def test_pump_mismatch_offset(typical, lock_point, down_over_up, expected_ps):
    band, code, vctrl = lock_point
    up = np.array(typical.pump1_up_current_a)
    params = typical.replace(pump1_dn_current_a=list(up * down_over_up))
    run = loop.simulate(params, band, code, 700 * NS, vctrl)
    spe = figures.static_phase_error(run.r_edges_s, run.v_edges_s, 660 * NS, 700 * NS)
    assert spe == pytest.approx(expected_ps * PS, rel=1e-3)


def test_skews_show_per_detector(typical, lock_point):
    band, code, vctrl = lock_point
    params = typical.replace(reference_quad_spacings_s=[1.26e-9, 1.24e-9, 1.26e-9, 1.24e-9],
                             feedback_quad_spacings_s=[1.27e-9, 1.25e-9, 1.23e-9, 1.25e-9])
    run = loop.simulate(params, band, code, 700 * NS, vctrl)
    which, errors = settled_errors(run, 660 * NS, 700 * NS)
    means = np.array([errors[which == k].mean() for k in range(4)])
    # t(Vk) - t(Rk) follows the V offsets less the R offsets; the pump ripple adds a few percent
    expected = np.array([-10 + 5, 10 - 5, 10 + 5, -10 - 5]) * PS
    np.testing.assert_allclose(means, expected, atol=0.5 * PS)
    assert np.mean(means) == pytest.approx(0.0, abs=0.01 * PS)


# DETECTOR CHARACTERISTIC

def charge_per_reference_period(params, mode, error_s, code=17):
    # a ring of 1 MHz/V barely moves, so the phase error holds while the pumps are read
    slow = params.replace(band_control_points_v=[0.1, 0.6], band_frequencies_hz=[[4.8e9 - 0.25e6, 4.8e9 + 0.25e6]])
    run = loop.simulate(slow, 0, code, 60 * NS, 0.35, phase_error_s=error_s, mode_code=mode)
    start = run.r_edges_s[0][run.r_edges_s[0] > 15 * NS][0]
    stop = start + 40 * NS
    charge = slow.filter_cp_f * run.vctrl_v + slow.filter_cz_f * run.vcz_v
    first = np.nonzero(run.time_s == start)[0][-1]
    last = np.nonzero(run.time_s == stop)[0][-1]
    return (charge[last] - charge[first]) / 16, run


@pytest.mark.parametrize("mode", [2, 1])
@pytest.mark.parametrize("error_ps", [500, 2000, -500, -2000])
def test_detector_stays_linear_beyond_pi(typical, mode, error_ps):
    # mean current 2 Icp theta / (2 pi): pump 2 carries the overlaps past 1.25 ns in double sampling
    charge, run = charge_per_reference_period(typical, mode, error_ps * PS)
    icp = linear.pump1_current_a(typical, 17, 2)
    assert charge == pytest.approx(2 * icp * error_ps * PS, rel=2e-3)
    which, errors = settled_errors(run, 15 * NS, 55 * NS)
    np.testing.assert_allclose(errors, error_ps * PS, atol=5 * PS)


def test_without_pump2_the_detector_saturates(typical):
    idle = typical.replace(pump2_up_current_a=[0.0] * 64, pump2_dn_current_a=[0.0] * 64)
    icp = linear.pump1_current_a(typical, 17, 2)
    charge, _ = charge_per_reference_period(idle, 2, 500 * PS)
    assert charge == pytest.approx(2 * icp * 500 * PS, rel=2e-3)
    charge, _ = charge_per_reference_period(idle, 2, 2000 * PS)
    assert charge == pytest.approx(icp * 2.5 * NS, rel=2e-3)


@pytest.mark.parametrize("mode", [2, 1])
def test_pulse_ratio_scales_pump_1_charge(typical, mode):
    # pump 1's charge per period at 500 ps follows its pulse current; pump 2 does not act below 1.25 ns
    rows = [[0, 0, 0.35, 0.8], [63, 0, 0.35, 0.8], [0, 1, 0.35, 0.6], [63, 1, 0.35, 0.6]]
    charge, _ = charge_per_reference_period(typical.replace(pump1_pulse_gain=rows), mode, 500 * PS)
    ratio = 0.8 if mode == 2 else 0.6
    assert charge == pytest.approx(2 * ratio * linear.pump1_current_a(typical, 17, 2) * 500 * PS, rel=2e-3)


def test_pulse_ratio_matches_scaled_pump_currents(typical, lock_point):
    band, code, vctrl = lock_point
    rows = [[0, 0, 0.35, 0.8], [63, 0, 0.35, 0.8], [0, 1, 0.35, 0.5], [63, 1, 0.35, 0.5]]
    up, dn = np.array(typical.pump1_up_current_a), np.array(typical.pump1_dn_current_a)
    scaled = typical.replace(pump1_up_current_a=list(0.8 * up), pump1_dn_current_a=list(0.8 * dn),
                             pump1_x2_ratio=typical.pump1_x2_ratio * 0.5 / 0.8)
    changes = [(100 * NS, 1), (200 * NS, 2)]
    one = loop.simulate(typical.replace(pump1_pulse_gain=rows), band, code, 300 * NS, vctrl, phase_error_s=80 * PS,
                        mode_changes=changes)
    two = loop.simulate(scaled, band, code, 300 * NS, vctrl, phase_error_s=80 * PS, mode_changes=changes)
    np.testing.assert_allclose(one.vctrl_v, two.vctrl_v, rtol=0, atol=1e-12)
    np.testing.assert_allclose(one.fb_rising_s, two.fb_rising_s, rtol=0, atol=1e-15)


def test_run_in_a_mode_without_pulse_gain_fails(typical, lock_point):
    band, code, vctrl = lock_point
    only_ds = typical.replace(pump1_pulse_gain=[[0, 0, 0.35, 0.8], [63, 0, 0.35, 0.8]])
    loop.simulate(only_ds, band, code, 20 * NS, vctrl, mode_code=2)
    with pytest.raises(ValueError, match="x2 on"):
        loop.simulate(only_ds, band, code, 20 * NS, vctrl, mode_code=2, mode_changes=[(10 * NS, 1)])


# SECOND STABLE STATE AND ENABLES

@pytest.mark.parametrize("mode", [2, 1])
def test_second_stable_state_raises_overlap(typical, lock_point, mode):
    band, code, vctrl = lock_point
    true_lock = loop.simulate(typical, band, code, 300 * NS, vctrl, phase_error_s=1.0 * NS, mode_code=mode)
    assert true_lock.overlap_s.size == 0
    wrong = loop.simulate(typical, band, code, 300 * NS, vctrl, phase_error_s=2.5 * NS, mode_code=mode)
    locked, _, _ = figures.lock_check(wrong.reference_rising_s, wrong.fb_rising_s, 260 * NS, 300 * NS)
    spe = figures.static_phase_error(wrong.r_edges_s, wrong.v_edges_s, 260 * NS, 300 * NS)
    assert locked and abs(spe) > 2 * NS
    late = wrong.overlap_s[wrong.overlap_s > 260 * NS]
    assert late.size >= 7
    np.testing.assert_allclose(np.diff(late), 5 * NS, rtol=1e-6)


def test_enable_is_taken_on_the_pfds_own_falling_edge(typical, lock_point):
    band, code, vctrl = lock_point
    switch = 20.3 * NS
    run = loop.simulate(typical, band, code, 40 * NS, vctrl, phase_error_s=300 * PS, mode_code=0,
                        mode_changes=[(switch, 2)])
    edges = np.sort(np.concatenate(run.r_edges_s))
    first_after = np.nonzero(edges > switch)[0][0]
    # R(k) rising after the switch finds PFD(k) not yet enabled: its R fell before the switch
    moved = np.nonzero(np.abs(run.vctrl_v - vctrl) > 1e-12)[0][0]
    assert run.time_s[moved - 1] == pytest.approx(edges[first_after + 2], abs=1e-16)


def test_off_mode_integrates_leakage(typical, lock_point):
    band, code, vctrl = lock_point
    run = loop.simulate(typical.replace(vctrl_leakage_a=0.3e-6), band, code, 200 * NS, vctrl, mode_code=0)
    total = typical.filter_cz_f + typical.filter_cp_f
    charge = typical.filter_cp_f * run.vctrl_v[-1] + typical.filter_cz_f * run.vcz_v[-1]
    assert charge - total * vctrl == pytest.approx(0.3e-6 * run.time_s[-1], rel=1e-9)
    assert run.fb_rising_s.size > 0 and run.overlap_s.size == 0


def test_mode_switch_while_locked_keeps_lock(typical, lock_point):
    band, code, vctrl = lock_point
    run = loop.simulate(typical, band, code, 500 * NS, vctrl, mode_changes=[(200 * NS, 1)])
    locked, _, missing = figures.lock_check(run.reference_rising_s, run.fb_rising_s, 460 * NS, 500 * NS)
    assert locked and missing == 0 and run.overlap_s.size == 0


def test_simulate_rejects_bad_arguments(typical, lock_point):
    band, code, vctrl = lock_point
    with pytest.raises(ValueError):
        loop.simulate(typical, band, 64, 10 * NS, vctrl)
    with pytest.raises(ValueError):
        loop.simulate(typical, 99, code, 10 * NS, vctrl)
    with pytest.raises(ValueError):
        loop.simulate(typical, band, code, 10 * NS, vctrl, mode_changes=[(5 * NS, 7)])
    with pytest.raises(ValueError):
        loop.simulate(typical, band, code, 10 * NS, vctrl, divide_ratio=9)


# SAMPLED-LOOP STABILITY LIMIT

def gardner_limit_a(mode, gain_hz_per_v, divide_ratio, r_ohm, c_f, reference_hz):
    """Largest pump current of a charge-pump loop with a series R C filter (Gardner, Charge-Pump
    Phase-Lock Loops, 1980): omega_n^2 < omega_i^2 / (pi (omega_i tau2 + pi)), with
    omega_n^2 = Kv Ip / (2 pi N C). Double sampling acts as N / 2 at twice the reference."""
    period = linear.comparison_period_s(reference_hz, mode)
    ratio = divide_ratio * reference_hz * period
    omega_i = 2 * math.pi / period
    tau2 = r_ohm * c_f
    omega_n_squared = omega_i ** 2 / (math.pi * (omega_i * tau2 + math.pi))
    return omega_n_squared * 2 * math.pi * ratio * c_f / (2 * math.pi * gain_hz_per_v)


@pytest.mark.parametrize("mode", [2, 1])
@pytest.mark.parametrize("share, stable", [(0.9, True), (1.25, False)])
def test_gardner_stability_limit(typical, mode, share, stable):
    gain, ratio, c_f = 1e9, 12, 1e-12
    period = linear.comparison_period_s(typical.reference_frequency_hz, mode)
    r_ohm = 0.05 * period / c_f
    limit = gardner_limit_a(mode, gain, ratio, r_ohm, c_f, typical.reference_frequency_hz)
    pump = share * limit / (typical.pump1_x2_ratio if mode == 1 else 1.0)
    currents = list(np.arange(64) * pump / 32)
    params = typical.replace(
        band_control_points_v=[0.1, 0.6], band_frequencies_hz=[[4.8e9 - 0.25 * gain, 4.8e9 + 0.25 * gain]],
        pump1_up_current_a=currents, pump1_dn_current_a=currents, pump2_up_current_a=currents,
        pump2_dn_current_a=currents, filter_r_ohm=r_ohm, filter_cz_f=c_f, filter_cp_f=c_f * 1e-4)

    run = loop.simulate(params, 0, 32, 300 * period, 0.35, phase_error_s=10 * PS, mode_code=mode, divide_ratio=ratio)
    acting = (0, 2) if mode == 1 else (0, 1, 2, 3)
    _, errors = settled_errors(run, 250 * period, 300 * period, acting)
    if stable:
        assert np.max(np.abs(errors)) < 0.001 * PS
    else:
        # past the limit the error rings at half the comparison rate and never decays
        assert np.min(np.abs(errors)) > 10 * PS
        assert np.all(np.sign(errors[1:]) != np.sign(errors[:-1]))


# AGAINST THE LINEAR LOOP

@pytest.mark.parametrize("mode, share", [(2, 0.02), (1, 0.05)])
def test_step_response_follows_the_linear_loop(typical, mode, share):
    figures_mode = linear.loop_figures(typical, 12, mode)
    band, code, vctrl = figures_mode["band"], figures_mode["pump_code"], figures_mode["vctrl_v"]
    step_time, step = 100 * NS, 500 * PS
    run = loop.simulate(typical, band, code, 400 * NS, vctrl, step_time_s=step_time, step_s=step, mode_code=mode)
    times, errors = run.step_response(step_time)

    detector = linear.detector_gain_a_per_rad(typical, code, mode)
    expected = -step * linear.error_step_response(times - step_time, detector, figures_mode["kvco_hz_per_v"], 12,
                                                  typical.filter_r_ohm, typical.filter_cz_f, typical.filter_cp_f)
    # the sampled loop overshoots by as much as the continuous one, about 15% of the step
    assert np.max(errors) == pytest.approx(np.max(expected), rel=0.02)
    assert np.max(expected) == pytest.approx(0.149 * step, rel=0.02)
    late = times > step_time + 5 * NS
    mismatch = figures.step_mismatch(times[late], errors[late], expected[late], step, 300 * NS, 400 * NS)
    assert mismatch < share
