import math
import pathlib

import numpy as np
import pytest

from benches import measure

CASES = pathlib.Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# LOAD_WRDATA

def test_wrdata_reads_ngspice_file():
    data = measure.load_wrdata(CASES / "rc_step.txt")
    assert set(data) == {"time", "v(in)", "v(out)"}
    assert data["time"].size == 31
    assert data["time"][-1] == pytest.approx(3 * NS)
    expected = 1 - np.exp(-(data["time"][1:] - 0.5 * PS) / NS)
    assert np.max(np.abs(data["v(out)"][1:] - expected)) < 1e-4
    assert data["v(out)"][10] == pytest.approx(1 - math.exp(-1), abs=1e-3)


def test_wrdata_sweep_scale_is_time(tmp_path):
    path = write(tmp_path, " v-sweep  @n1[ids]\n 0.0 1e-9\n 0.025 2e-9\n")
    data = measure.load_wrdata(path)
    assert list(data["time"]) == [0.0, 0.025]
    assert list(data["v-sweep"]) == [0.0, 0.025]
    assert list(data["@n1[ids]"]) == [1e-9, 2e-9]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.load_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " time v(a)\n",
    " 0.0 1.0\n 1e-12 2.0\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 3\n",
    " time v(a)\n 0 1\n 1e-12 2 3\n",
    " time v(a)\n 0 1\n 1e-12 abc\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n",
    " time v(a)\n 0 1\n 0 2\n",
    " time v(a) v(a)\n 0 1 1\n 1e-12 2 2\n",
    " time\n 0\n 1e-12\n",
], ids=["empty", "blank", "header only", "no header", "short row", "long row", "text",
        "nan", "time decreasing", "time repeated", "repeated name", "one column"])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        measure.load_wrdata(write(tmp_path, text))


# CROSSINGS

def trapezoid():
    # 0 V until 1 ns, rises to 1 V by 1.1 ns, falls from 2 ns to 0 V at 2.4 ns, period 4 ns
    corners_time = []
    corners_value = []
    for cycle in range(3):
        base = cycle * 4 * NS
        corners_time += [base, base + 1 * NS, base + 1.1 * NS, base + 2 * NS, base + 2.4 * NS]
        corners_value += [0, 0, 1, 1, 0]
    time = np.linspace(0, 12 * NS - 1 * PS, 12001)
    return time, np.interp(time, corners_time, corners_value)


def test_crossings_rise_and_fall():
    time, signal = trapezoid()
    rise = measure.crossings(time, signal, 0.25, "rise")
    fall = measure.crossings(time, signal, 0.25, "fall")
    cycles = np.arange(3) * 4 * NS
    np.testing.assert_allclose(rise, cycles + 1.025 * NS, atol=1e-3 * PS)
    np.testing.assert_allclose(fall, cycles + 2.3 * NS, atol=1e-3 * PS)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10 * PS, 20 * PS, 30 * PS])
    signal = np.array([0.0, 0.2, 0.6, 0.0])
    assert measure.crossings(time, signal, 0.35, "rise") == pytest.approx([13.75 * PS])
    assert measure.crossings(time, signal, 0.35, "fall") == pytest.approx([20 * PS + 0.25 / 0.6 * 10 * PS])


def test_crossings_of_sine():
    frequency = 1e9
    time = np.arange(0, 5 * NS, 7.3 * PS) + 0.4 * PS
    signal = np.sin(2 * np.pi * frequency * time)
    rise = measure.crossings(time, signal, 0.0, "rise")
    np.testing.assert_allclose(rise, np.arange(1, 5) * NS, atol=0.01 * PS)
    fall = measure.crossings(time, signal, 0.0, "fall")
    np.testing.assert_allclose(fall, np.arange(5) * NS + 0.5 * NS, atol=0.01 * PS)


@pytest.mark.parametrize("edge", ["rising", "both", "", None])
def test_crossings_unknown_edge(edge):
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, edge)


def test_crossings_mismatched_lengths():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


# STATIC PHASE ERROR

def quadrature_edges(count=12, offsets=(0, 0, 0, 0), start=0.0):
    period = 5 * NS
    reference = [start + phase * 1.25 * NS + np.arange(count) * period for phase in range(4)]
    feedback = [edges + offset for edges, offset in zip(reference, offsets)]
    return reference, feedback


def test_spe_lagging_is_positive():
    reference, feedback = quadrature_edges(offsets=[12 * PS] * 4)
    signed = measure.static_phase_error(reference, feedback, 10 * NS, 50 * NS)
    assert signed == pytest.approx(12 * PS, abs=1e-6 * PS)
    assert measure.spe_figure(signed) == pytest.approx(12 * PS, abs=1e-6 * PS)
    assert measure.static_phase_error(feedback, reference, 10 * NS, 50 * NS) == pytest.approx(-12 * PS, abs=1e-6 * PS)


def test_spe_leading_fails_the_limit():
    reference, feedback = quadrature_edges(offsets=[-45 * PS] * 4)
    signed = measure.static_phase_error(reference, feedback, 10 * NS, 50 * NS)
    assert signed == pytest.approx(-45 * PS, abs=1e-6 * PS)
    figure = measure.spe_figure(signed)
    assert figure == pytest.approx(45 * PS, abs=1e-6 * PS)
    assert not figure <= 30 * PS


def test_spe_averages_the_four_phases():
    reference, feedback = quadrature_edges(offsets=[10 * PS, 20 * PS, -30 * PS, 100 * PS])
    signed = measure.static_phase_error(reference, feedback, 10 * NS, 50 * NS)
    assert signed == pytest.approx(25 * PS, abs=1e-6 * PS)


def test_spe_uses_only_the_window():
    reference, feedback = quadrature_edges(offsets=[12 * PS] * 4)
    feedback = [np.where(edges < 10 * NS, edges + 400 * PS, edges) for edges in feedback]
    signed = measure.static_phase_error(reference, feedback, 10 * NS, 50 * NS)
    assert signed == pytest.approx(12 * PS, abs=1e-6 * PS)


def test_spe_drops_a_leading_v_edge_past_the_last_r_edge():
    # the data ends between V and its R, so the nearest R in the data is a whole period early
    reference, feedback = quadrature_edges(offsets=[-30 * PS] * 4)
    stop = reference[1][-1] - 10 * PS
    reference = [edges[edges < stop] for edges in reference]
    feedback = [edges[edges < stop] for edges in feedback]
    signed = measure.static_phase_error(reference, feedback, 10 * NS, stop)
    assert signed == pytest.approx(-30 * PS, abs=1e-6 * PS)


def test_spe_keeps_a_lagging_v_edge_past_the_last_r_edge():
    reference, feedback = quadrature_edges(offsets=[200 * PS] * 4)
    stop = reference[3][-1] + 300 * PS
    signed = measure.static_phase_error(reference, feedback, 40 * NS, stop)
    assert signed == pytest.approx(200 * PS, abs=1e-6 * PS)


def test_spe_phase_without_edge():
    reference, feedback = quadrature_edges(offsets=[12 * PS] * 4)
    feedback[2] = feedback[2][feedback[2] < 10 * NS]
    with pytest.raises(ValueError):
        measure.static_phase_error(reference, feedback, 10 * NS, 50 * NS)


def test_spe_needs_four_phases():
    reference, feedback = quadrature_edges()
    with pytest.raises(ValueError):
        measure.static_phase_error(reference[:3], feedback[:3], 10 * NS, 50 * NS)
    reference[1] = np.array([])
    with pytest.raises(ValueError):
        measure.static_phase_error(reference, feedback, 10 * NS, 50 * NS)


# LOCK

REF_PERIOD = 2.5 * NS
LOCK_START, LOCK_STOP = 100 * NS - 1.25 * NS, 140 * NS - 1.25 * NS


def lock_edges(ppm=0.0, offset=10 * PS, count=80):
    reference = np.arange(count) * REF_PERIOD
    feedback = np.arange(count) * REF_PERIOD * (1 + ppm * 1e-6) + offset
    return reference, feedback


def test_lock_holds_with_static_offset():
    reference, feedback = lock_edges(offset=150 * PS)
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert locked and missing == 0
    assert drift < 1e-3 * PS


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_lock_drift_over_limit(ppm):
    reference, feedback = lock_edges(ppm=ppm)
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert not locked
    assert missing == 0
    assert drift == pytest.approx(2.0 * PS, rel=0.02)


def test_lock_drift_under_limit():
    reference, feedback = lock_edges(ppm=20.0)
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert locked
    assert drift == pytest.approx(0.8 * PS, rel=0.02)


def test_lock_ppm_argument():
    reference, feedback = lock_edges(ppm=20.0)
    assert not measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP, ppm=10)[0]


def test_lock_missing_cycle():
    reference, feedback = lock_edges()
    feedback = np.delete(feedback, 45)
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert not locked
    assert missing == 1


def test_lock_long_period_with_equal_count():
    reference, feedback = lock_edges()
    feedback = np.delete(feedback, 45)
    feedback = np.sort(np.append(feedback, feedback[50] + 0.5 * REF_PERIOD))
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert not locked
    assert missing >= 1


def test_lock_lagging_edge_at_window_end_counts():
    # The window ends between the last reference edge and its feedback edge
    reference, feedback = lock_edges(offset=300 * PS)
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, 137.65 * NS)
    assert locked and missing == 0


def test_lock_wrong_frequency():
    reference, feedback = lock_edges(ppm=5e4)
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert not locked
    assert drift > 1 * NS


def test_lock_half_frequency():
    reference = np.arange(80) * REF_PERIOD
    feedback = np.arange(40) * 2 * REF_PERIOD
    locked, drift, missing = measure.lock_check(reference, feedback, LOCK_START, LOCK_STOP)
    assert not locked
    assert missing == 8


def test_lock_dead_feedback():
    reference, _ = lock_edges()
    locked, drift, missing = measure.lock_check(reference, np.array([]), LOCK_START, LOCK_STOP)
    assert not locked
    assert missing == 16
    assert math.isinf(drift)


def test_lock_without_reference():
    _, feedback = lock_edges()
    with pytest.raises(ValueError):
        measure.lock_check(np.array([]), feedback, LOCK_START, LOCK_STOP)
    with pytest.raises(ValueError):
        measure.lock_check(feedback, feedback, LOCK_STOP, LOCK_START)


# SPURS

CARRIER = 4.8e9
SPUR_START, SPUR_STOP = 300 * NS, 340 * NS


def beta_for(dbc):
    return 2 * 10 ** (dbc / 20)


def modulated_crossings(spurs, carrier=CARRIER, count=2400, phase=0.7):
    period = 1 / carrier
    nominal = np.arange(count) * period + 0.3 * period
    shift = np.zeros(count)
    for offset, dbc in spurs.items():
        shift += beta_for(dbc) * np.sin(2 * np.pi * offset * nominal + phase) / (2 * np.pi) * period
    return nominal + shift


def test_spur_single_at_400():
    times = modulated_crossings({400e6: -40.0})
    worst, levels = measure.spur_dbc(times, SPUR_START, SPUR_STOP)
    assert levels[400e6] == pytest.approx(-40, abs=0.5)
    assert worst == levels[400e6]
    assert levels[200e6] < -80
    assert levels[800e6] < -80


def test_spur_worst_in_both_orders():
    worst, levels = measure.spur_dbc(modulated_crossings({200e6: -40.0, 800e6: -50.0}), SPUR_START, SPUR_STOP)
    assert worst == pytest.approx(-40, abs=0.5)
    assert levels[200e6] == pytest.approx(-40, abs=0.5)
    assert levels[800e6] == pytest.approx(-50, abs=0.5)

    worst, levels = measure.spur_dbc(modulated_crossings({200e6: -50.0, 800e6: -40.0}), SPUR_START, SPUR_STOP)
    assert worst == pytest.approx(-40, abs=0.5)
    assert levels[200e6] == pytest.approx(-50, abs=0.5)
    assert levels[800e6] == pytest.approx(-40, abs=0.5)


def test_spur_ignores_carrier_offset():
    times = modulated_crossings({800e6: -35.0}, carrier=CARRIER * (1 + 300e-6))
    worst, levels = measure.spur_dbc(times, SPUR_START, SPUR_STOP)
    assert worst == pytest.approx(-35, abs=0.5)
    assert levels[200e6] < -80 and levels[400e6] < -80


def test_spur_clean_carrier():
    worst, _ = measure.spur_dbc(modulated_crossings({}), SPUR_START, SPUR_STOP)
    assert worst < -150


def test_spur_custom_offsets():
    times = modulated_crossings({600e6: -45.0})
    worst, levels = measure.spur_dbc(times, SPUR_START, SPUR_STOP, offsets=(600e6,))
    assert list(levels) == [600e6]
    assert worst == pytest.approx(-45, abs=0.5)


def test_spur_needs_eight_periods_of_the_lowest_offset():
    times = modulated_crossings({400e6: -40.0})
    with pytest.raises(ValueError, match="periods"):
        measure.spur_dbc(times, SPUR_START, SPUR_START + 39 * NS)
    _, levels = measure.spur_dbc(times, SPUR_START, SPUR_START + 20 * NS, offsets=(400e6, 800e6))
    assert levels[400e6] == pytest.approx(-40, abs=0.5)


def test_spur_refuses_missing_or_garbled_crossings():
    times = modulated_crossings({400e6: -40.0})
    with pytest.raises(ValueError):
        measure.spur_dbc([], SPUR_START, SPUR_STOP)
    garbled = times.copy()
    garbled[1500] = np.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(garbled, SPUR_START, SPUR_STOP)
    with pytest.raises(ValueError):
        measure.spur_dbc(times[::-1].reshape(-1, 2), SPUR_START, SPUR_STOP)


def test_spur_offset_beyond_half_carrier():
    with pytest.raises(ValueError):
        measure.spur_dbc(modulated_crossings({}), SPUR_START, SPUR_STOP, offsets=(3e9,))


# SPUR AFTER A START TRANSIENT

KNOWN_SPURS = {200e6: -50.0, 400e6: -62.0, 800e6: -56.0}
TRANSIENT_START = 200 * NS


def settling_tail(times, amplitude=60e-12, tau=10 * NS, start=TRANSIENT_START):
    """Phase of a loop still settling: a shift of the crossings that decays from start on."""
    return amplitude * np.exp(-np.clip(times - start, 0, None) / tau)


def test_spur_after_a_transient_reads_the_known_spurs_where_settled():
    plain = modulated_crossings(KNOWN_SPURS)
    times = plain + settling_tail(plain)
    # ten time constants after the start the tail is 3 fs
    worst, levels = measure.spur_dbc(times, SPUR_START, SPUR_STOP)
    for offset, dbc in KNOWN_SPURS.items():
        assert levels[offset] == pytest.approx(dbc, abs=1.0)
    assert worst == pytest.approx(-50.0, abs=1.0)
    assert measure.carrier_bend(measure.in_window(times, SPUR_START, SPUR_STOP), KNOWN_SPURS) < 0.01e-12


def test_spur_refuses_a_window_that_holds_the_transient(monkeypatch):
    plain = modulated_crossings(KNOWN_SPURS)
    times = plain + settling_tail(plain)
    start = TRANSIENT_START + 5 * NS
    with pytest.raises(measure.UnsettledWindow, match="not settled"):
        measure.spur_dbc(times, start, start + 40 * NS)
    bend = measure.carrier_bend(measure.in_window(times, start, start + 40 * NS), KNOWN_SPURS)
    assert bend > 10 * measure.SETTLED_BEND

    # without the check the line reads the tail as spurs 7 to 11 dB too high
    monkeypatch.setattr(measure, "SETTLED_BEND", float("inf"))
    _, levels = measure.spur_dbc(times, start, start + 40 * NS)
    assert levels[200e6] > KNOWN_SPURS[200e6] + 5
    assert levels[400e6] > KNOWN_SPURS[400e6] + 5


def test_spur_bend_bound_sits_between_a_settled_and_a_settling_tail():
    plain = modulated_crossings(KNOWN_SPURS)
    late = plain + settling_tail(plain, amplitude=1e-12, tau=50 * NS, start=SPUR_START)
    early = plain + settling_tail(plain, amplitude=10e-12, tau=50 * NS, start=SPUR_START)
    measure.spur_dbc(late, SPUR_START, SPUR_STOP)
    with pytest.raises(measure.UnsettledWindow):
        measure.spur_dbc(early, SPUR_START, SPUR_STOP)


# OSCILLATOR PHASE

def test_phase_crossings_of_a_divided_quadrature_state():
    time = np.unique(np.concatenate([np.linspace(0, 20 * NS, 4001), np.linspace(3 * NS, 4 * NS, 77)]))
    phase = 2 * np.pi * 400e6 * time + 0.3
    edges = measure.phase_crossings(time, np.cos(phase), np.sin(phase), 12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / 4.8e9), rel=1e-6)
    assert edges.size == pytest.approx(20 * NS * 4.8e9, abs=1)
    # amplitude and the state's scale do not move the edges
    assert measure.phase_crossings(time, 0.4 * np.cos(phase), 0.4 * np.sin(phase), 12) == pytest.approx(edges)


def test_phase_crossings_refuse_a_stalled_or_reversed_state():
    time = np.linspace(0, 10 * NS, 2001)
    phase = 2 * np.pi * 400e6 * time
    with pytest.raises(ValueError):
        measure.phase_crossings(time, np.cos(-phase), np.sin(-phase), 12)
    with pytest.raises(ValueError):
        measure.phase_crossings(time, np.zeros_like(time), np.zeros_like(time), 12)
    with pytest.raises(ValueError):
        measure.phase_crossings(time, np.cos(phase)[:-1], np.sin(phase), 12)


# RIPPLE CROSS-CHECK

RIPPLE = {200e6: 40e-6, 400e6: 15e-6, 800e6: 90e-6}


def ripple_wave(lines=RIPPLE, points=30001):
    # crowded points near every 800 MHz edge, as the simulator gives them
    uniform = np.linspace(250 * NS, 350 * NS, points)
    crowded = (np.arange(80) * 1.25 * NS + 250 * NS)[:, None] + np.linspace(0, 20e-12, 40)[None, :]
    time = np.unique(np.concatenate([uniform, crowded.ravel()]))
    wave = 0.38 + 2e3 * (time - 250 * NS) * 1e-6
    for index, (offset, amplitude) in enumerate(lines.items()):
        wave = wave + amplitude * np.cos(2 * np.pi * offset * time + index)
    return time, wave


def test_ripple_lines_read_each_amplitude():
    time, wave = ripple_wave()
    found = measure.ripple_lines(time, wave, SPUR_START, SPUR_STOP)
    for offset, amplitude in RIPPLE.items():
        assert found[offset] == pytest.approx(amplitude, rel=0.01)


def test_ripple_spur_is_kvco_am_over_twice_fm():
    # 7 GHz/V and 1 mV at 800 MHz give 4.375e-3 rad, -47.18 dBc
    worst, levels = measure.ripple_spur_dbc({800e6: 1e-3}, 7e9)
    assert levels[800e6] == pytest.approx(-47.18, abs=0.01)
    # one microvolt at 200 MHz gives the same sideband as four at 800 MHz
    _, levels = measure.ripple_spur_dbc({200e6: 1e-6, 800e6: 4e-6}, 7e9)
    assert levels[200e6] == pytest.approx(levels[800e6], abs=1e-9)


def test_ripple_spur_worst_in_both_orders():
    worst, levels = measure.ripple_spur_dbc({200e6: 2e-6, 800e6: 2e-6}, 7e9)
    assert worst == levels[200e6] and levels[200e6] - levels[800e6] == pytest.approx(12.04, abs=0.01)
    worst, levels = measure.ripple_spur_dbc({200e6: 2e-6, 800e6: 20e-6}, 7e9)
    assert worst == levels[800e6] and worst == pytest.approx(levels[200e6] + 20 - 12.04, abs=0.01)


def test_ripple_refuses_bad_inputs():
    time, wave = ripple_wave()
    with pytest.raises(ValueError):
        measure.ripple_lines(time, wave, 240 * NS, 280 * NS)
    with pytest.raises(ValueError):
        measure.ripple_lines(time, wave[:-1], SPUR_START, SPUR_STOP)
    with pytest.raises(ValueError):
        measure.ripple_spur_dbc({800e6: 1e-3}, 0.0)
    with pytest.raises(ValueError):
        measure.ripple_spur_dbc({800e6: 1e-3}, -7e9)
    with pytest.raises(ValueError):
        measure.ripple_spur_dbc({800e6: float("nan")}, 7e9)
    with pytest.raises(ValueError):
        measure.ripple_spur_dbc({}, 7e9)


def test_ripple_and_edges_agree_on_one_oscillator():
    # an oscillator at 4.8 GHz, 7 GHz/V, driven by the ripple; its phase is the ripple's integral
    time, wave = ripple_wave(points=200001)
    gain = 7e9
    settled = 0.38 + 2e3 * (time - 250 * NS) * 1e-6
    frequency = 4.8e9 + gain * (wave - settled)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    edges = np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1), cycles, time)
    _, from_edges = measure.spur_dbc(edges, SPUR_START, SPUR_STOP)
    _, from_ripple = measure.ripple_spur_dbc(measure.ripple_lines(time, wave, SPUR_START, SPUR_STOP), gain)
    for offset in RIPPLE:
        assert from_edges[offset] == pytest.approx(from_ripple[offset], abs=0.2)


# POWER

def test_power_sign_convention():
    time = np.linspace(0, 10 * NS, 101)
    delivered = np.full(time.size, -1e-3)
    assert measure.mean_power(time, delivered, 0.7, 2 * NS, 8 * NS) == pytest.approx(0.7e-3)
    assert measure.mean_power(time, -delivered, 0.7, 2 * NS, 8 * NS) == pytest.approx(0.7e-3)


def test_power_is_time_weighted():
    busy = np.linspace(0, 5 * NS, 501)
    idle = np.linspace(5 * NS, 10 * NS, 3)[1:]
    time = np.concatenate([busy, idle])
    current = np.where(time <= 5 * NS, -2e-3, 0.0)
    power = measure.mean_power(time, current, 0.7, 0, 10 * NS)
    assert power == pytest.approx(0.7 * 1.25e-3, rel=1e-9)


def test_power_window_between_samples():
    time = np.linspace(0, 10 * NS, 11)
    current = -1e-3 * time / NS
    power = measure.mean_power(time, current, 0.7, 2.5 * NS, 6.5 * NS)
    assert power == pytest.approx(0.7 * 4.5e-3)


def test_power_window_outside_data():
    time = np.linspace(0, 10 * NS, 11)
    current = np.full(time.size, -1e-3)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 0.7, 5 * NS, 11 * NS)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 0.7, -1 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 0.7, 6 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.mean_power(time, current[:-1], 0.7, 1 * NS, 5 * NS)


# HELPERS

def test_in_window_is_half_open():
    assert list(measure.in_window([3.0, 1.0, 2.0, 4.0], 1.0, 3.0)) == [1.0, 2.0]


def test_every_nth():
    edges = np.arange(10.0)
    assert list(measure.every_nth(edges, 4)) == [0, 4, 8]
    assert list(measure.every_nth(edges, 4, first=1)) == [1, 5, 9]
    with pytest.raises(ValueError):
        measure.every_nth(edges, 0)


def test_nearest_picks_closest_either_side():
    reference = [0.0, 10.0, 20.0]
    assert list(measure.nearest(reference, [4.0, 6.0, 19.0, 25.0, -3.0])) == [0, 10, 20, 20, 0]
    with pytest.raises(ValueError):
        measure.nearest([], [1.0])


def test_group_mean():
    assert list(measure.group_mean([1, 2, 3, 6, 10, 10, 10, 10, 99], 4)) == [3, 10]
    with pytest.raises(ValueError):
        measure.group_mean([1, 2], 4)


def test_step_mismatch_ignores_settled_offsets():
    times = np.arange(100) * 5 * NS
    first = 500 * PS * np.exp(-times / (100 * NS)) + 30 * PS
    second = 550 * PS * np.exp(-times / (100 * NS)) - 20 * PS
    mismatch = measure.step_mismatch(times, first, second, 500 * PS, 400 * NS, 500 * NS)
    assert mismatch == pytest.approx(0.1, abs=0.005)
    assert measure.step_mismatch(times, second, first, -500 * PS, 400 * NS, 500 * NS) == pytest.approx(mismatch)


def test_step_mismatch_bad_input():
    times = np.arange(10.0)
    with pytest.raises(ValueError):
        measure.step_mismatch(times, times, times, 0.0, 5, 10)
    with pytest.raises(ValueError):
        measure.step_mismatch(times, times, times, 1.0, 20, 30)
    with pytest.raises(ValueError):
        measure.step_mismatch(times, times[:-1], times, 1.0, 5, 10)
