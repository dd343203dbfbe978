import numpy as np
import pytest

from benches import pump_match
from benches import ngspice

VDD = 0.7


def write_sweep(path, currents, voltages=None, header="time i1 i2 v1 v2"):
    times = pump_match.sample_times(VDD)
    levels = pump_match.levels(VDD)
    v = levels if voltages is None else voltages
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for t, level, i in zip(times, v, currents):
            handle.write(f"{t:.6e} {i:.6e} {i:.6e} {level:.6e} {level:.6e}\n")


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
    grid, result = pump_match.read_sweep(path, VDD)
    assert grid[0] == pytest.approx(0.35 * VDD)
    assert grid[-1] == pytest.approx(0.65 * VDD)
    assert np.allclose(result["p1"], 10e-6)
    assert np.allclose(result["p2"], 10e-6)


def test_sweep_interpolates_on_the_pin_voltage(tmp_path):
    path = tmp_path / "sweep.txt"
    levels = pump_match.levels(VDD)
    write_sweep(path, -1e-6 * levels / VDD)
    grid, result = pump_match.read_sweep(path, VDD)
    assert np.allclose(result["p1"], 1e-6 * grid / VDD)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(tmp_path / "absent.txt", VDD)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time i1 i2 v1 v2\n1e-9 nan 0 0 0\n")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [-1e-6] * len(pump_match.levels(VDD)), header="time a b c d")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time i1 i2 v1 v2\n1e-9 -1e-6 -1e-6 0.3 0.3\n2e-9 -1e-6 -1e-6 0.4 0.4\n")
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_range_not_covered_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [-1e-6] * len(pump_match.levels(VDD)),
                voltages=np.linspace(0.4, 0.6, len(pump_match.levels(VDD))) * VDD)
    with pytest.raises(ngspice.SimulationError):
        pump_match.read_sweep(path, VDD)


def test_deck_integrates_with_gear_and_reads_after_the_holds_settle():
    body = pump_match.body(0.735, 63, 0, "up")
    assert ".option method=gear maxord=2" in body
    assert "maxord=1" not in body
    assert pump_match.sample_times(0.735)[0] > pump_match.START >= 200e-9
