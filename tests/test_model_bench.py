import pathlib
import types

import numpy as np
import pytest

from benches import blocks
from benches import model_bench
from model import linear
from model import loop
from model import parameters

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"
VDD = 0.7
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TYPICAL)


# LOCK VOLTAGE FOR THE PUMP RUNS

def straight_bands(centres, gain=6e9):
    volts = np.array(blocks.CONTROL_SHARES) * VDD
    return volts, np.array([centre + gain * (volts - 0.5 * VDD) for centre in centres])


def test_hold_voltage_takes_the_band_nearest_mid_range():
    # 3.2, 4.0 and 4.8 GHz sit 0.01 V above the middle in one band and 0.05 V below it in the next
    centres = [4.8e9 - 0.06e9, 4.8e9 + 0.3e9, 4.0e9 - 0.06e9, 4.0e9 + 0.3e9, 3.2e9 - 0.06e9, 3.2e9 + 0.3e9]
    centres = sorted(centres, reverse=True)
    volts, table = straight_bands(centres)
    assert model_bench.hold_voltage(VDD, volts, table) == pytest.approx(0.5 * VDD + 0.01, abs=1e-9)


def test_hold_voltage_needs_a_band_in_range():
    volts, table = straight_bands([9e9, 8e9, 7e9])
    with pytest.raises(blocks.FitError, match="no band"):
        model_bench.hold_voltage(VDD, volts, table)


# SKEW AND MISMATCH

def test_skew_patterns_keep_the_period():
    patterns = model_bench.skew_patterns(10 * PS)
    assert len(patterns) == 7
    assert not np.any(patterns[0])
    for pattern in patterns[1:]:
        assert np.sum(pattern) == pytest.approx(0.0, abs=1e-24)
        assert np.allclose(np.abs(pattern), 10 * PS, rtol=1e-9, atol=0)
    assert len({tuple(pattern) for pattern in patterns}) == 7


def test_mismatch_share_of_the_mean(typical):
    moved = model_bench.mismatched(typical, 0.05)
    up, dn = np.array(moved.pump1_up_current_a[8:]), np.array(moved.pump1_dn_current_a[8:])
    assert np.allclose((up - dn) / ((up + dn) / 2), 0.05)
    assert np.allclose(up + dn, np.array(typical.pump1_up_current_a[8:]) + typical.pump1_dn_current_a[8:])
    low = model_bench.mismatched(typical, -0.05)
    assert low.pump2_up_current_a[20] < low.pump2_dn_current_a[20]


@pytest.mark.parametrize("order", [1, -1])
def test_spur_estimate_takes_the_worst_in_both_orders(typical, monkeypatch, order):
    # a spur that grows with one feedback pattern and one mismatch sign, in either order of the patterns
    patterns = model_bench.skew_patterns()
    target = patterns[3 if order == 1 else 5]

    def fake(params, ratio, mode_code=2):
        moved = np.array(params.feedback_quad_spacings_s) - np.array(typical.feedback_quad_spacings_s)
        up, dn = params.pump1_up_current_a[30], params.pump1_dn_current_a[30]
        return -40.0 + 10.0 * np.allclose(moved, target, rtol=0, atol=1e-15) + 3.0 * (up < dn) - 0.5 * np.abs(moved).sum() / PS / 40

    monkeypatch.setattr(model_bench, "spur_in_lock", fake)
    spur, (share, _, v_move) = model_bench.spur_estimate(typical, 12)
    assert spur == pytest.approx(-40.0 + 10.0 + 3.0 - 0.5, abs=1e-9)
    assert share < 0
    assert np.allclose(v_move, target, rtol=0, atol=1e-15)


# OUTPUT PHASE

def test_control_voltage_between_events_meets_every_event(typical):
    figures = linear.loop_figures(typical, 12, 2)
    run = loop.simulate(typical, figures["band"], figures["pump_code"], 60 * NS, figures["vctrl_v"] + 2e-3,
                        mode_code=2, divide_ratio=12)
    grid, vctrl = model_bench.control_voltage_between_events(run, typical, 20 * NS, 40 * NS)
    events = (run.time_s > 20 * NS) & (run.time_s < 40 * NS)
    assert np.count_nonzero(events) > 20
    assert np.max(np.diff(grid)) <= 1.0001 * PS
    # the solution from each event's state ends on the next event's vctrl
    assert np.allclose(np.interp(run.time_s[events], grid, vctrl), run.vctrl_v[events], atol=1e-9)


def test_output_of_a_still_control_voltage_is_the_band_frequency(typical):
    band, volt = 5, 0.35
    times = np.linspace(0, 10 * NS, 11)
    still = types.SimpleNamespace(time_s=times, vctrl_v=np.full(11, volt), vcz_v=np.full(11, volt), band=band)
    edges = model_bench.output_crossings(still, typical, 0.0, 10 * NS)
    frequency = loop.band_frequency_hz(typical, band, volt)
    assert np.allclose(np.diff(edges), 1 / frequency, rtol=1e-9)
    assert edges.size == int(10 * NS * frequency)


def test_spur_of_the_typical_loop_rises_with_skew(typical):
    clean = model_bench.spur_in_lock(typical, 12)
    moved = typical.replace(reference_quad_spacings_s=list(np.array(typical.reference_quad_spacings_s)
                                                           + model_bench.skew_patterns()[1]))
    skewed = model_bench.spur_in_lock(moved, 12)
    assert clean < -90
    assert -80 < skewed < -30
