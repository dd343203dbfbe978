import math

import numpy as np
import pytest

from benches import ngspice
from benches import ring_noise as rn

PERIOD = 200e-12
SHARE = 0.01                 # kick charge over q_max


def isf_sine(x, dc=0.1, amplitude=0.5):
    return dc + amplitude * np.sin(x)


def kicked_record(isf, count=32, doubled_gain=2.0, solver=0.0, drift=0.0, cycles_after=6):
    """Crossings of an ideal ring whose phase steps by isf(phase) * charge / q_max at each kick,
    plus solver seconds at every kick, null ones too, and whose period grows by drift a cycle."""
    first = 3 * PERIOD
    times, weights, _ = rn.kick_schedule(first, PERIOD, count)
    steps, moved = [], 0.0
    for at, weight in zip(times, weights):
        elapsed = at - first - moved
        cycles = elapsed / PERIOD if drift == 0 else (math.sqrt(PERIOD ** 2 + 2 * drift * elapsed) - PERIOD) / drift
        x = 2 * np.pi * (cycles % 1.0)
        gain = {0: 0.0, 1: 1.0, 2: doubled_gain}[weight]
        step = -isf(x) * gain * SHARE * PERIOD / (2 * np.pi) + solver
        steps.append(step)
        moved += step
    steps = np.array(steps)
    stop = times[-1] + cycles_after * PERIOD
    sequences = []
    for node in range(8):
        for edge in range(2):
            base = first + (node / 8 + edge / 2) * PERIOD
            ideal = base + PERIOD * np.arange(int((stop - base) / PERIOD))
            shift = np.array([steps[times < c].sum() for c in ideal])
            cycles = (ideal - first) / PERIOD
            sequences.append(ideal + shift + drift * cycles ** 2 / 2)
    return sequences, times, weights


def from_record(sequences, times, weights):
    return rn.isf_from_record(sequences, times, weights, PERIOD, SHARE, 1.0)


# IMPULSE SENSITIVITY

def test_sine_isf_known_rms_and_dc():
    result = from_record(*kicked_record(isf_sine))
    assert result["rms"] == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2), rel=0.01)
    assert result["dc"] == pytest.approx(0.1, abs=0.005)
    assert result["linearity"] < 0.03
    assert result["period"] == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(result["isf"], isf_sine(result["phase"]), atol=0.005)


def test_solver_shift_taken_off():
    solver = 0.1 * SHARE * PERIOD / (2 * np.pi)
    result = from_record(*kicked_record(isf_sine, solver=solver))
    assert result["solver_shift"] == pytest.approx(solver, rel=1e-3)
    assert result["dc"] == pytest.approx(0.1, abs=0.005)


def test_no_null_kicks_fail():
    sequences, times, weights = kicked_record(isf_sine)
    with pytest.raises(ValueError, match="null"):
        from_record(sequences, times, np.where(weights == 0, 1.0, weights))


def test_uneven_null_kicks_fail():
    sequences, times, weights = kicked_record(isf_sine)
    null = times[np.nonzero(weights == 0)[0][0]]
    step = 0.2 * SHARE * PERIOD / (2 * np.pi)
    sequences = [c + step * (c > null) for c in sequences]
    with pytest.raises(ValueError, match="uncertain"):
        from_record(sequences, times, weights)


def test_drifting_period_does_not_bias():
    # the period grows by 0.1 ps over the run, which would move the shifts of a whole-run fit
    # by up to 0.15 ps, most of the largest shift
    result = from_record(*kicked_record(isf_sine, drift=5e-16))
    assert result["rms"] == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2), rel=0.01)
    assert result["dc"] == pytest.approx(0.1, abs=0.005)


def test_negative_dc_keeps_its_sign():
    result = from_record(*kicked_record(lambda x: isf_sine(x, dc=-0.2, amplitude=0.3)))
    assert result["dc"] == pytest.approx(-0.2, abs=0.005)


def test_earlier_edge_is_positive_isf():
    assert rn.isf_values([-1e-12], PERIOD, 1e-16, 1e-15)[0] == pytest.approx(2 * np.pi * 0.005 * 10)
    assert rn.isf_values([1e-12], PERIOD, 1e-16, 1e-15)[0] < 0


def test_nonlinear_kicks_fail():
    with pytest.raises(ValueError, match="not linear"):
        from_record(*kicked_record(isf_sine, doubled_gain=2.6))


def test_too_few_kicks_fail():
    with pytest.raises(ValueError, match="fewer than 20"):
        from_record(*kicked_record(isf_sine, count=16))


def test_no_crossings_fail():
    sequences, times, weights = kicked_record(isf_sine)
    sequences[5] = np.array([])
    with pytest.raises(ValueError, match="fewer than two crossings"):
        from_record(sequences, times, weights)


def test_missing_window_fails():
    sequences, times, weights = kicked_record(isf_sine)
    gap = (sequences[0] > times[10]) & (sequences[0] < times[11])
    sequences[0] = sequences[0][~gap]
    with pytest.raises(ValueError, match="window 11"):
        from_record(sequences, times, weights)


def test_linearity_worst_in_both_orders():
    phase = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    isf = np.ones(32)
    small, large = 1.05, 1.2
    for doubled in ([small, large], [large, small]):
        worst = rn.linearity_error(phase, isf, [0.5, 2.0], doubled, 0.1)
        assert worst == pytest.approx(0.2)


def test_cycle_mean_uneven_samples():
    phase = np.array([0.0, 0.5, 2.0, 4.0, 5.5])
    assert rn.cycle_mean(phase, np.full(5, 3.0)) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        rn.cycle_mean([0.0, 1.0], [1.0, 1.0])


# LINEAR TIME-VARIANT COMBINATION

def test_white_noise_through_isf_rms():
    # Gamma = sin x, so Gamma_rms^2 = 1/2, and L = Gamma_rms^2 S / (2 q^2 w^2)
    x = 2 * np.pi * np.arange(15) / 15
    white = 1e-23
    q_max = 1e-15
    rows = np.sin(x) ** 2 * white
    linear = rn.white_phase_noise(rows, q_max, [1e6])
    assert rn.dbc(linear)[0] == pytest.approx(-71.985, abs=0.01)
    assert rn.dbc(rn.white_phase_noise(rows, q_max, [1e7]))[0] == pytest.approx(-91.985, abs=0.01)


def test_flicker_through_isf_dc():
    # Gamma = 0.2 + 0.1 sin x keeps its sign, so the weighted amplitude's mean is the DC value 0.2
    x = 2 * np.pi * np.arange(15) / 15
    offsets = np.array([1e5, 1e6])
    source = 1e-18 / offsets
    rows = (0.2 + 0.1 * np.sin(x))[:, None] ** 2 * source[None, :]
    linear = rn.flicker_phase_noise(rows, 1e-15, offsets)
    expected = 0.2 ** 2 * source / (2 * 1e-30 * (2 * np.pi * offsets) ** 2)
    assert linear == pytest.approx(expected, rel=1e-9)
    assert rn.dbc(linear[0]) - rn.dbc(linear[1]) == pytest.approx(30.0)


def test_flicker_sign_is_dropped():
    # a weighted ISF that changes sign comes out as its mean magnitude, an upper bound
    x = 2 * np.pi * np.arange(400) / 400
    rows = np.sin(x)[:, None] ** 2
    linear = rn.flicker_phase_noise(rows, 1.0, [1.0 / (2 * np.pi)])
    assert linear[0] == pytest.approx((2 / np.pi) ** 2 / 2, rel=1e-4)


def test_flicker_corner_known():
    offsets = np.logspace(5, 8, 31)
    thermal = 1e-4 / offsets ** 2
    assert rn.flicker_corner(offsets, thermal, 3e2 / offsets ** 3) == pytest.approx(3e6, rel=1e-6)
    assert rn.flicker_corner(offsets, thermal, 1e0 / offsets ** 3) == pytest.approx(1e4, rel=1e-6)
    assert rn.flicker_corner(offsets, thermal, 1e5 / offsets ** 3) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError):
        rn.flicker_corner(offsets, thermal, np.zeros(31))


def test_figure_of_merit_known():
    fom = rn.figure_of_merit(-76.0, 1e6, 4.8e9, 57e-6)
    assert fom == pytest.approx(-76.0 - 73.625 - 12.441, abs=0.01)
    with pytest.raises(ValueError):
        rn.figure_of_merit(-76.0, 1e6, 4.8e9, 0.0)


def test_offsets_outside_analysis_fail():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        rn.on_offsets(frequency, np.ones((2, 41)), [1e4, 1e6])
    resampled = rn.on_offsets(frequency, 1.0 / frequency[None, :], [3e6])
    assert resampled[0, 0] == pytest.approx(1 / 3e6, rel=1e-6)


# DEVICE NOISE

def test_nan_and_negative_noise_fail():
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        rn.check_noise("onoise_n.xring.nc0", [1e-24, float("nan")])
    with pytest.raises(ngspice.SimulationError, match="negative"):
        rn.check_noise("onoise_n.xring.nc0", [1e-24, -1e-30])
    with pytest.raises(ngspice.SimulationError, match="no noise"):
        rn.check_noise("onoise_n.xring.nc0", [])
    assert rn.check_noise("onoise_n.xring.nc0", [0.0, 1e-24]).size == 2


RING = """.subckt ring_vco vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
+ params: k=8
Nh0 sp0 vss vdd vdd pmos_lvt l=20n nfin={3*k}  ; header
Nc0 sn0 vctrl vss vss nmos_lvt l=40n nfin={4*k}
Nf0 sn0 vdd vss vss nmos_lvt l=26n nfin={1*k}
Nmp0 ph0 ph3 sp0 vdd pmos_lvt l=20n nfin={2*k}
Nxn0 ph0 ph4 vss vss nmos_lvt l=20n nfin={k}
Ns0_0 bank0_0 band0 vss vss nmos_lvt l=20n nfin={k}
Nldn0 vss ph0 vss vss nmos_lvt l=40n nfin={k}
Cb0_0 ph0 bank0_0 {0.306f*cap_scale*k}
Ntck1p ck_mid ph0 vdd vdd pmos_lvt l=20n nfin=1
Ntck2n ck ck_mid vss vss nmos_lvt l=20n nfin=3
.ends ring_vco
"""


def test_devices_grouped_by_topology():
    ring = rn.ring_devices(RING)
    assert ring["phases"] == [f"ph{m}" for m in range(8)]
    assert ring["groups"] == {"nh0": "supply", "nc0": "control", "nf0": "supply", "nmp0": "stage",
                              "nxn0": "stage", "ns0_0": "bank", "nldn0": "loads", "ntck1p": "taps",
                              "ntck2n": "taps"}


def test_ring_netlist_garbled_fails():
    with pytest.raises(ngspice.SimulationError, match="no .subckt"):
        rn.ring_devices(RING.replace("ring_vco", "nokit_vco"))
    with pytest.raises(ngspice.SimulationError, match="ports"):
        rn.ring_devices(RING.replace(" ph7 vdd vss", " vdd vss"))
    with pytest.raises(ngspice.SimulationError, match="control"):
        rn.ring_devices(RING.replace("Nc0 sn0 vctrl", "Nc0 sn0 vdd"))


def test_groups_combined_by_their_own_rules():
    # a control footer with white 1e-24 and flicker 1e-19/f, a stage device with white 4e-24 only
    frequency = np.logspace(5, 9, 41)
    points = 15
    weighted = []
    for _ in range(points):
        flicker = 1e-19 / frequency
        weighted.append({"frequency": frequency,
                         "onoise_n.xring.nc0": 1e-24 + flicker, "onoise_n.xring.nc0_1overf": flicker,
                         "onoise_n.xring.nmn0": np.full(41, 4e-24),
                         "onoise_n.xring.nmn0_1overf": np.zeros(41),
                         "onoise_rcontrol": np.full(41, 1e-26)})
    groups = {"nc0": "control", "nmn0": "stage"}
    offsets = np.array([1e6])
    parts = rn.combine(weighted, frequency, groups, 1e-15, offsets)
    scale = 2 * 1e-30 * (2 * np.pi * 1e6) ** 2
    assert parts["control"][0] == pytest.approx(1e-24 / scale)
    assert parts["control"][1] == pytest.approx(1e-25 / scale)
    assert parts["stage"][0] == pytest.approx(4e-24 / scale)
    assert parts["stage"][1] == pytest.approx(0.0)
    assert parts["source"][1] == pytest.approx(1e-26 / scale)
    assert parts["bank"][0] == pytest.approx(0.0)


class FakeContext:
    vdd = 0.7


@pytest.mark.parametrize("table, band", [
    ([8e9 * 0.88 ** b for b in range(16)], 4),     # 4.80 against 5.45 and 4.22 GHz
    ([9e9 * 0.95 ** b for b in range(16)], 12),    # 4.86 against 4.62 GHz
    ([4.7e9 * 0.9 ** b for b in range(16)], 0),    # no band reaches the target
    ([20e9 * 0.95 ** b for b in range(16)], 15),   # every band above it
])
def test_band_nearest_target(monkeypatch, table, band):
    from benches import blocks
    calls = []

    def fake(ctx, name, points, periods):
        calls.append(points[0][0])
        return np.array([table[points[0][0]]])

    monkeypatch.setattr(blocks, "ring_frequencies", fake)
    assert rn.pick_band(FakeContext()) == band
    assert len(set(calls)) <= 6
