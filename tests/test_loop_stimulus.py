import re

import numpy as np
import pytest

from benches import loop


def test_reference_edges_alternate_at_half_period():
    edges = loop.reference_edges(10e-9, first=1e-9)
    times = np.array([t for t, _ in edges])
    levels = [level for _, level in edges]
    assert np.allclose(np.diff(times), 1.25e-9)
    assert levels[:4] == [1, 0, 1, 0]


def test_delay_step_moves_only_later_edges_and_delays_them():
    plain = loop.reference_edges(20e-9, first=1e-9)
    stepped = loop.reference_edges(20e-9, step_time=10e-9, step=500e-12, first=1e-9)
    for (t0, _), (t1, _) in zip(plain, stepped):
        if t0 < 10e-9:
            assert t1 == t0
        else:
            assert t1 == pytest.approx(t0 + 500e-12)


def test_pwl_clock_is_monotonic_and_swings_rail_to_rail():
    text = loop.pwl_clock(loop.reference_edges(6e-9, first=1e-9), 0.7)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert set(levels) == {0.0, 0.7}


@pytest.mark.parametrize("gain, expected", [(6e9, 50), (5e9, 60), (9e9, 34), (2e9, 63), (50e9, 8)])
def test_pump_code_from_the_gain_between_035_and_065_vdd(gain, expected):
    # a straight band, so every span gives the same gain; the bend at 0.2 VDD would show if the span were wrong
    volts = np.linspace(0.1, 0.6, 11)
    freqs = 4.8e9 + gain * (volts - 0.35) + np.where(volts < 0.2, (0.2 - volts) * 5 * gain, 0.0)
    assert loop.pump_code(volts, freqs, 0.7) == expected
    assert loop.fit_gain(volts, freqs, 0.7) == pytest.approx(gain, rel=1e-9)


# RUN PLAN

def test_reference_step_delays_r_to_reach_the_target():
    # V 128 ps late while free-running; an 80 ps target needs R 48 ps later
    assert loop.reference_step(128e-12, 80e-12) == pytest.approx(48e-12)
    assert loop.reference_step(-200e-12, 80e-12) == pytest.approx(-280e-12)


def test_reference_step_refuses_a_step_beyond_its_limit():
    with pytest.raises(loop.ngspice.SimulationError):
        loop.reference_step(1.4e-9, 80e-12)
    with pytest.raises(loop.ngspice.SimulationError):
        loop.reference_step(-1.2e-9, 80e-12)


# RING FIT

def test_lock_voltage_inverts_the_table():
    volts = [0.30, 0.35, 0.40]
    freqs = [4.0e9, 4.6e9, 5.0e9]
    assert loop.lock_voltage(volts, freqs, 4.8e9) == pytest.approx(0.375)
    assert loop.lock_voltage(volts, freqs, 4.3e9) == pytest.approx(0.325)


@pytest.mark.parametrize("volts, freqs", [
    ([0.30, 0.35, 0.40], [4.0e9, 4.6e9, 4.7e9]),      # target above the table
    ([0.30, 0.35, 0.40], [5.0e9, 4.9e9, 4.0e9]),      # frequency falls with vctrl
    ([0.35, 0.30, 0.40], [4.0e9, 4.6e9, 5.0e9]),      # voltages out of order
    ([0.30], [4.8e9]),                               # a single point
])
def test_lock_voltage_refuses_a_bad_table(volts, freqs):
    with pytest.raises(ValueError):
        loop.lock_voltage(volts, freqs, 4.8e9)


def test_subckt_nodes_finds_ports_and_inner_nodes():
    text = """.subckt cell a b vdd vss
Nm1 x a vdd vdd pmos_lvt l=20n nfin=2 ; comment b
R1 x y {10k*res_scale}
* y z
C1 y vss 1f
.ends cell
"""
    ports, nodes = loop.subckt_nodes(text, "cell")
    assert ports == ["a", "b", "vdd", "vss"]
    assert nodes == ["a", "x", "y"]


def test_subckt_nodes_needs_the_subckt():
    with pytest.raises(loop.ngspice.SimulationError):
        loop.subckt_nodes(".subckt other a\n.ends other\n", "cell")


# FITTED BLOCKS

def cells():
    return "\n".join((loop.CORE.parent / f"{cell}.sp").read_text() for cell in loop.CELLS)


def test_settling_core_swaps_ring_and_divider_and_drops_the_buffer():
    text = loop.settling_core(cells())
    assert ".subckt hueds_core_fit " in text
    assert re.search(r"^Xvco .* ring_vco_fit$", text, re.MULTILINE)
    assert re.search(r"^Xfbdiv .* feedback_divider_fit$", text, re.MULTILINE)
    assert not re.search(r"^(Xout|Cw_ck |Cw_ckb |Cw_clk_out )", text, re.MULTILINE)
    assert re.search(r"^Xcp1 .* vctrl vdd vss charge_pump_cp1_seed1$", text, re.MULTILINE)


def test_free_core_leaves_out_the_pumps_and_their_bias_alone():
    for text in (loop.seeded_core(cells()), loop.settling_core(cells())):
        free = loop.free_core(text)
        assert not re.search(r"^(Xcp1|Xcp2|Xbias|Cw_pb\d) ", free, re.MULTILINE)
        for kept in ("Xlogic", "Xfilter", "Xvco", "Xqfb", "Xpfd270", "Cw_vctrl", "Cw_up1"):
            assert re.search(rf"^{kept} ", free, re.MULTILINE)
        assert len(free.splitlines()) == len(text.splitlines()) - 7


def test_free_core_refuses_a_core_without_its_pumps():
    free = loop.free_core(loop.seeded_core(cells()))
    with pytest.raises(Exception, match="drops 0 lines"):
        loop.free_core(free)
    with pytest.raises(Exception, match="drops 8 lines"):
        loop.free_core(loop.seeded_core(cells()) + "Xcp1 a b charge_pump\n")


def test_free_state_drops_only_the_nodes_left_out():
    state = {"vctrl": 0.35, "xcore.xfilter.cz": 0.35, "xcore.xcp1.nm3#d": 0.1, "xcore.xcp2.x": 0.2,
             "xcore.xbias.n1": 0.3, "xcore.pb2": 0.4, "xcore.pb20": 0.5, "xcore.xcp10.y": 0.6, "xcore.up1": 0.0}
    assert loop.free_state(state) == {"vctrl": 0.35, "xcore.xfilter.cz": 0.35, "xcore.pb20": 0.5,
                                      "xcore.xcp10.y": 0.6, "xcore.up1": 0.0}


def test_fitted_blocks_carry_the_table_and_the_ratio():
    text = loop.fitted_blocks([0.3, 0.4], [4.5e9, 5.1e9], 0.7, n=10)
    assert "pwl(v(vctrl), 0.300000, 4.500000e+09, 0.400000, 5.100000e+09)" in text
    assert f"{2 * np.pi / 10:.9f} *" in text
    # every gate and bridge names its delays, never the 1 ns default
    for model in re.findall(r"^\.model \w+ (d_\w+|\w+_bridge)\((.*?)\)", text, re.MULTILINE | re.DOTALL):
        if model[0] != "d_pulldown":
            assert "delay" in model[1] or "t_rise" in model[1]
    # the release flip-flop starts in reset, so V never runs before the first R0 edge
    assert re.search(r"^\.model retime d_dff\(.*\bic=1\)", text, re.MULTILINE)


# MEASUREMENT

def test_balance_point_is_where_the_charge_crosses_zero():
    errors = np.array([60e-12, 45e-12, 35e-12, 28e-12])
    charges = 0.2e-3 * (errors - (-30e-12))       # 0.2 mA per second of error, offset -30 ps
    balance, slope = loop.balance_point(errors, charges)
    assert balance == pytest.approx(-30e-12)
    assert slope == pytest.approx(0.2e-3)
    balance, slope = loop.balance_point(errors, -charges)
    assert balance == pytest.approx(-30e-12)
    assert slope < 0


@pytest.mark.parametrize("errors, charges", [
    ([1e-12, 2e-12], [1.0, 2.0]),                   # too few periods
    ([5e-12, 5e-12, 5e-12], [1.0, 2.0, 3.0]),       # the error never moved
    ([1e-12, 2e-12, 3e-12], [1.0, 2.0]),            # lengths differ
])
def test_balance_point_refuses_too_little(errors, charges):
    with pytest.raises(ValueError):
        loop.balance_point(errors, charges)


def test_gain_about_takes_the_mean_slope_over_the_span():
    volts = [0.2, 0.3, 0.4, 0.5]
    freqs = [3.0e9, 4.0e9, 4.6e9, 5.0e9]
    assert loop.gain_about(volts, freqs, 0.35, 0.1) == pytest.approx(6e9)
    assert loop.gain_about(volts, freqs, 0.3, 0.2) == pytest.approx(8e9)


def test_spread_step_reaches_the_step_in_equal_parts():
    plain = loop.reference_edges(20e-9, first=1e-9)
    spread = loop.reference_edges(20e-9, step_time=6.5e-9, step=-800e-12, first=1e-9, spread=4)
    moves = [t1 - t0 for (t0, _), (t1, _) in zip(plain, spread)]
    later = [m for (t0, _), m in zip(plain, moves) if t0 >= 6.5e-9]
    assert all(m == 0 for (t0, _), m in zip(plain, moves) if t0 < 6.5e-9)
    assert later[:5] == pytest.approx([-200e-12, -400e-12, -600e-12, -800e-12, -800e-12])
    halves = np.diff([t for t, _ in spread])
    assert halves.min() == pytest.approx(1.05e-9)
    with pytest.raises(ValueError):
        loop.reference_edges(20e-9, step_time=6.5e-9, step=1e-10, spread=0)


def test_correction_ratio_reads_the_pump_gain_and_its_sign():
    # four 8.5 uA pulses a 5 ns period give 6800 A/s of charge rate per second of phase error
    assert loop.correction_ratio(6800.0, 8.5e-6, 5e-9) == pytest.approx(1.0)
    assert loop.correction_ratio(3400.0, 8.5e-6, 5e-9) == pytest.approx(0.5)
    assert loop.correction_ratio(-6800.0, 8.5e-6, 5e-9) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        loop.correction_ratio(6800.0, 0.0, 5e-9)


@pytest.fixture
def pulse_gain(monkeypatch):
    """The model's pulse current as a stand-in: 8.5 uA at code 37 in double-sampling mode."""
    def pulse_current_a(params, code, mode_code):
        assert params == "fitted" and mode_code == 2
        return 8.5e-6 * code / 37

    monkeypatch.setattr(loop.linear, "pulse_current_a", pulse_current_a, raising=False)


@pytest.mark.parametrize("ratio, holds", [(1.0, True), (0.86, True), (1.14, True), (0.84, False),
                                          (1.16, False), (0.5, False), (2.0, False), (-1.0, False)])
def test_correction_holds_within_15_percent_of_the_models_pulse_gain(pulse_gain, ratio, holds):
    current = loop.model_pulse_current("fitted", 37)
    assert current == pytest.approx(8.5e-6)
    found = loop.correction_ratio(ratio * 6800.0, current, 5e-9)
    assert found == pytest.approx(ratio)
    assert loop.correction_holds(found) is holds


def test_model_pulse_current_refuses_a_missing_or_bad_gain(monkeypatch):
    monkeypatch.setattr(loop.linear, "pulse_current_a", lambda params, code, mode_code: 0.0, raising=False)
    with pytest.raises(ValueError):
        loop.model_pulse_current("fitted", 37)
    monkeypatch.setattr(loop.linear, "pulse_current_a", lambda params, code, mode_code: float("nan"))
    with pytest.raises(ValueError):
        loop.model_pulse_current("fitted", 37)
    monkeypatch.delattr(loop.linear, "pulse_current_a")
    with pytest.raises(AttributeError):
        loop.model_pulse_current("fitted", 37)


FILTER = """.subckt loop_filter vctrl preset_en preset_sel0 preset_sel1 vp35 vp50 vp65 vdd vss
R1 vctrl cz {9.3k*res_scale}
C1 cz vss {5.5p*cap_scale}
C2 vctrl vss {0.29p*cap_scale}
.ends loop_filter
"""


def test_filter_values_read_the_cell():
    resistance, cz, cp = loop.filter_values(FILTER)
    assert resistance == pytest.approx(9.3e3)
    assert cz == pytest.approx(5.5e-12)
    assert cp == pytest.approx(0.29e-12)


def test_filter_values_need_exactly_one_of_each():
    with pytest.raises(loop.ngspice.SimulationError):
        loop.filter_values(FILTER.replace("C2 vctrl", "* C2 vctrl"))
    with pytest.raises(loop.ngspice.SimulationError):
        loop.filter_values(FILTER + "R2 vctrl cz {1k*res_scale}\n")


def test_settle_periods_keep_one_r_cz_at_least():
    # 51.15 ns of R Cz at nominal scales: ten whole periods
    assert loop.settle_periods(4, FILTER, 1.0, 1.0) == 10
    assert loop.settle_periods(14, FILTER, 1.0, 1.0) == 14
    assert loop.settle_periods(4, FILTER, 1.2, 1.2) == 14
    assert loop.settle_periods(4, FILTER, 0.8, 0.8) == 6


def test_settle_time_follows_r_cz_with_a_floor():
    # 51.15 ns at nominal R and Cz
    assert loop.settle_time(FILTER, 1.0, 1.0) == pytest.approx(3.0 * 51.15e-9)
    assert loop.settle_time(FILTER, 1.2, 1.2) == pytest.approx(3.0 * 51.15e-9 * 1.44)
    assert loop.settle_time(FILTER, 0.8, 0.8) == pytest.approx(loop.SETTLE_MIN)


# BAND SEARCH

BAND_FREQS = 6.6e9 / (1 + 0.15 * np.arange(16))      # band 0 fastest


@pytest.mark.parametrize("target", [4.8e9, 4.81e9, 3.2e9, 7.0e9, 1.0e9, BAND_FREQS[9], 0.5 * (BAND_FREQS[4] + BAND_FREQS[5])])
def test_nearest_band_matches_a_full_scan_with_few_reads(target):
    reads = []

    def frequency(band):
        reads.append(band)
        return BAND_FREQS[band]

    band, found = loop.nearest_band(frequency, target, 16)
    assert band == int(np.argmin(np.abs(BAND_FREQS - target)))
    assert len(reads) == len(set(reads)) <= 5
    assert found == {read: BAND_FREQS[read] for read in reads}


def test_nearest_band_picks_the_nearer_of_two_unequal_neighbours_either_way():
    low_side = 0.3 * BAND_FREQS[6] + 0.7 * BAND_FREQS[7]      # nearer band 7
    high_side = 0.7 * BAND_FREQS[6] + 0.3 * BAND_FREQS[7]     # nearer band 6
    assert loop.nearest_band(lambda band: BAND_FREQS[band], low_side, 16)[0] == 7
    assert loop.nearest_band(lambda band: BAND_FREQS[band], high_side, 16)[0] == 6


@pytest.mark.parametrize("freqs", [BAND_FREQS[::-1], np.where(np.arange(16) == 3, np.nan, BAND_FREQS),
                                   np.where(np.arange(16) == 7, 0.0, BAND_FREQS)])
def test_nearest_band_refuses_bands_out_of_order_or_missing(freqs):
    with pytest.raises(loop.ngspice.SimulationError):
        loop.nearest_band(lambda band: freqs[band], 4.8e9, 16)


# SETTLING FIGURES

def settled_hold(lines, late=2e-12, gain=7e9, vdd=0.7):
    """Waveforms of a settled hold: clocks with V late by late, and vctrl carrying ripple lines that
    drive the fitted oscillator's quadrature state through a table of constant gain."""
    time = np.arange(0, 60e-9, 1e-12)
    volts = np.array([0.30, 0.38, 0.46])
    freqs = 4.8e9 + gain * (volts - 0.38)
    vctrl = np.full_like(time, 0.38)
    for index, (offset, amplitude) in enumerate(lines.items()):
        vctrl += amplitude * np.cos(2 * np.pi * offset * time + index)
    frequency = np.interp(vctrl, volts, freqs)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    divided = 2 * np.pi * cycles / loop.N

    def clock(frequency, phase, delay=0.0):
        return vdd / 2 * (1 + np.sin(2 * np.pi * frequency * (time - delay) - phase))

    data = {"time": time, "v(vctrl)": vctrl, "v(xcore.xfilter.cz)": np.full_like(time, 0.38),
            "v(xcore.ck)": np.cos(divided), "v(xcore.xvco.quad)": np.sin(divided),
            "v(ref_in)": clock(400e6, 0.0), "v(clk_fb)": clock(400e6, 0.0, late)}
    for k in loop.PHASES:
        data[f"v(xcore.r{k})"] = clock(200e6, np.radians(k))
        data[f"v(xcore.v{k})"] = clock(200e6, np.radians(k), late)
    return data, volts, freqs


def test_settling_figures_read_the_spur_both_ways():
    lines = {200e6: 2e-6, 400e6: 0.5e-6, 800e6: 40e-6}
    data, volts, freqs = settled_hold(lines)
    found = loop.settling_figures(data, 0.7, volts, freqs)
    assert found["locked"] == 1
    assert found["spe_signed_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["kvco_local"] == pytest.approx(7e9, rel=1e-6)
    for offset, amplitude in lines.items():
        expected = 20 * np.log10(7e9 * amplitude / (2 * offset))
        assert found["ripple_v"][offset] == pytest.approx(amplitude, rel=0.01)
        assert found["ripple_levels"][offset] == pytest.approx(expected, abs=0.1)
        assert found["spur_levels"][offset] == pytest.approx(expected, abs=0.3)
    assert found["spur_dbc"] == pytest.approx(found["spur_levels"][800e6])
    assert found["bend_ps"] < 0.01


def test_settling_figures_refuse_swapped_oscillator_states():
    data, volts, freqs = settled_hold({800e6: 40e-6})
    data["v(xcore.ck)"], data["v(xcore.xvco.quad)"] = data["v(xcore.xvco.quad)"], data["v(xcore.ck)"]
    with pytest.raises(ValueError):
        loop.settling_figures(data, 0.7, volts, freqs)
