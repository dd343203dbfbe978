import math

import pytest

from benches import blocks, detector_offset, ngspice
from benches.detector_offset import CODE, DELAYS, SHARES, worst_offset, zero_crossing


def test_known_crossing():
    delays = [-20.0, 0.0, 20.0]
    charges = [0.005 * (d + 7.0) for d in delays]
    offset, slope = zero_crossing(delays, charges)
    assert offset == pytest.approx(-7.0)
    assert slope == pytest.approx(0.005)


def test_least_squares_through_four_points():
    offset, _ = zero_crossing([-40, -20, 0, 20], [-0.11, 0.01, 0.09, 0.21])
    assert offset == pytest.approx(-19.615, abs=0.01)


def test_late_v_gives_positive_offset():
    offset, _ = zero_crossing([-20, 0, 20], [-0.15, -0.05, 0.05])
    assert offset == pytest.approx(10.0)


def test_swapped_sign_raises():
    with pytest.raises(ValueError, match="swapped"):
        zero_crossing([-20, 0, 20], [0.1, 0.0, -0.1])


def test_flat_charge_raises():
    with pytest.raises(ValueError):
        zero_crossing([-20, 0, 20], [0.1, 0.1, 0.1])


def test_missing_point_raises():
    with pytest.raises(ValueError):
        zero_crossing([-20, 0, 20], [0.1, 0.2])
    with pytest.raises(ValueError):
        zero_crossing([-20, 0], [0.1, 0.2])


@pytest.mark.parametrize("bad", [None, "failed", "", math.nan, math.inf])
def test_garbled_charge_raises(bad):
    with pytest.raises(ValueError):
        zero_crossing([-20, 0, 20], [-0.1, bad, 0.1])


def test_repeated_delay_raises():
    with pytest.raises(ValueError):
        zero_crossing([0, 0, 0], [-0.1, 0.0, 0.1])


def test_far_crossing_raises():
    with pytest.raises(ValueError, match="outside"):
        zero_crossing([-20, 0, 20], [1.0, 1.01, 1.02])


def test_worst_offset_picks_the_largest_magnitude_in_both_orders():
    for offsets in ({0.35: -4.0, 0.5: 2.0, 0.65: 7.5}, {0.35: 7.5, 0.5: 2.0, 0.65: -4.0}):
        share, worst = worst_offset(offsets)
        assert worst == 7.5
        assert offsets[share] == 7.5


def test_worst_offset_keeps_the_sign():
    for offsets in ({0.35: -9.0, 0.5: 3.0}, {0.35: 3.0, 0.5: -9.0}):
        _, worst = worst_offset(offsets)
        assert worst == -9.0


@pytest.mark.parametrize("bad", [None, "failed", math.nan, math.inf])
def test_worst_offset_rejects_a_garbled_point(bad):
    with pytest.raises(ValueError):
        worst_offset({0.35: 1.0, 0.5: bad, 0.65: 2.0})


def test_worst_offset_rejects_no_points():
    with pytest.raises(ValueError):
        worst_offset({})


def test_the_offset_reads_the_gain_windows():
    assert DELAYS == blocks.PULSE_GAIN_DELAYS
    assert 0.0 in DELAYS and len(DELAYS) >= 3


def test_one_start_up_holds_each_share_in_its_own_segment():
    holds = [share * 0.7 for share in SHARES]
    deck = blocks.pulse_startup_body(0.7, holds, [(CODE, 0)] * len(SHARES))
    ends = blocks.pulse_segment_ends(holds)
    assert list(ends) == pytest.approx([200e-9, 400e-9, 600e-9])
    hold = [line for line in deck.splitlines() if line.startswith("Vhold vctrl 0 PWL(")]
    assert len(hold) == 1
    assert hold[0].startswith("Vhold vctrl 0 PWL(0 0.24500 ")
    assert f"{ends[0]:.5e} 0.24500 {ends[0] + blocks.PULSE_STARTUP_EDGE:.5e} 0.35000" in hold[0]
    assert f"{ends[1]:.5e} 0.35000 {ends[1] + blocks.PULSE_STARTUP_EDGE:.5e} 0.45500" in hold[0]
    assert ".ic v(xfilter.cz)=0.24500" in deck
    # code 15 in every segment
    assert "Vcode3 code3_src 0 PWL(0 0 20n 0.70000 " in deck and "Vcode4 code4_src 0 PWL(0 0 20n 0.00000 " in deck


def test_a_start_up_without_a_hold_for_each_setting_fails():
    with pytest.raises(blocks.FitError, match="2 holds against 3"):
        blocks.pulse_states(None, [0.245, 0.35], [(CODE, 0)] * 3)


def edge_times(source, level):
    """Times where a PWL of phase_source reaches level (0 or 1) at the end of an edge."""
    text = source.splitlines()[0]
    fields = text[text.index("PWL(") + 4:text.rindex(")")].split()
    points = [(float(fields[k]), fields[k + 1]) for k in range(0, len(fields), 2)]
    # the source drives an inverter, so a high phase is a low source
    low = "{0*vdd}" if level else "{1*vdd}"
    return [time for (time, value), (_, before) in zip(points[1:], points) if value == low and before != low]


def test_each_window_holds_one_comparison_of_every_pfd():
    starts = []
    for index in range(len(DELAYS)):
        start, stop = detector_offset.window(index)
        inside = [slot for slot in range(40) if start < detector_offset.slot_time(slot) < stop]
        assert len(inside) == detector_offset.SLOTS == 4
        assert sorted(slot % 4 for slot in inside) == [0, 1, 2, 3]
        assert all(detector_offset.slot_delay(slot) == DELAYS[index] for slot in inside)
        # one comparison at the window's delay before it opens
        assert detector_offset.slot_delay(inside[0] - 1) == DELAYS[index]
        starts.append(start)
    assert starts == sorted(starts)
    assert detector_offset.stop_time() > detector_offset.window(len(DELAYS) - 1)[1]


def test_lead_comparisons_take_the_first_delay():
    for slot in range(detector_offset.LEAD_SLOTS):
        assert detector_offset.slot_delay(slot) == DELAYS[0]
    assert detector_offset.slot_delay(999) == DELAYS[-1]


def test_v_edges_follow_r_edges_by_the_delay():
    r_rise = edge_times(detector_offset.phase_source("r", "90"), 1)
    v_rise = edge_times(detector_offset.phase_source("v", "90"), 1)
    # R has its arming pulse first, V does not
    assert len(r_rise) == len(v_rise) + 1
    assert r_rise[0] < detector_offset.FIRST_SLOT
    for slot, (r, v) in enumerate(zip(r_rise[1:], v_rise)):
        delay = detector_offset.slot_delay(1 + 4 * slot)
        assert v - r == pytest.approx(delay, abs=1e-15)
    assert r_rise[1] == pytest.approx(detector_offset.slot_time(1) + detector_offset.EDGE)


def test_phases_are_high_for_half_a_period():
    rise = edge_times(detector_offset.phase_source("v", "0"), 1)
    fall = edge_times(detector_offset.phase_source("v", "0"), 0)
    assert fall[0] - rise[0] == pytest.approx(detector_offset.HALF_PERIOD, abs=1e-15)
    assert rise[1] - rise[0] == pytest.approx(4 * detector_offset.COMPARISON, abs=1e-15)


def test_deck_holds_vctrl_and_starts_in_state():
    deck = detector_offset.body(0.7, 0.35, {"xpump1.dump": 0.3499})
    assert ".ic v(xpump1.dump)=0.34990 v(vctrl)=0.35000 v(xfilter.cz)=0.35000" in deck
    assert "Vhold hold_src 0 0.35000" in deck
    assert "Vcode3 code3_src 0 0.70000" in deck and "Vcode4 code4_src 0 0.00000" in deck
    assert deck.count("vdd 0 pfd") == 4


class FakeContext:
    corner = {"process": "tt"}
    vdd = 0.7


def fake_log(hold_v, charge_c):
    values = {"filter_cz": 20.5e-12, "filter_cp": 1.08e-12}
    for index in range(len(DELAYS)):
        values.update({f"charge{index}": charge_c * (index + 1), f"vctrl_mean{index}": hold_v,
                       f"vctrl_start{index}": hold_v, f"vctrl_stop{index}": hold_v,
                       f"cz_start{index}": hold_v, f"cz_stop{index}": hold_v})
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())


def test_a_run_stopped_on_its_time_step_runs_again_at_the_next_limit(monkeypatch):
    steps = []

    def run(ctx, name, body, control):
        steps.append(float(control.split()[4]))
        if len(steps) == 1:
            raise ngspice.SimulationError("ngspice reported 'Timestep too small; trouble with node r0'")
        return fake_log(0.35, 4e-16)

    monkeypatch.setattr(detector_offset.ngspice, "run", run)
    charges = detector_offset.hold_charges(FakeContext(), "run", 0.35, {})
    assert steps == list(detector_offset.MAX_STEPS["tt"])
    # four comparisons a window
    assert charges == pytest.approx([1e-16, 2e-16, 3e-16])


def test_other_failures_and_the_last_limit_are_not_retried(monkeypatch):
    calls = []

    def broken(ctx, name, body, control):
        calls.append(control)
        raise ngspice.SimulationError("ngspice exit 1")

    monkeypatch.setattr(detector_offset.ngspice, "run", broken)
    with pytest.raises(ngspice.SimulationError):
        detector_offset.hold_charges(FakeContext(), "run", 0.35, {})
    assert len(calls) == 1

    calls.clear()

    def stalled(ctx, name, body, control):
        calls.append(control)
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(detector_offset.ngspice, "run", stalled)
    with pytest.raises(ngspice.SimulationError):
        detector_offset.hold_charges(FakeContext(), "run", 0.35, {})
    assert len(calls) == len(detector_offset.MAX_STEPS["tt"])


def test_a_missing_measure_fails(monkeypatch):
    monkeypatch.setattr(detector_offset.ngspice, "run",
                        lambda ctx, name, body, control: fake_log(0.35, 4e-16).replace("charge1 =", "charge1 = failed #"))
    with pytest.raises(ngspice.SimulationError):
        detector_offset.hold_charges(FakeContext(), "run", 0.35, {})
