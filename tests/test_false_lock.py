import numpy as np
import pytest

from benches import false_lock
from benches import ngspice

NS = 1e-9
PS = 1e-12
VDD = 0.7


def square(time, edges, width=2.5 * NS, rise=40 * PS):
    """Clock of VDD swing with linear edges of rise, rising at each of edges."""
    wave = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - width) / rise + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


TIME = np.arange(0, 22 * NS, 2 * PS)


# CROSSINGS

def test_crossings_known_answer_both_edges():
    wave = square(TIME, [5 * NS, 10 * NS])
    assert false_lock.crossings(TIME, wave, VDD / 2, True) == pytest.approx([5 * NS, 10 * NS], abs=0.01 * PS)
    assert false_lock.crossings(TIME, wave, VDD / 2, False) == pytest.approx([7.5 * NS, 12.5 * NS], abs=0.01 * PS)


def test_crossings_of_a_flat_wave_are_empty():
    assert len(false_lock.crossings(TIME, np.zeros_like(TIME), VDD / 2, True)) == 0


# V0 AGAINST R0

def test_offset_aligned_known_answer():
    waves = {"r0": square(TIME, [5 * NS, 10 * NS, 15 * NS, 20 * NS]),
             "v0": square(TIME, [5.03 * NS, 10.03 * NS, 15.03 * NS, 20.03 * NS])}
    delay, edges = false_lock.offset(TIME, waves, VDD / 2)
    assert delay == pytest.approx(30 * PS, abs=0.01 * PS)
    assert edges == 4


def test_offset_second_state_and_early_v_edge():
    # The V0 edge at 2.5 ns has no R0 edge before it and is left out
    waves = {"r0": square(TIME, [5 * NS, 10 * NS, 15 * NS]),
             "v0": square(TIME, [2.5 * NS, 7.5 * NS, 12.5 * NS])}
    delay, edges = false_lock.offset(TIME, waves, VDD / 2)
    assert delay == pytest.approx(2.5 * NS, abs=0.01 * PS)
    assert edges == 3


def test_offset_is_not_symmetric_in_r_and_v():
    early = {"r0": square(TIME, [5.1 * NS, 10.1 * NS]), "v0": square(TIME, [5 * NS, 10 * NS])}
    delay, _ = false_lock.offset(TIME, early, VDD / 2)
    assert delay == pytest.approx(4.9 * NS, abs=0.01 * PS)


def test_offset_without_edges_is_not_a_number():
    waves = {"r0": np.zeros_like(TIME), "v0": square(TIME, [5 * NS])}
    delay, edges = false_lock.offset(TIME, waves, VDD / 2)
    assert np.isnan(delay)
    assert edges == 0


# OVERLAP WINDOW

R0 = [5 * NS, 10 * NS, 15 * NS]


def test_overlap_in_the_window_is_raised():
    waves = {"r0": square(TIME, R0), "overlap": square(TIME, [10.2 * NS], width=1.2 * NS)}
    assert false_lock.overlap_raised(TIME, waves, VDD / 2)


def test_overlap_before_the_window_is_not_raised():
    # A pulse before the first R0 edge and one inside SETTLE after it
    waves = {"r0": square(TIME, R0), "overlap": square(TIME, [3 * NS, 5.2 * NS], width=1.0 * NS)}
    assert not false_lock.overlap_raised(TIME, waves, VDD / 2)


def test_overlap_window_follows_the_first_r0_edge():
    waves = {"r0": square(TIME, [9 * NS, 14 * NS]), "overlap": square(TIME, [9.5 * NS], width=0.5 * NS)}
    assert not false_lock.overlap_raised(TIME, waves, VDD / 2)
    waves["r0"] = square(TIME, [7 * NS, 12 * NS])
    assert false_lock.overlap_raised(TIME, waves, VDD / 2)


def test_overlap_without_r0_fails():
    waves = {"r0": np.zeros_like(TIME), "overlap": square(TIME, [10 * NS])}
    with pytest.raises(ngspice.SimulationError):
        false_lock.overlap_raised(TIME, waves, VDD / 2)
