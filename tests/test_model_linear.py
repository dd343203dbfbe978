import math
import pathlib

import numpy as np
import pytest

from model import linear
from model import loop
from model import parameters

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TYPICAL)


def linear_band(params, gain_hz_per_v, centre_hz=4.8e9):
    return params.replace(band_control_points_v=[0.1, 0.6],
                          band_frequencies_hz=[[centre_hz - 0.25 * gain_hz_per_v, centre_hz + 0.25 * gain_hz_per_v]])


# OPEN LOOP IN CLOSED FORM

def maximum_margin_loop(b=20.0, r_ohm=9.3e3, cz_f=5.5e-12, gain_hz_per_v=7e9, divide_ratio=12):
    """A third-order loop gained so that it crosses over at 1/sqrt(tz tp), where its margin peaks."""
    cp_f = cz_f / (b - 1)
    tz = r_ohm * cz_f
    tp = r_ohm * cz_f * cp_f / (cz_f + cp_f)
    omega = 1 / math.sqrt(tz * tp)
    # |L(j omega)| = Kd 2 pi Kvco sqrt(b) / (N (Cz + Cp) omega^2) = 1
    detector_gain = divide_ratio * (cz_f + cp_f) * omega ** 2 / (2 * math.pi * gain_hz_per_v * math.sqrt(b))
    return detector_gain, gain_hz_per_v, divide_ratio, r_ohm, cz_f, cp_f, omega / (2 * math.pi)


@pytest.mark.parametrize("b", [4.0, 20.0, 100.0])
def test_crossover_and_margin_at_the_peak(b):
    *loop_args, expected_hz = maximum_margin_loop(b)
    crossover = linear.crossover_hz(*loop_args)
    assert crossover == pytest.approx(expected_hz, rel=1e-9)
    r_ohm, cz_f, cp_f = loop_args[3:]
    margin = linear.phase_margin_deg(crossover, r_ohm, cz_f, cp_f)
    assert margin == pytest.approx(math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=1e-6)


def test_margin_of_plan_ratio():
    *loop_args, _ = maximum_margin_loop(20.0)
    crossover = linear.crossover_hz(*loop_args)
    assert linear.phase_margin_deg(crossover, *loop_args[3:]) == pytest.approx(64.79, abs=0.01)


def test_gain_doubles_crossover_far_above_the_zero():
    # well between zero and pole the gain falls as 1/f, so twice the current gives twice the crossover
    *loop_args, _ = maximum_margin_loop(1e4)
    detector_gain = loop_args[0] / 3
    one = linear.crossover_hz(detector_gain, *loop_args[1:])
    two = linear.crossover_hz(2 * detector_gain, *loop_args[1:])
    assert two / one == pytest.approx(2.0, rel=0.01)


def test_delay_takes_omega_t_from_the_margin():
    *loop_args, _ = maximum_margin_loop(20.0)
    crossover = linear.crossover_hz(*loop_args)
    plain = linear.phase_margin_deg(crossover, *loop_args[3:])
    delayed = linear.phase_margin_deg(crossover, *loop_args[3:], delay_s=625e-12)
    assert plain - delayed == pytest.approx(360 * crossover * 625e-12, rel=1e-9)
    assert plain - delayed == pytest.approx(3.16, abs=0.05)


def test_open_loop_gain_against_its_terms():
    detector_gain, gain, ratio, r_ohm, cz_f, cp_f, _ = maximum_margin_loop(20.0)
    frequency = 3e6
    s = 2j * math.pi * frequency
    impedance = 1 / (s * cp_f + 1 / (r_ohm + 1 / (s * cz_f)))
    expected = detector_gain * impedance * 2 * math.pi * gain / (s * ratio)
    assert linear.open_loop_gain(frequency, detector_gain, gain, ratio, r_ohm, cz_f, cp_f) == pytest.approx(expected, rel=1e-12)


def test_no_crossover_fails():
    with pytest.raises(ValueError):
        linear.crossover_hz(1e-30, 1.0, 12, 9.3e3, 5.5e-12, 0.29e-12)


# DETECTOR GAIN AND SAMPLING DELAY

def test_detector_gain_is_two_icp_over_two_pi_in_both_modes(typical):
    icp = typical.pump1_up_current_a[20]
    assert linear.detector_gain_a_per_rad(typical, 20, 2) == pytest.approx(2 * icp / (2 * math.pi), rel=1e-12)
    assert linear.detector_gain_a_per_rad(typical, 20, 1) == pytest.approx(2 * icp / (2 * math.pi), rel=1e-12)
    single = typical.replace(pump1_x2_ratio=1.0)
    assert linear.detector_gain_a_per_rad(single, 20, 1) == pytest.approx(icp / (2 * math.pi), rel=1e-12)


def test_detector_gain_uses_mean_of_up_and_down(typical):
    up = np.array(typical.pump1_up_current_a)
    skewed = typical.replace(pump1_up_current_a=list(up * 1.1), pump1_dn_current_a=list(up * 0.7))
    assert linear.pump1_current_a(skewed, 20, 2) == pytest.approx(0.9 * up[20], rel=1e-12)


def test_comparison_periods():
    assert linear.comparison_period_s(400e6, 2) == pytest.approx(1.25e-9)
    assert linear.comparison_period_s(400e6, 1) == pytest.approx(2.5e-9)
    for mode in (0, 3):
        with pytest.raises(ValueError):
            linear.comparison_period_s(400e6, mode)


def test_modes_differ_by_their_sampling_delay_alone(typical):
    params = linear_band(typical, 7e9)
    ds = linear.loop_figures(params, 12, 2)
    conv = linear.loop_figures(params, 12, 1)
    assert ds["pump_code"] == conv["pump_code"]
    assert conv["bw_hz"] == pytest.approx(ds["bw_hz"], rel=1e-9)
    assert ds["pm_deg"] - conv["pm_deg"] == pytest.approx(360 * ds["bw_hz"] * 0.625e-9, rel=1e-6)


# BAND AND TRIM

@pytest.mark.parametrize("gain, ratio, supply, code", [
    (3e9, 10, 0.7, 33), (7e9, 12, 0.7, 17), (7e9, 8, 0.7, 11), (3.3e9, 10, 0.7, 30), (1e9, 12, 0.7, 63),
    (50e9, 8, 0.7, 8), (3e9, 10, 0.665, 35), (3e9, 10, 0.735, 31), (7e9, 12, 0.35, 34)])
def test_trim_rule(gain, ratio, supply, code):
    assert linear.trim_code(gain, ratio, supply) == code


def test_trim_holds_kvco_over_n_to_half_a_code():
    for gain in (4e9, 6e9, 9e9):
        for ratio in (8, 10, 12):
            code = linear.trim_code(gain, ratio, 0.7)
            ideal = linear.CODE_NOMINAL * linear.KVCO_NOMINAL / gain * ratio / 10
            assert abs(code - ideal) <= 0.5


@pytest.mark.parametrize("supply, code", [(0.7, 17), (0.665, 18), (0.735, 16)])
def test_trim_point_takes_the_supply(typical, supply, code):
    # a straight band keeps its gain, and the counts shrink with the supply
    params = linear_band(typical, 7e9).replace(supply_v=supply)
    assert linear.trim_point(params, 12)[2] == code


def test_trim_needs_positive_gain():
    with pytest.raises(ValueError):
        linear.trim_code(-7e9, 12, 0.7)
    with pytest.raises(ValueError):
        linear.trim_code(7e9, 12, 0.0)


@pytest.mark.parametrize("unit_a", [0.25e-6, 1e-6])
def test_trim_does_not_see_the_unit_current(typical, unit_a):
    # half or twice the unit current leaves the code alone and moves the bandwidth with it
    scale = unit_a / typical.pump_unit_current_a
    scaled = typical.replace(pump_unit_current_a=unit_a,
                             **{name: [scale * value for value in getattr(typical, name)]
                                for name in ("pump1_up_current_a", "pump1_dn_current_a",
                                             "pump2_up_current_a", "pump2_dn_current_a")})
    for ratio in (8, 12):
        plain = linear.loop_figures(typical, ratio, 2)
        moved = linear.loop_figures(scaled, ratio, 2)
        assert moved["pump_code"] == plain["pump_code"]
        assert (moved["bw_hz"] > plain["bw_hz"]) == (scale > 1)
        assert moved["bw_hz"] / plain["bw_hz"] == pytest.approx(scale, rel=0.35)


def test_gain_fit_of_a_straight_band(typical):
    params = linear_band(typical, 7e9)
    assert linear.gain_fit_hz_per_v(params, 0) == pytest.approx(7e9, rel=1e-9)
    assert linear.local_gain_hz_per_v(params, 0, 0.3) == pytest.approx(7e9, rel=1e-9)


def test_lock_voltage_inverts_the_band(typical):
    for band in (0, 5, 12):
        for target in (3.3e9, 4.0e9, 4.8e9):
            try:
                voltage = linear.lock_voltage_v(typical, band, target)
            except ValueError:
                continue
            assert loop.band_frequency_hz(typical, band, voltage) == pytest.approx(target, rel=1e-12)
    params = linear_band(typical, 7e9)
    assert linear.lock_voltage_v(params, 0, 4.8e9 + 0.7e9) == pytest.approx(0.45, rel=1e-12)


def test_band_is_the_one_with_the_most_room(typical):
    params = typical.replace(band_control_points_v=[0.1, 0.6],
                             band_frequencies_hz=[[4.2e9, 7.7e9], [3.4e9, 6.9e9], [2.9e9, 6.4e9]])
    # lock points 0.186, 0.300, 0.371 V; the middle of the control range is 0.35 V
    assert linear.choose_band(params, 4.8e9) == 2
    swapped = params.replace(band_frequencies_hz=[[2.9e9, 6.4e9], [3.4e9, 6.9e9], [4.2e9, 7.7e9]])
    assert linear.choose_band(swapped, 4.8e9) == 0


def test_band_choice_takes_the_room_to_the_ends_not_the_middle(typical):
    # band 0 locks 4.8 GHz at 0.3675 V, nearer the middle, but 50 MHz from its top at 0.455 V;
    # band 1 locks at 0.385 V with 400 MHz to its top
    params = typical.replace(band_control_points_v=[0.245, 0.35, 0.455],
                             band_frequencies_hz=[[4.5e9, 4.79e9, 4.85e9], [4.0e9, 4.6e9, 5.2e9]])
    assert linear.choose_band(params, 4.8e9) == 1
    swapped = params.replace(band_frequencies_hz=[[4.0e9, 4.6e9, 5.2e9], [4.5e9, 4.79e9, 4.85e9]])
    assert linear.choose_band(swapped, 4.8e9) == 0


def test_no_band_reaches_the_target(typical):
    with pytest.raises(ValueError, match="no band"):
        linear.choose_band(typical, 20e9)


# SWEEP

def test_typical_sweep_meets_the_rows(typical):
    rows = linear.sweep(typical)
    assert len(rows) == 6
    figures = linear.worst(rows)
    assert 10e6 <= figures["bw_min_hz"] <= figures["bw_max_hz"] <= 20e6
    assert figures["pm_min_deg"] >= 50


def row(bw, pm, name):
    return {"bw_hz": bw, "pm_deg": pm, "name": name}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    rows = [row(14e6, 58.0, "a"), row(11e6, 62.0, "b"), row(17e6, 55.0, "c")][::order]
    figures = linear.worst(rows)
    assert figures["bw_min_hz"] == 11e6 and figures["bw_min_row"]["name"] == "b"
    assert figures["bw_max_hz"] == 17e6 and figures["bw_max_row"]["name"] == "c"
    assert figures["pm_min_deg"] == 55.0 and figures["pm_min_row"]["name"] == "c"


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        linear.worst([])


# CLOSED-LOOP STEP

def test_error_step_response_of_the_second_order_loop():
    # with Cp far below Cz the loop is second order: E(s) = s^2 / (s^2 + 2 zeta wn s + wn^2)
    detector_gain, gain, ratio, r_ohm, cz_f = 2.7e-6, 7e9, 12, 2e3, 5.5e-12
    cp_f = cz_f * 1e-7
    k = detector_gain * 2 * math.pi * gain / ratio
    omega_n = math.sqrt(k / cz_f)
    zeta = 0.5 * r_ohm * cz_f * omega_n
    assert 0.2 < zeta < 0.8
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 200e-9, 401)
    expected = np.exp(-zeta * omega_n * times) * (np.cos(omega_d * times) - zeta * omega_n / omega_d * np.sin(omega_d * times))
    got = linear.error_step_response(times, detector_gain, gain, ratio, r_ohm, cz_f, cp_f)
    np.testing.assert_allclose(got, expected, atol=2e-3)


def test_error_step_response_bad_times():
    with pytest.raises(ValueError):
        linear.error_step_response([-1e-9, 0.0], 1e-6, 7e9, 12, 9.3e3, 5.5e-12, 0.29e-12)


# BAND WITH HEADROOM

def test_headroom_band_takes_the_larger_least_room():
    # band 0 holds 4.8 GHz 0.1 GHz from its top, band 1 0.4 GHz from its bottom
    assert linear.headroom_band([4.2e9, 4.4e9], [4.9e9, 5.4e9], 4.8e9) == 1
    assert linear.headroom_band([4.4e9, 4.2e9], [5.4e9, 4.9e9], 4.8e9) == 0


def test_headroom_band_is_not_the_nearest_middle():
    # middles 4.75 and 4.95 GHz: band 0's is nearer, but band 1 leaves more room at its bottom end
    assert linear.headroom_band([4.6e9, 4.5e9], [4.9e9, 5.4e9], 4.8e9) == 1


def test_headroom_band_refuses_a_target_outside_every_band():
    with pytest.raises(ValueError, match="no band"):
        linear.headroom_band([3.0e9, 3.5e9], [3.6e9, 4.2e9], 4.8e9)


@pytest.mark.parametrize("bottoms, tops", [([4.2e9], []), ([5.0e9], [4.0e9]), ([math.nan], [5e9])])
def test_headroom_band_refuses_a_garbled_table(bottoms, tops):
    with pytest.raises(ValueError):
        linear.headroom_band(bottoms, tops, 4.8e9)


# PULSE GAIN

def pulsed(params, rows):
    return params.replace(pump1_pulse_gain=rows)


def test_pulse_current_is_the_ratio_of_the_dc_current(typical):
    params = pulsed(typical, [[8, 0, 0.35, 0.8], [63, 0, 0.35, 0.8], [8, 1, 0.35, 0.6], [63, 1, 0.35, 0.6]])
    for code in (8, 20, 63):
        assert linear.pulse_current_a(params, code, 2) == pytest.approx(0.8 * linear.pump1_current_a(params, code, 2))
        assert linear.pulse_current_a(params, code, 1) == pytest.approx(0.6 * linear.pump1_current_a(params, code, 1))
    assert linear.detector_gain_a_per_rad(params, 20, 2) == pytest.approx(
        0.8 * linear.detector_gain_a_per_rad(typical, 20, 2), rel=1e-12)


def test_ratio_of_08_moves_the_crossover_as_the_detector_gain(typical):
    # between the zero and the pole the open loop falls by about 1/f, so 0.8 of the gain gives
    # 0.8 to 0.9 of the crossover, and exactly what 0.8 of the detector gain gives in closed form
    scaled = pulsed(typical, [[row[0], row[1], row[2], 0.8] for row in typical.pump1_pulse_gain])
    for ratio, mode in ((8, 2), (12, 2), (12, 1)):
        one, low = linear.loop_figures(typical, ratio, mode), linear.loop_figures(scaled, ratio, mode)
        assert (low["band"], low["pump_code"]) == (one["band"], one["pump_code"])
        detector = linear.detector_gain_a_per_rad(typical, one["pump_code"], mode)
        expected = linear.crossover_hz(0.8 * detector, one["kvco_hz_per_v"], ratio, typical.filter_r_ohm,
                                       typical.filter_cz_f, typical.filter_cp_f)
        assert low["bw_hz"] == pytest.approx(expected, rel=1e-9)
        assert 0.8 < low["bw_hz"] / one["bw_hz"] < 0.9


def test_code_between_measured_codes_is_interpolated(typical):
    params = pulsed(typical, [[10, 0, 0.35, 0.9], [30, 0, 0.35, 0.7]])
    assert loop.pulse_ratio(params, 20, 2) == pytest.approx(0.8, rel=1e-12)
    assert loop.pulse_ratio(params, 10, 2) == pytest.approx(0.9, rel=1e-12)
    assert loop.pulse_ratio(params, 30, 2) == pytest.approx(0.7, rel=1e-12)


def test_code_within_reach_of_one_measured_code_takes_its_ratio(typical):
    params = pulsed(typical, [[30, 0, 0.35, 0.7]])
    for code in (26, 30, 34):
        assert loop.pulse_ratio(params, code, 2) == pytest.approx(0.7, rel=1e-12)
    for code in (25, 35):
        with pytest.raises(ValueError, match="outside"):
            loop.pulse_ratio(params, code, 2)


@pytest.mark.parametrize("code,mode,match", [(35, 2, "outside"), (5, 2, "outside"), (20, 1, "x2 on"),
                                             (20, 0, "compares nothing"), (20, 5, "not 0..3")])
def test_pulse_gain_outside_the_file_fails(typical, code, mode, match):
    params = pulsed(typical, [[10, 0, 0.35, 0.9], [30, 0, 0.35, 0.7]])
    with pytest.raises(ValueError, match=match):
        linear.pulse_current_a(params, code, mode)


def test_no_pulse_gain_fails_the_figures(typical):
    with pytest.raises(ValueError, match="no pulse gain"):
        linear.loop_figures(pulsed(typical, []), 12, 2)


def test_swapped_sign_of_the_pulse_gain_fails(typical):
    with pytest.raises(parameters.ParameterError, match="ratio"):
        pulsed(typical, [[8, 0, 0.35, -0.8], [63, 0, 0.35, -0.8]])


# WINDOW EDGES

def straight_bands(typical, gain=5e9):
    """Three straight bands 0.5 and 0.4 GHz apart, 4.8 GHz at 0.35 V in band 1."""
    points = [0.2, 0.35, 0.5]
    return typical.replace(band_control_points_v=points,
                           band_frequencies_hz=[[m + gain * (v - 0.35) for v in points] for m in (5.3e9, 4.8e9, 4.4e9)])


def test_band_steps_at_the_search_level(typical):
    params = straight_bands(typical)
    assert linear.band_step_hz(params, 1) == pytest.approx((0.4e9, 0.5e9), rel=1e-12)
    # the end bands take their one step on both sides
    assert linear.band_step_hz(params, 0) == pytest.approx((0.5e9, 0.5e9), rel=1e-12)
    assert linear.band_step_hz(params, 2) == pytest.approx((0.4e9, 0.4e9), rel=1e-12)


def test_window_edges_move_the_target_half_a_step(typical):
    params = straight_bands(typical)
    (low_side, low_hz, low_v, low_clip), (high_side, high_hz, high_v, high_clip) = \
        linear.window_edges(params, 1, 4.8e9)
    assert (low_side, high_side) == ("low", "high")
    assert low_hz == pytest.approx(4.6e9, rel=1e-12)
    assert high_hz == pytest.approx(5.05e9, rel=1e-12)
    # 5 GHz/V: -0.2 GHz is 40 mV down, +0.25 GHz is 50 mV up
    assert low_v == pytest.approx(0.31, rel=1e-9)
    assert high_v == pytest.approx(0.40, rel=1e-9)
    assert not low_clip and not high_clip


def test_window_edge_past_the_control_range_is_clipped(typical):
    # at 1 GHz/V the edges of band 2 (4.2 and 4.6 GHz) would lock at 0.15 and 0.55 V
    flat = straight_bands(typical, gain=1e9)
    (_, _, low_v, low_clip), (_, _, high_v, high_clip) = linear.window_edges(flat, 2, 4.4e9)
    assert low_clip and high_clip
    assert low_v == pytest.approx(0.245, rel=1e-12)
    assert high_v == pytest.approx(0.455, rel=1e-12)


def test_edge_figures_hold_the_code_and_take_the_local_gain(typical):
    rows = linear.edge_figures(typical, 12, 2)
    assert [row["side"] for row in rows] == ["natural", "low", "high"]
    natural = rows[0]
    for row in rows[1:]:
        assert (row["band"], row["pump_code"]) == (natural["band"], natural["pump_code"])
        assert row["kvco_hz_per_v"] == pytest.approx(linear.local_gain_hz_per_v(typical, row["band"], row["vctrl_v"]))
        figures = linear.figures_at(typical, row["band"], row["pump_code"], row["vctrl_v"], 12, 2)
        assert row["bw_hz"] == pytest.approx(figures["bw_hz"], rel=1e-12)
    assert rows[1]["vctrl_v"] < natural["vctrl_v"] < rows[2]["vctrl_v"]
