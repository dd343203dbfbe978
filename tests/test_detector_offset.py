import math

import pytest

from benches import ngspice
from benches.detector_offset import (COMPARISON, COMPARISONS, DELAYS, FIRST_EDGE, SETTLING, body, charges, control,
                                     edge_delay, held_nodes, probe_name, settled_state, startup_body,
                                     startup_control, stop_time, window, worst_offset, zero_crossing)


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


def test_each_window_sees_its_own_delay():
    for index, delay in enumerate(DELAYS):
        start, stop = window(index)
        edges = [n for n in range(200) if start < FIRST_EDGE + n * COMPARISON < stop]
        assert len(edges) == COMPARISONS
        assert all(edge_delay(n) == delay for n in edges)
        # the comparison before each window already runs at its delay
        assert edge_delay(edges[0] - 1) == delay


def test_windows_do_not_overlap_and_end_before_the_stop():
    spans = [window(index) for index in range(len(DELAYS))]
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        assert start > stop
    assert spans[-1][1] < stop_time()


def window_result(charges, cz_steps=(0.0, 0.0, 0.0), vdd=0.7, share=0.5):
    result = {"filter_cz": 20e-12, "filter_cp": 1e-12}
    for index, charge in enumerate(charges):
        result.update({f"charge{index}": charge, f"vctrl_mean{index}": share * vdd,
                       f"vctrl_start{index}": share * vdd, f"vctrl_stop{index}": share * vdd,
                       f"cz_start{index}": share * vdd, f"cz_stop{index}": share * vdd + cz_steps[index]})
    return result


def test_charges_are_per_comparison():
    result = window_result([-8e-15, 0.0, 8e-15])
    assert charges(result, 0.7, 0.5) == pytest.approx([-1e-15, 0.0, 1e-15])


def test_charge_on_cz_counts_with_the_hold_current():
    # 0.1 mV on 20 pF is 2 fC over the window, 0.25 fC a comparison
    result = window_result([0.0, 0.0, 0.0], cz_steps=(0.0, 1e-4, -1e-4))
    assert charges(result, 0.7, 0.5) == pytest.approx([0.0, 0.25e-15, -0.25e-15])


def test_unheld_vctrl_fails():
    result = window_result([0.0, 0.0, 0.0])
    result["vctrl_mean1"] = 0.5 * 0.7 + 0.02
    with pytest.raises(ngspice.SimulationError):
        charges(result, 0.7, 0.5)


def start_up(moves, end=0.3):
    """(result, nodes) of a start-up with every SETTLING node still, and moves {node: volts}."""
    moves = {**{node: 0.0 for node in SETTLING}, **moves}
    result = {}
    for node, move in moves.items():
        result[probe_name(node, "end")] = end
        result[probe_name(node, "check")] = end - move
    return result, list(moves)


def test_settled_state_is_the_end_of_the_start_up():
    result, nodes = start_up({"xpfd0.en_a": 0.0})
    result[probe_name("xpump1.gp", "end")] = 0.48
    result[probe_name("xpump1.gp", "check")] = 0.48
    state = settled_state(result, nodes)
    assert state["xpump1.gp"] == 0.48
    assert state["xpfd0.en_a"] == 0.3
    assert set(state) == set(nodes)


@pytest.mark.parametrize("node", ["xpump1.gn", "xpump2.dump", "xpump1.rd_dn", "pb1"])
@pytest.mark.parametrize("move", [0.4e-3, -0.4e-3])
def test_a_moving_pump_or_bias_node_fails(node, move):
    result, nodes = start_up({node: move})
    with pytest.raises(ngspice.SimulationError, match=node):
        settled_state(result, nodes)


def test_a_small_move_passes():
    result, nodes = start_up({"xpump1.gn": 0.1e-3, "xpump2.gn": -0.1e-3})
    settled_state(result, nodes)


def test_floating_nodes_may_drift():
    # PFD dynamic nodes while off, the stacks of off DAC bits, and Cz, which the run sets itself
    result, nodes = start_up({"xpfd0.en_a": 6e-3, "xpump1.c4": 5e-3, "xfilter.cz": 3e-3})
    settled_state(result, nodes)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_a_garbled_start_up_node_fails(bad):
    result, nodes = start_up({"xpfd0.en_a": 0.0})
    result[probe_name("xpfd0.en_a", "end")] = bad
    with pytest.raises(ngspice.SimulationError):
        settled_state(result, nodes)


def test_a_missing_start_up_measure_fails():
    result, nodes = start_up({})
    del result[probe_name("xpump2.gn", "check")]
    with pytest.raises(KeyError):
        settled_state(result, nodes)


def test_a_pump_without_a_settling_node_fails():
    result, nodes = start_up({})
    nodes.remove("xpump2.dump")
    with pytest.raises(ngspice.SimulationError, match="xpump2.dump"):
        settled_state(result, nodes)


def test_held_nodes_cover_every_quiet_block_and_no_driven_net():
    netlist = "\n".join((ngspice.ROOT / "spice" / f"{cell}.sp").read_text()
                        for cell in ("pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"))
    nodes = held_nodes(netlist)
    for instance in ("xpfd0", "xpfd90", "xpfd180", "xpfd270", "xlogic", "xpump1", "xpump2", "xbias", "xfilter"):
        assert any(node.startswith(instance + ".") for node in nodes)
    assert {"xpump1.gp", "xpump2.gn", "xfilter.cz", "up0", "dn270", "up1", "dn2", "pb0", "overlap"} <= set(nodes)
    assert not {"vctrl", "vdd", "0", "r0", "v90", "pfd_en", "code0", "pump_x2"} & set(nodes)
    assert len(nodes) == len(set(nodes))


def test_run_starts_from_the_state_with_vctrl_and_cz_held():
    deck = body(0.7, 0.65, {"xpump1.gp": 0.48, "xfilter.cz": 0.3, "vctrl": 0.2})
    ic = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(ic) == 1
    assert "v(xpump1.gp)=0.48000" in ic[0]
    assert "v(vctrl)=0.45500" in ic[0] and "v(xfilter.cz)=0.45500" in ic[0]
    assert "Vsupply vdd 0 {vdd}" in deck
    assert "uic" not in control()


def test_start_up_has_the_pfds_off_and_ramps_the_pins():
    deck = startup_body(0.7, 0.35)
    assert "Vpfd_en pfd_en 0 0" in deck
    assert "Vr0 r0 0 0" in deck and "Vv270 v270 0 0" in deck
    assert "Vcode0 code0_src 0 PWL(0 0 20n {vdd})" in deck
    assert "Vhold vctrl 0 0.24500" in deck
    assert "uic" in startup_control(["xpump1.gp"])


def test_windows_follow_the_release_and_the_enable():
    from benches.detector_offset import ENABLE, RELEASE
    assert RELEASE < ENABLE
    # every detector compares once after the enable before the first window opens
    first = [n for n in range(200) if FIRST_EDGE + n * COMPARISON > ENABLE + COMPARISON]
    assert FIRST_EDGE + (first[0] + COMPARISONS) * COMPARISON < window(0)[0]
