import pathlib

import numpy as np
import pytest

from benches import ngspice
from benches.dev import pump_dev

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(6, 10, 801)


def two_pole(unity, second_pole, frequency=FREQUENCY):
    """Integrator with unity gain at `unity` Hz and one more pole, as T(f)."""
    s = 1j * frequency
    return unity / s / (1 + s / second_pole)


def shaped(magnitude_db, phase_deg):
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


# LOOP GAIN

def test_loop_gain_recovers_a_loaded_loop():
    # Transconductance G into a driver node of admittance Yr, read back by a load of admittance Yf
    s = 2j * np.pi * FREQUENCY
    g = 1e-3 / (1 + s / 2e9)
    driver = 1e-6 + s * 50e-15
    load = s * 20e-15
    voltage_ratio = (g + load) / driver
    current_ratio = (driver + g) / load
    expected = g / (load + driver)
    assert np.allclose(pump_dev.loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9)


def test_loop_gain_sign_of_the_current_ratio_matters():
    s = 2j * np.pi * FREQUENCY
    g = 1e-3
    driver = 1e-6 + s * 50e-15
    load = s * 20e-15
    wrong = pump_dev.loop_gain((g + load) / driver, -(driver + g) / load)
    assert not np.allclose(wrong, g / (load + driver), rtol=0.1)


def test_loop_gain_is_the_voltage_ratio_with_an_open_load():
    voltage_ratio = two_pole(1e8, 3e8)
    result = pump_dev.loop_gain(voltage_ratio, np.full(FREQUENCY.shape, 1e12, dtype=complex))
    assert np.allclose(result, voltage_ratio, rtol=1e-6)


def test_loop_gain_rejects_garbled_input():
    with pytest.raises(ValueError):
        pump_dev.loop_gain(np.ones(5), np.ones(4))
    bad = np.ones(5, dtype=complex)
    bad[2] = np.nan
    with pytest.raises(ValueError):
        pump_dev.loop_gain(bad, np.ones(5))


# MARGINS

def test_margin_of_a_two_pole_loop():
    # Crossover at 100 MHz with the second pole at 100 MHz / tan(30 deg) gives 60 degrees
    second = 1e8 / np.tan(np.radians(30))
    unity = 1e8 * np.hypot(1, np.tan(np.radians(30)))
    crossover, margin, dc = pump_dev.margins(FREQUENCY, two_pole(unity, second))
    assert crossover == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(60, abs=0.5)
    assert dc == pytest.approx(20 * np.log10(unity / 1e6), abs=0.1)


def test_margin_catches_twice_the_gain():
    second = 1e8 / np.tan(np.radians(30))
    unity = 1e8 * np.hypot(1, np.tan(np.radians(30)))
    _, margin, _ = pump_dev.margins(FREQUENCY, two_pole(2 * unity, second))
    assert margin == pytest.approx(46.1, abs=0.5)


def test_margin_takes_the_worst_crossing_in_either_order():
    frequency = np.logspace(6, 10, 9)
    magnitude = [20, 10, -5, 6, -8, -10, -20, -30, -40]
    late_worse = [-90, -95, -100, -150, -170, -175, -178, -179, -179]
    crossover, margin, _ = pump_dev.margins(frequency, shaped(magnitude, late_worse))
    assert 10 ** 7.5 < crossover < 1e8
    assert margin == pytest.approx(180 - 150 - 20 * 6 / 14, abs=0.01)
    early_worse = [-90, -150, -170, -100, -95, -95, -95, -95, -95]
    crossover, margin, _ = pump_dev.margins(frequency, shaped(magnitude, early_worse))
    assert crossover < 10 ** 7.5
    assert margin == pytest.approx(180 - 150 - 20 * 10 / 15, abs=0.01)


def test_margin_past_minus_180_reads_negative():
    frequency = np.logspace(6, 10, 5)
    magnitude = [20, 10, 2, -2, -10]
    phase = [-90, -150, 130, 140, 150]
    _, margin, _ = pump_dev.margins(frequency, shaped(magnitude, phase))
    assert margin == pytest.approx(-45, abs=0.01)


def test_margin_rejects_loops_without_a_crossover():
    low = shaped(np.full(FREQUENCY.shape, -3.0), np.full(FREQUENCY.shape, -90.0))
    with pytest.raises(ValueError):
        pump_dev.margins(FREQUENCY, low)
    high = shaped(np.full(FREQUENCY.shape, 3.0), np.full(FREQUENCY.shape, -90.0))
    with pytest.raises(ValueError):
        pump_dev.margins(FREQUENCY, high)


def test_margin_rejects_garbled_input():
    gain = two_pole(1e8, 3e8)
    with pytest.raises(ValueError):
        pump_dev.margins(FREQUENCY[::-1], gain)
    with pytest.raises(ValueError):
        pump_dev.margins(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        pump_dev.margins(FREQUENCY, broken)


# FILES AND DECK

def header():
    names = [f"{ratio}_{loop}_{part}" for loop in pump_dev.LOOPS for ratio in ("tv", "ti") for part in ("re", "im")]
    return "frequency " + " ".join(names) + "\n"


def test_read_ratios_known_values(tmp_path):
    path = tmp_path / "loops.txt"
    rows = ["1e6 " + " ".join(str(k) for k in range(12)), "2e6 " + " ".join(str(-k) for k in range(12))]
    path.write_text(header() + "\n".join(rows) + "\n")
    ratios = pump_dev.read_ratios(path)
    frequency, tv, ti = ratios["dn"]
    assert list(frequency) == [1e6, 2e6]
    assert tv[0] == 4 + 5j and ti[0] == 6 + 7j
    assert ratios["dump"][2][1] == -10 - 11j


def test_read_ratios_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_dev.read_ratios(tmp_path / "absent.txt")
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("frequency tv_up_re\n1e6 1\n2e6 2\n")
    with pytest.raises(ngspice.SimulationError):
        pump_dev.read_ratios(wrong)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(header() + "1e6 " + " ".join(["x"] * 12) + "\n2e6 " + " ".join(["1"] * 12) + "\n")
    with pytest.raises(ngspice.SimulationError):
        pump_dev.read_ratios(garbled)
    short = tmp_path / "short.txt"
    short.write_text(header() + "1e6 " + " ".join(["1"] * 12) + "\n")
    with pytest.raises(ngspice.SimulationError):
        pump_dev.read_ratios(short)


def test_broken_cell_moves_each_gate_once():
    text = (ROOT / "spice" / "charge_pump.sp").read_text()
    result = pump_dev.broken_cell(text)
    loops = result[result.index(".subckt charge_pump_loops"):]
    assert loops.splitlines()[0].endswith("rd_up brk_up rd_dn brk_dn dump brk_dump")
    assert "Nm108 ua_x brk_up " in loops
    assert "Nm112 da_x brk_dn " in loops
    assert "Nm103 bx brk_dump btail" in loops
    assert "Nm109 gp out " in loops


def test_broken_cell_fails_without_the_gate():
    text = (ROOT / "spice" / "charge_pump.sp").read_text().replace("Nm112 da_x rd_dn", "Nm112 da_x rd_x")
    with pytest.raises(ngspice.SimulationError):
        pump_dev.broken_cell(text)
