import numpy as np
import pytest

from benches import ngspice
from benches.dev import ring_dev

STEP = 0.25e-12


def square(time, period, high, delay=0.0, edge=10e-12):
    """Trapezoid clock with the given high time and 0-100% edge, 0 to 1 V."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return rise - fall


class Corner:
    vdd = 0.7
    corner = {"process": "tt"}


def test_duty_error_known_answer_and_sign():
    time = np.arange(0, 5e-9, STEP)
    period = 1 / 4.8e9
    long_high = square(time, period, period / 2 + 2.5e-12)
    short_high = square(time, period, period / 2 - 5e-12)
    assert ring_dev.duty_error_pct(time, long_high, 1.0, 0.5e-9, 5e-9)[0] == pytest.approx(1.2, abs=0.01)
    assert ring_dev.duty_error_pct(time, short_high, 1.0, 0.5e-9, 5e-9)[0] == pytest.approx(-2.4, abs=0.01)
    assert ring_dev.duty_error_pct(time, long_high, 1.0, 0.5e-9, 5e-9)[1] == pytest.approx(period, rel=1e-6)


def test_edge_time_is_twenty_to_eighty():
    time = np.arange(0, 5e-9, STEP)
    slow_rise = square(time, 200e-12, 100e-12, edge=20e-12)
    assert ring_dev.edge_time(time, slow_rise, 1.0, True) == pytest.approx(12e-12, abs=0.1e-12)
    assert ring_dev.edge_time(time, slow_rise, 1.0, False) == pytest.approx(12e-12, abs=0.1e-12)


def test_edge_time_fails_without_edges():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ngspice.SimulationError):
        ring_dev.edge_time(time, np.zeros_like(time), 1.0, True)


def test_divider_ratio_counts_and_flags_a_slip():
    time = np.arange(0, 12e-9, STEP)
    ck_period = 100e-12
    ck = square(time, ck_period, ck_period / 2)
    fb = square(time, 12 * ck_period, 6 * ck_period, delay=5e-12)
    assert ring_dev.divider_ratio(time, ck, fb, 1.0, 0.0) == 12
    fb_ten = square(time, 10 * ck_period, 5 * ck_period, delay=5e-12)
    assert ring_dev.divider_ratio(time, ck, fb_ten, 1.0, 0.0) == 10
    # one divided period one clock short
    slipped = fb.copy()
    slipped[(time > 6.0e-9) & (time < 6.5e-9)] = 0
    assert ring_dev.divider_ratio(time, ck, slipped, 1.0, 0.0) == -1


def test_divider_ratio_fails_without_divided_edges():
    time = np.arange(0, 2e-9, STEP)
    ck = square(time, 100e-12, 50e-12)
    with pytest.raises(ngspice.SimulationError):
        ring_dev.divider_ratio(time, ck, np.zeros_like(time), 1.0, 0.0)


def test_circuit_puts_the_ring_on_its_own_supply(monkeypatch):
    text = ring_dev.circuit(Corner(), scale=8)
    assert "ph7 vring 0 ring_vco scale=8" in text
    assert "Vring vring 0 0.7" in text
    monkeypatch.setattr(ring_dev.osc, "circuit", lambda ctx: "Xring a b vdd 0 other_cell\n")
    with pytest.raises(ngspice.SimulationError):
        ring_dev.circuit(Corner())
