import numpy as np
import pytest

from benches import pump_match
from benches import ngspice

VDD = 0.7


def write_sweep(path, currents, voltages=None, header="v-sweep i1 i2 v1 v2", sweep=None):
    sweep = pump_match.levels(VDD) if sweep is None else sweep
    v = sweep if voltages is None else voltages
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for source, level, i in zip(sweep, v, currents):
            handle.write(f"{source:.6e} {i:.6e} {i:.6e} {level:.6e} {level:.6e}\n")


def write_state(path, stop=pump_match.STARTS[0], header="time out1 xcp1.gp n.xcp1.nm1#di i(vsense1) i(vsense2)"):
    rows = [(stop - 1e-9, 0.20, 0.50, 0.1, -1e-6, -2e-6),
            (stop, 0.23, 0.52, 0.1, -3e-6, -4e-6)]
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def flat(value):
    return np.full(pump_match.POINTS, value)


def matched(scale=1.0):
    currents = {}
    for pump, x2 in pump_match.PUMPS:
        for code in pump_match.CODES:
            unit = 0.5e-6 * code * (2 if x2 else 1)
            currents[(pump, x2, code, "up")] = flat(unit * scale)
            currents[(pump, x2, code, "dn")] = flat(-unit)
    return currents


def test_known_mismatch():
    worst, code_error = pump_match.figures(matched(1.1))
    # 10% more UP than DN is 2 x 0.1 / 2.1 of the mean
    assert np.allclose(worst, 0.1 / 1.05 * 100, rtol=1e-9)
    assert code_error == pytest.approx(0.0, abs=1e-9)


def test_mismatch_is_symmetric_and_picks_the_worst_in_both_orders():
    for low, high in ((1.0, 1.03), (1.03, 1.0)):
        currents = matched()
        currents[("p1", 0, 8, "up")] = flat(4e-6 * high)
        currents[("p1", 0, 8, "dn")] = flat(-4e-6 * low)
        currents[("p2", 0, 63, "up")] = flat(31.5e-6 * low)
        currents[("p2", 0, 63, "dn")] = flat(-31.5e-6 * high * 1.02)
        worst, _ = pump_match.figures(currents)
        expected = max(abs(high - low) / ((high + low) / 2),
                       abs(low - high * 1.02) / ((low + high * 1.02) / 2)) * 100
        assert np.allclose(worst, expected)


def test_known_code_error():
    currents = matched()
    currents[("p1", 1, 63, "dn")] = flat(-63e-6 * 0.96)
    _, code_error = pump_match.figures(currents)
    assert code_error == pytest.approx(4.0, rel=1e-6)


def test_wrong_sign_fails():
    currents = matched()
    currents[("p1", 0, 33, "dn")] = flat(16.5e-6)
    with pytest.raises(ValueError):
        pump_match.figures(currents)


def test_sweep_reads_currents_into_the_pin(tmp_path):
    path = tmp_path / "sweep.txt"
    # The source sees the pump current leaving it as negative
    write_sweep(path, [-10e-6] * len(pump_match.levels(VDD)))
    grid, result, first = pump_match.read_sweep(path, VDD)
    assert grid[0] == pytest.approx(0.35 * VDD)
    assert grid[-1] == pytest.approx(0.65 * VDD)
    assert np.allclose(result["p1"], 10e-6)
    assert np.allclose(result["p2"], 10e-6)
    assert first == pytest.approx((-10e-6, -10e-6))


def test_sweep_interpolates_on_the_pin_voltage(tmp_path):
    path = tmp_path / "sweep.txt"
    levels = pump_match.levels(VDD)
    write_sweep(path, -1e-6 * levels / VDD)
    grid, result, _ = pump_match.read_sweep(path, VDD)
    assert np.allclose(result["p1"], 1e-6 * grid / VDD)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(tmp_path / "absent.txt", VDD)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i1 i2 v1 v2\n0.231 nan 0 0 0\n")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [-1e-6] * len(pump_match.levels(VDD)), header="time a b c d")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i1 i2 v1 v2\n0.231 -1e-6 -1e-6 0.23 0.23\n0.245 -1e-6 -1e-6 0.245 0.245\n")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_range_not_covered_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [-1e-6] * len(pump_match.levels(VDD)),
                voltages=np.linspace(0.4, 0.6, len(pump_match.levels(VDD))) * VDD)
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_sweep_at_other_levels_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    shifted = pump_match.levels(VDD) + 0.01
    write_sweep(path, [-1e-6] * len(shifted), sweep=shifted)
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_state_reads_the_last_row(tmp_path):
    path = tmp_path / "start.txt"
    write_state(path)
    nodes, currents = pump_match.read_state(path, pump_match.STARTS[0])
    assert nodes == {"out1": pytest.approx(0.23), "xcp1.gp": pytest.approx(0.52)}
    assert currents == pytest.approx((-3e-6, -4e-6))


def test_node_set_names_every_node():
    text = pump_match.node_set({"xcp1.gp": 0.52, "out1": 0.23})
    assert text.splitlines() == [".nodeset v(out1)=0.23", ".nodeset v(xcp1.gp)=0.52"]


def test_missing_state_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_state(tmp_path / "absent.txt", pump_match.STARTS[0])


def test_state_without_the_sense_currents_fails(tmp_path):
    path = tmp_path / "start.txt"
    write_state(path, header="time out1 xcp1.gp n.xcp1.nm1#di i(vsense1) i(vother)")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_state(path, pump_match.STARTS[0])


def test_short_start_up_fails(tmp_path):
    path = tmp_path / "start.txt"
    write_state(path, stop=pump_match.STARTS[0])
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_state(path, pump_match.STARTS[1])


def test_garbled_state_fails(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("time out1 i(vsense1) i(vsense2)\n1e-7 nan -1e-6 -1e-6\n")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_state(path, 1e-7)


def test_settled_state_passes_within_its_tolerance():
    assert pump_match.settled_error((-10e-6, 20e-6), (-10.1e-6, 19.9e-6), "case") is None


@pytest.mark.parametrize("swept", [(-20e-6, 20e-6), (-10e-6, 10e-6), (10e-6, 20e-6), (-10e-6, -20e-6),
                                   (-10.3e-6, 20e-6)])
def test_other_state_is_reported(swept):
    assert "case" in pump_match.settled_error((-10e-6, 20e-6), swept, "case")


def test_deck_integrates_with_gear_and_sweeps_after_the_start_up():
    body = pump_match.body(0.735, 63, 0, "up")
    assert ".option method=gear maxord=2" in body
    assert "maxord=1" not in body
    assert "Vdd vdd 0 DC 0.73500 PWL(0 0 2.0000e-08 0.73500)" in body
    start = pump_match.start_control("run", 2e-7)
    assert "tran 5.000e-11 2.0000e-07 1.9900e-07 5.000e-11" in start
    sweep = pump_match.sweep_control(0.735, "run")
    assert "dc Vout 0.242550 0.499800 0.014700" in sweep
    assert pump_match.sweep_options() == ".option rshunt=1e+11 itl1=1000 itl2=1000"


def test_shared_start_ups_hold_every_case_once():
    order = [(code, x2, direction) for direction in ("up", "dn") for code, x2 in pump_match.ORDER]
    assert sorted(order) == sorted(pump_match.cases())
    ends = pump_match.segment_ends(len(pump_match.ORDER))
    assert ends[0] == pytest.approx(pump_match.STARTS[0])
    assert np.allclose(np.diff(ends), pump_match.SEGMENT)


def test_staged_pin_steps_at_each_segment_end():
    ends = [100e-9, 140e-9, 180e-9]
    text = pump_match.staged([0.7, 0.0, 0.0], ends)
    assert text == "DC 0.70000 PWL(0 0 2.0000e-08 0.70000 1.0000e-07 0.70000 1.0300e-07 0.00000)"
    assert pump_match.staged([0.0, 0.0, 0.7], ends).endswith("1.4000e-07 0.00000 1.4300e-07 0.70000)")
    assert pump_match.staged([0.7, 0.7, 0.7], ends) == "DC 0.70000 PWL(0 0 2.0000e-08 0.70000)"


def test_staged_deck_holds_one_direction():
    deck = pump_match.staged_body(0.7, "dn")
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    assert lines["Vdn0"].startswith("Vdn0 dn0_src 0 DC 0.70000 ") and "PWL(0 0 2.0000e-08 0.70000)" in lines["Vdn0"]
    assert lines["Vup0"].startswith("Vup0 up0_src 0 DC 0.00000 ")
    # code 8 first, code 63 last
    assert lines["Vcode3"].startswith("Vcode3 code3_src 0 DC 0.70000 ")
    assert lines["Vcode0"].startswith("Vcode0 code0_src 0 DC 0.00000 ")


def write_states(path, times, header="time out1 xcp1.gp i(vsense1) i(vsense2)"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for index, time in enumerate(times):
            handle.write(f"{time:.6e} {0.2 + index * 0.01:.6e} 0.5 {-1e-6 * (index + 1):.6e} {-2e-6:.6e}\n")


def test_states_are_read_at_each_segment_end(tmp_path):
    path = tmp_path / "start.txt"
    write_states(path, [98e-9, 99e-9, 100e-9, 139e-9, 140e-9])
    states = pump_match.read_states(path, [100e-9, 140e-9])
    assert states[0][0]["out1"] == pytest.approx(0.22)
    assert states[1][0]["out1"] == pytest.approx(0.24)
    assert states[0][1] == pytest.approx((-3e-6, -2e-6))
    assert states[1][1] == pytest.approx((-5e-6, -2e-6))


def test_states_without_a_segment_end_fail(tmp_path):
    path = tmp_path / "start.txt"
    write_states(path, [98e-9, 99e-9, 100e-9])
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_states(path, [100e-9, 140e-9])


def test_states_without_the_sense_currents_fail(tmp_path):
    path = tmp_path / "start.txt"
    write_states(path, [99e-9, 100e-9], header="time out1 xcp1.gp i(vsense1) i(vother)")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_states(path, [100e-9])


def test_missing_states_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_states(tmp_path / "absent.txt", [100e-9])
