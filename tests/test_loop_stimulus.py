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


@pytest.mark.parametrize("kvco, expected", [(3e9, 40), (6e9, 20), (1e9, 63), (50e9, 8)])
def test_pump_code_holds_loop_gain(kvco, expected):
    assert loop.pump_code(kvco) == expected
