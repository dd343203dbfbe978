import dataclasses
import math
import pathlib

import numpy as np
import pytest

from model import figures
from model import linear
from model import loop
from model import parameters
from model.parameters import MODES
from model.plant import Pins, Plant

FITTED = pathlib.Path(__file__).parent / "cases" / "fitted_tt.json"
CODE = parameters.load(FITTED).pump1_pulse_gain[0][0]   # the code whose pulse gain the file holds
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def fitted():
    return parameters.load(FITTED)


@pytest.fixture(scope="module")
def trimmed(fitted):
    return linear.trim_point(fitted, 12)


def pins(band=2, code=CODE, mode=0, n_sel=2, fb_reset=0, preset_en=0, preset_sel=0, **changes):
    enables, pump2, x2 = MODES[mode]
    base = Pins(band=band, pump_code=code, pump_x2=x2, pump2_en=pump2, pfd_en=enables, n_sel=n_sel,
                fb_reset=fb_reset, preset_en=preset_en, preset_sel=preset_sel)
    return dataclasses.replace(base, **changes)


def run(plant, setting, stop_s):
    """Advance in half reference periods, as the logic bench does, and gather the steps."""
    steps = []
    half = 0.5 * plant.reference_period_s
    while plant.time_s < stop_s:
        index = max(0, math.floor((plant.time_s - loop.REFERENCE_START_S) / half) + 1)
        if loop.REFERENCE_START_S + index * half <= plant.time_s:
            index += 1
        steps.append(plant.advance(min(loop.REFERENCE_START_S + index * half, stop_s), setting))
    return steps


def rising_rate_hz(edges, start_s):
    edges = edges[edges > start_s]
    return (edges.size - 1) / (edges[-1] - edges[0])


# PRESET AND OPEN LOOP

@pytest.mark.parametrize("band, n_sel", [(2, 2), (6, 0)])
@pytest.mark.parametrize("preset_sel, share", [(1, 0.35), (0, 0.5), (2, 0.65), (3, 0.5)])
def test_preset_level_sets_the_open_loop_rate(fitted, band, n_sel, preset_sel, share):
    plant = Plant(fitted)
    run(plant, pins(band=band, n_sel=n_sel, preset_en=1, preset_sel=preset_sel), 300 * NS)
    level = share * fitted.supply_v
    assert plant.vctrl_v == pytest.approx(level, abs=1e-9)
    assert plant.vcz_v == pytest.approx(level, abs=1e-9)
    expected = loop.band_frequency_hz(fitted, band, level) / (8, 10, 12)[n_sel]
    assert rising_rate_hz(plant.fb_rising_s(), 150 * NS) == pytest.approx(expected, rel=1e-6)


def test_preset_decays_with_its_time_constant(fitted):
    plant = Plant(fitted, preset_time_constant_s=5 * NS, vctrl_v=0.2)
    plant.advance(5 * NS, pins(preset_en=1, preset_sel=2, fb_reset=1))
    # both nodes start at 0.2 V and have covered 1 - 1/e of the way to 0.455 V
    expected = 0.455 - 0.255 / np.e
    assert plant.vctrl_v == pytest.approx(expected, abs=1e-12)
    assert plant.vcz_v == pytest.approx(expected, abs=1e-12)


def test_preset_overpowers_the_pumps(fitted):
    plant = Plant(fitted)
    # every PFD enabled while the divider is held pumps up, but the preset holds both nodes
    run(plant, pins(mode=2, fb_reset=1, preset_en=1, preset_sel=1), 50 * NS)
    assert plant.vctrl_v == pytest.approx(0.245, abs=1e-4)
    run(plant, pins(mode=2, fb_reset=1), 60 * NS)
    assert plant.vctrl_v > 0.245 + 0.01


def test_frequency_scale_and_pumps_off(fitted):
    rates, charges = [], []
    for scale in (1.0, 1.005):
        plant = Plant(fitted)
        plant.frequency_scale = scale
        plant.pumps_off = True
        run(plant, pins(mode=2), 400 * NS)
        rates.append(rising_rate_hz(plant.fb_rising_s(), 100 * NS))
        charges.append(fitted.filter_cp_f * plant.vctrl_v + fitted.filter_cz_f * plant.vcz_v)
        assert plant.frequency_hz() == pytest.approx(scale * loop.band_frequency_hz(fitted, 2, plant.vctrl_v))
    # vctrl drifts by the leakage in both runs, so the two edge windows differ by parts in 1e9
    assert rates[1] / rates[0] == pytest.approx(1.005, rel=1e-7)
    # with the pumps off the enabled PFDs move vctrl by the leakage alone
    total = fitted.filter_cz_f + fitted.filter_cp_f
    np.testing.assert_allclose(np.array(charges) - total * 0.35, fitted.vctrl_leakage_a * 400 * NS, rtol=1e-6)


def test_divide_ratio_changes_at_once(fitted):
    plant = Plant(fitted)
    run(plant, pins(preset_en=1, n_sel=2), 100 * NS)
    run(plant, pins(preset_en=1, n_sel=0), 200 * NS)
    assert plant.divide_ratio == 8
    edges = plant.fb_rising_s()
    period = 1 / loop.band_frequency_hz(fitted, 2, 0.35)
    # one edge spans the change, then every period is 8 ring cycles
    late = np.diff(edges[edges > 100 * NS])
    np.testing.assert_allclose(late[1:], 8 * period, rtol=1e-6)
    np.testing.assert_allclose(np.diff(edges[(edges > 60 * NS) & (edges < 100 * NS)]), 12 * period, rtol=1e-6)


# DIVIDER HOLD AND RELEASE

@pytest.mark.parametrize("lead_s", [0.5 * 2.5 * NS, -0.5 * 2.5 * NS], ids=["before R0", "after R0"])
def test_release_on_the_next_r0_edge(fitted, lead_s):
    plant = Plant(fitted)
    r0_reference = loop.REFERENCE_START_S + 4 * 2.5 * NS
    held = run(plant, pins(fb_reset=1, preset_en=1), r0_reference - lead_s)
    assert all(step.fb_edges_s.size == 0 for step in held)
    assert plant.fb_rising_s().size == 0

    run(plant, pins(), r0_reference + 20 * NS)
    r0 = r0_reference + plant.r_delays_s[0] + (0.0 if lead_s > 0 else 5 * NS)
    np.testing.assert_allclose(plant.release_times_s(), [r0], rtol=0, atol=1e-18)
    assert plant.fb_rising_s()[0] == pytest.approx(r0 + 0.23 * NS, abs=1e-18)
    assert plant.v_edges_s()[0][0] == pytest.approx(r0 + 0.23 * NS + plant.v_delays_s[0], abs=1e-18)


def test_release_offsets_are_taken_in_turn(fitted):
    plant = Plant(fitted, release_offset_s=0.1 * NS)
    plant.release_offsets_s = [2.73 * NS]
    run(plant, pins(), 40 * NS)
    run(plant, pins(fb_reset=1), 60 * NS)
    run(plant, pins(), 100 * NS)
    first, second = plant.release_times_s()
    edges = plant.fb_rising_s()
    assert edges[0] == pytest.approx(first + 2.73 * NS, abs=1e-18)
    assert edges[edges > second][0] == pytest.approx(second + 0.1 * NS, abs=1e-18)
    assert not np.any((edges > 60 * NS) & (edges < second))


def test_hold_drops_a_high_clock_at_once(fitted):
    plant = Plant(fitted)
    steps = run(plant, pins(), 30 * NS)
    while plant.fb_level == 0:
        steps.append(plant.advance(plant.time_s + 1.25 * NS, pins()))
    start = plant.time_s
    step = plant.advance(start + 1.25 * NS, pins(fb_reset=1))
    assert list(step.fb_edges_s) == [start] and list(step.fb_levels) == [0]
    levels = np.concatenate([step.fb_levels for step in steps])
    assert np.all(levels[1:] != levels[:-1]) and levels[0] == 1


# AGAINST THE UNCUT RUN

@pytest.mark.parametrize("mode, switch", [(2, None), (1, None), (2, 1)], ids=["ds", "conv", "ds to conv"])
def test_half_period_calls_match_the_uncut_run(fitted, trimmed, mode, switch):
    band, vctrl, code = trimmed
    error = 80 * PS
    changes = [] if switch is None else [(100 * NS, switch)]
    uncut = loop.simulate(fitted, band, code, 200 * NS, vctrl, phase_error_s=error, mode_code=mode, divide_ratio=12,
                          mode_changes=changes)

    plant = Plant(fitted, vctrl_v=vctrl)
    # the release lands the first divided clock edge where the uncut run starts it
    plant.release_offsets_s = [loop.REFERENCE_START_S + error - (loop.REFERENCE_START_S + plant.r_delays_s[0])]
    steps = run(plant, pins(band=band, code=code, mode=mode), 100 * NS)
    steps += run(plant, pins(band=band, code=code, mode=mode if switch is None else switch), 200 * NS)

    edges = np.concatenate([step.fb_edges_s for step in steps])
    levels = np.concatenate([step.fb_levels for step in steps])
    np.testing.assert_allclose(edges[levels == 1], uncut.fb_rising_s, rtol=0, atol=1e-15)
    np.testing.assert_allclose(edges[levels == 0], uncut.fb_falling_s, rtol=0, atol=1e-15)
    for got, expected in zip(plant.v_edges_s(), uncut.v_edges_s):
        np.testing.assert_allclose(got, expected, rtol=0, atol=1e-15)
    # a pulse still open at the stop moves vctrl by about 20 nV a femtosecond of edge
    assert plant.vctrl_v == pytest.approx(uncut.vctrl_v[-1], abs=1e-9)
    assert plant.vcz_v == pytest.approx(uncut.vcz_v[-1], abs=1e-9)
    # the loop corrected the start error, so the run had something to compare
    assert abs(uncut.vctrl_v.max() - uncut.vctrl_v.min()) > 1e-4


# CLOSED LOOP

def closed_loop(fitted, trimmed, offsets=(), stop_s=1.5e-6):
    band, _, code = trimmed
    plant = Plant(fitted)
    plant.release_offsets_s = list(offsets)
    run(plant, pins(band=band, code=code, fb_reset=1, preset_en=1), 100 * NS)
    steps = run(plant, pins(band=band, code=code, mode=2), stop_s)
    return plant, np.concatenate([step.overlap_s for step in steps])


def test_closed_loop_locks_from_a_preset_release(fitted, trimmed):
    plant, overlaps = closed_loop(fitted, trimmed)
    stop = plant.time_s
    locked, drift, missing = figures.lock_check(plant.ref_rising_s(), plant.fb_rising_s(), stop - 40 * NS, stop)
    assert locked and missing == 0 and drift < 1.2 * PS
    assert overlaps.size == 0
    assert plant.vctrl_v == pytest.approx(trimmed[1], abs=2e-3)


def test_second_stable_state_raises_overlap(fitted, trimmed):
    plant, overlaps = closed_loop(fitted, trimmed, offsets=[2.5 * NS + 0.23 * NS], stop_s=600 * NS)
    stop = plant.time_s
    locked, _, _ = figures.lock_check(plant.ref_rising_s(), plant.fb_rising_s(), stop - 40 * NS, stop)
    times, _, errors = figures.detector_errors(plant.r_edges_s(), plant.v_edges_s())
    # the loop holds the right count with every detector far from zero, here each V 1.24 ns late
    assert locked and np.min(np.abs(errors[times > stop - 40 * NS])) > 1 * NS
    late = overlaps[overlaps > stop - 100 * NS]
    assert late.size >= 18
    np.testing.assert_allclose(np.diff(late), 5 * NS, rtol=1e-6)


# BAD PINS

@pytest.mark.parametrize("change", [
    {"band": 16}, {"band": -1}, {"pump_code": 64}, {"n_sel": 3}, {"pump_x2": 2}, {"fb_reset": True},
    {"pfd_en": (1, 0, 1)}, {"pfd_en": (1, 0, 2, 0)}, {"preset_sel": 4}, {"band": 2.0}])
def test_bad_pins_raise(fitted, change):
    plant = Plant(fitted)
    with pytest.raises(ValueError, match="pin"):
        plant.advance(1 * NS, pins(**change))
    assert plant.time_s == 0.0


def test_stop_must_follow_the_present_time(fitted):
    plant = Plant(fitted)
    plant.advance(1 * NS, pins())
    for stop in (1 * NS, 0.5 * NS):
        with pytest.raises(ValueError, match="not after"):
            plant.advance(stop, pins())


def test_pulse_gain_needed_only_where_a_pfd_pulses(fitted):
    plant = Plant(fitted)
    # code 10 has no pulse gain within reach, which matters only once a PFD is enabled
    run(plant, pins(code=10), 10 * NS)
    with pytest.raises(ValueError, match="pump code 10"):
        plant.advance(plant.time_s + 1.25 * NS, pins(code=10, mode=2))


# LOCK TIME

PERIOD = 2.5 * NS
REFERENCE = PERIOD * np.arange(1, 801)      # 2 us of 400 MHz rising edges


def test_lock_time_of_an_exponential_settling():
    # Phase 1 ns e^(-t / 100 ns). A window's 16 edges centre 18.75 ns after its start, so the fitted
    # slope over 40 ns falls to 30 ppm where 40 ns * 1 ns / 100 ns * e^(-(t + 18.75 ns) / 100 ns) is
    # 1.2 ps, and the lock time is the next reference edge.
    feedback = REFERENCE + 1 * NS * np.exp(-REFERENCE / (100 * NS))
    expected = 100 * NS * math.log(1000 / 3) - 18.75 * NS
    got = figures.lock_time_s(REFERENCE, feedback, 0.0, REFERENCE[-1])
    assert expected < got < expected + PERIOD + 0.5 * NS
    assert np.min(np.abs(REFERENCE - got)) < 1e-18
    # twice the tolerance passes twice the slope, one time constant ln 2 earlier
    earlier = expected - 100 * NS * math.log(2)
    assert earlier < figures.lock_time_s(REFERENCE, feedback, 0.0, REFERENCE[-1], ppm=60) < earlier + PERIOD + 0.5 * NS
    # a start after the lock time returns the first edge from the start
    assert figures.lock_time_s(REFERENCE, feedback, 999 * NS, REFERENCE[-1]) == pytest.approx(1000 * NS)


@pytest.mark.parametrize("ppm_off, locked", [(50, False), (-50, False), (20, True), (-20, True)])
def test_lock_time_of_a_clock_off_frequency(ppm_off, locked):
    feedback = 0.1 * NS + REFERENCE * (1 + ppm_off * 1e-6)
    got = figures.lock_time_s(REFERENCE, feedback, 99 * NS, REFERENCE[-1])
    assert got == (pytest.approx(100 * NS) if locked else None)


def test_lock_time_after_a_missing_edge():
    feedback = REFERENCE + 0.1 * NS
    missing = np.argmin(np.abs(REFERENCE - 800 * NS))
    gap = np.delete(feedback, missing)
    assert figures.lock_time_s(REFERENCE, gap, 0.0, REFERENCE[-1]) == pytest.approx(800 * NS + PERIOD)
    assert figures.lock_time_s(REFERENCE, feedback, 0.0, REFERENCE[-1]) == pytest.approx(PERIOD)
    # a gap in the last window leaves no lock time
    late = np.delete(feedback, REFERENCE.size - 5)
    assert figures.lock_time_s(REFERENCE, late, 0.0, REFERENCE[-1]) is None


@pytest.mark.parametrize("start, stop, window, ppm", [
    (500 * NS, 400 * NS, 40 * NS, 30), (0.0, 30 * NS, 40 * NS, 30), (0.0, 1000 * NS, 0.0, 30),
    (0.0, 1000 * NS, -40 * NS, 30), (0.0, 1000 * NS, 40 * NS, 0)])
def test_lock_time_rejects_bad_windows(start, stop, window, ppm):
    with pytest.raises(ValueError):
        figures.lock_time_s(REFERENCE, REFERENCE, start, stop, window, ppm)


def test_lock_time_needs_reference_edges():
    with pytest.raises(ValueError):
        figures.lock_time_s([], REFERENCE, 0.0, 1000 * NS)


# TRIM FROM COUNTS

@pytest.mark.parametrize("gain, ratio, supply", [(8.4e9, 10, 0.7), (6.5e9, 12, 0.665), (9.2e9, 8, 0.735)])
def test_trim_equals_the_count_rule(gain, ratio, supply):
    # both clk_fb edges over 128 reference cycles at 0.35 and 0.65 of the supply
    counts = [2 * 128 * (4.8e9 + gain * share * supply) / ratio / 400e6 for share in (0.35, 0.65)]
    difference = round(counts[1]) - round(counts[0])
    assert linear.trim_code(gain, ratio, supply) == pytest.approx(3387 / difference, abs=1.0)
    assert linear.trim_code(gain, ratio, supply) == round(3387 / (counts[1] - counts[0]))


def test_hold_before_the_release_edge_cancels_it(fitted):
    plant = Plant(fitted)
    plant.release_offsets_s = [3 * NS]
    run(plant, pins(), loop.REFERENCE_START_S + 2.5 * NS)
    run(plant, pins(fb_reset=1), 20 * NS)
    assert plant.fb_rising_s().size == 0 and plant.release_times_s().size == 0
    run(plant, pins(), 40 * NS)
    assert plant.release_times_s().size == 1
    assert plant.fb_rising_s()[0] == pytest.approx(plant.release_times_s()[0] + 0.23 * NS, abs=1e-18)


def test_negative_release_offset_raises(fitted):
    plant = Plant(fitted)
    plant.release_offsets_s = [-0.1 * NS]
    with pytest.raises(ValueError, match="negative"):
        plant.advance(1 * NS, pins())
    assert plant.time_s == 0.0 and plant.release_offsets_s == [-0.1 * NS]
    with pytest.raises(ValueError):
        Plant(fitted, release_offset_s=-0.1 * NS)
