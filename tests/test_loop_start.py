import numpy as np
import pytest

from benches import blocks
from benches import loop
from model import linear
from model import parameters

CASES = "tests/cases"


def reads_at(code, up=20e-6, dn=21e-6, x2=2.0, leakage=-0.3e-9):
    """Reads of pump_runs_at: pump 1 and pump 2 alike, DN into vctrl negative."""
    return {(code, 0, "up"): (up, up), (code, 0, "dn"): (-dn, -dn),
            (code, 1, "up"): (x2 * up, up), (code, 1, "dn"): (-x2 * dn, -dn),
            (code, 0, "off"): (leakage / 2, leakage / 2)}


def test_pump_runs_at_one_code_put_x2_first():
    runs = blocks.pump_runs_at(30)
    assert runs["pump_up"] == [(30, 1, "up"), (30, 0, "up")]
    assert runs["pump_dn"] == [(30, 1, "dn"), (30, 0, "dn")]
    assert runs["pump_off"] == [(30, 0, "off")]


def test_pump_fit_at_one_code_holds_that_code_alone():
    pumps = blocks.pump_fit_at(reads_at(30, up=20e-6, dn=22e-6, x2=1.9), 30)
    assert pumps["pump1_up_current_a"][30] == pytest.approx(20e-6)
    assert pumps["pump1_dn_current_a"][30] == pytest.approx(22e-6)
    assert pumps["pump2_dn_current_a"][30] == pytest.approx(22e-6)
    assert pumps["pump1_x2_ratio"] == pytest.approx(1.9)
    assert pumps["vctrl_leakage_a"] == pytest.approx(-0.3e-9)
    assert pumps["pump_unit_current_a"] == pytest.approx(21e-6 / 30)
    for key in ("pump1_up_current_a", "pump1_dn_current_a", "pump2_up_current_a", "pump2_dn_current_a"):
        assert len(pumps[key]) == parameters.CODES
        assert sum(pumps[key]) == pytest.approx(pumps[key][30])
    assert blocks.dc_pump1_current(pumps, 30, 0) == pytest.approx(21e-6)


def test_pump_fit_at_one_code_refuses_a_missing_read_or_a_swapped_side():
    reads = reads_at(30)
    del reads[(30, 1, "dn")]
    with pytest.raises(blocks.FitError):
        blocks.pump_fit_at(reads, 30)
    with pytest.raises(blocks.FitError):
        blocks.pump_fit_at(reads_at(30, up=-20e-6), 30)
    with pytest.raises(blocks.FitError):
        blocks.pump_fit_at(reads_at(31), 30)


def test_settled_period_counts_to_the_last_period_outside():
    errors = np.array([30, 10, 3, 0.1, 0.5, 0.1, 0.0, 0.05]) * 1e-12
    assert loop.settled_period(errors, 0.0, 0.2e-12) == 5
    assert loop.settled_period(errors, 0.1e-12, 0.2e-12) == 5
    assert loop.settled_period(errors, 0.0, 40e-12) == 0
    assert loop.settled_period(-errors, 0.0, 0.2e-12) == 5


def test_slow_share_reads_the_slow_periods_about_the_settled_value():
    errors = np.zeros(40)
    errors[slice(*loop.SLOW_PERIODS)] = 2e-12
    assert loop.slow_share(errors, 0.5e-12) == pytest.approx(1.5e-12)
    errors[:loop.SLOW_PERIODS[0]] = 50e-12
    assert loop.slow_share(errors, 0.0) == pytest.approx(2e-12)


@pytest.fixture(scope="module")
def typical():
    fitted = parameters.load(f"{CASES}/fitted_tt.json")
    band, vctrl, code = linear.trim_point(fitted, 12)
    return fitted.replace(band_frequencies_hz=[fitted.band_frequencies_hz[band]]), code, vctrl


def test_settling_start_leaves_the_slow_tail_out(typical):
    params, code, vctrl = typical
    offset, periods = loop.settling_start(params, code, vctrl)

    # a late V needs the ring slow at the start, so that Cz ends where it began
    assert -2e-3 < offset < 0

    settled = float(np.mean(loop.model_errors(params, code, vctrl, 0.0, 0.0)[-loop.SETTLED_PERIODS:]))
    error = settled + loop.START_ERROR
    plain = loop.model_errors(params, code, vctrl, 0.0, error)
    started = loop.model_errors(params, code, vctrl, offset, error)
    assert abs(loop.slow_share(started, settled)) < 0.05 * abs(loop.slow_share(plain, settled))
    assert periods - loop.SETTLE_MARGIN == loop.settled_period(started, settled)
    assert loop.settled_period(plain, settled) > 2 * periods


def test_settling_start_scales_with_the_excursion(typical):
    params, code, vctrl = typical
    offset, _ = loop.settling_start(params, code, vctrl, 30e-12)
    half, _ = loop.settling_start(params, code, vctrl, 15e-12)
    assert half == pytest.approx(offset / 2, rel=0.1)
    early, _ = loop.settling_start(params, code, vctrl, -30e-12)
    assert early == pytest.approx(-offset, rel=0.1)


def detector_wave(widths, start=10e-9, vdd=0.7):
    """One pulse a PFD output in a window from start, widths (s) in the order of the columns."""
    time = np.arange(0.0, start + 6e-9, 1e-12)
    data = {"time": time}
    columns = [f"v({side}{phase})" for side in ("up", "dn") for phase in blocks.PULSE_PHASES]
    for index, (column, width) in enumerate(zip(columns, widths)):
        rise = start + 0.5e-9 + 1.25e-9 * (index % 4)
        data[column] = np.where((time >= rise) & (time < rise + width), vdd, 0.0)
    return data


def test_detector_reset_is_the_mean_pulse_width():
    widths = [30e-12, 32e-12, 34e-12, 36e-12, 40e-12, 42e-12, 44e-12, 46e-12]
    reset = loop.detector_reset(detector_wave(widths), 0.7, (10e-9, 15e-9))
    assert reset == pytest.approx(np.mean(widths), abs=2e-12)
    assert loop.detector_reset(detector_wave(widths[::-1]), 0.7, (10e-9, 15e-9)) == pytest.approx(reset, abs=1e-12)
    assert loop.detector_reset(detector_wave([2 * w for w in widths]), 0.7, (10e-9, 15e-9)) == pytest.approx(2 * reset,
                                                                                                          abs=2e-12)


def test_detector_reset_refuses_a_missing_column_a_second_pulse_or_no_reset():
    data = detector_wave([40e-12] * 8)
    del data["v(dn180)"]
    with pytest.raises(Exception, match="dn180"):
        loop.detector_reset(data, 0.7, (10e-9, 15e-9))
    twice = detector_wave([40e-12] * 8)
    twice["v(up90)"] = np.maximum(twice["v(up90)"], np.roll(twice["v(up90)"], 2000))
    with pytest.raises(Exception, match="2 pulses"):
        loop.detector_reset(twice, 0.7, (10e-9, 15e-9))
    with pytest.raises(Exception, match="0 pulses"):
        loop.detector_reset(detector_wave([40e-12] * 8), 0.7, (0.0, 10e-9))
    with pytest.raises(Exception, match="no reset"):
        loop.detector_reset(detector_wave([40e-12] * 7 + [400e-12]), 0.7, (10e-9, 15e-9))
