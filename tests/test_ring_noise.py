import math
import pathlib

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


# OPERATING POINT OF A BIAS POINT

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.735
# b06 of the ring noise at ff_cold with the wire loads doubled: held levels, free-run stage nodes
B06_LEVELS = [0.671589, 0.734716, 0.726714, 0.487138, 0.030302, -0.004114, 0.011741, 0.388170]
B06_STAGES = {"xring.sn0": 0.095037, "xring.sn1": -0.004614, "xring.sn2": 0.008136, "xring.sn3": 0.301243,
              "xring.sp0": 0.723890, "xring.sp1": 0.735294, "xring.sp2": 0.732834, "xring.sp3": 0.682386,
              "xring.sr0": 0.019652, "xring.sr1": -0.001267, "xring.sr2": 0.002329, "xring.sr3": 0.029187}
B06_PEAK = 2.51e-3


def good_point():
    return rn.read_operating_point(CASES / "ring_op_good_b06.txt")


def test_held_ring_operating_point_passes():
    error = rn.check_operating_point("b06", good_point(), B06_LEVELS, B06_STAGES, VDD, B06_PEAK)
    assert error == pytest.approx(0.0090, abs=0.0002)     # sn3, 0.2922 against 0.3012 V


def test_drain_node_at_kilovolts_fails():
    # gmin stepping's point: stage nodes within 8 mV of the free run, a tap's drain at -4.7 kV
    bad = rn.read_operating_point(CASES / "ring_op_bad_b06.txt")
    assert bad["n.xring.ntckb1p#di"] == pytest.approx(-4726.18, rel=1e-5)
    with pytest.raises(ngspice.SimulationError, match="ntckb1p#di.*outside the rails"):
        rn.check_operating_point("b06", bad, B06_LEVELS, B06_STAGES, VDD, B06_PEAK)
    bad["n.xring.ntckb1p#di"] = 0.735
    with pytest.raises(ngspice.SimulationError, match="supply current"):
        rn.check_operating_point("b06", bad, B06_LEVELS, B06_STAGES, VDD, B06_PEAK)


@pytest.mark.parametrize("node, value, message", [
    ("xring.sn0", 0.1032 + 0.06, "sn0 at"),               # a stage node 60 mV off the free run
    ("xring.sp3", 0.6834 - 0.06, "sp3 at"),
    ("xring.ckb_mid", -0.11, "outside the rails"),
    ("ck", VDD + 0.11, "outside the rails"),
    ("ph4", 0.0403, "ph4 at"),                             # not the held level
])
def test_operating_point_off_the_held_state_fails(node, value, message):
    point = good_point()
    point[node] = value
    with pytest.raises(ngspice.SimulationError, match=message):
        rn.check_operating_point("b06", point, B06_LEVELS, B06_STAGES, VDD, B06_PEAK)


def test_supply_current_against_the_free_run():
    point = good_point()
    point["vring#branch"] = -2.1 * B06_PEAK
    with pytest.raises(ngspice.SimulationError, match="supply current"):
        rn.check_operating_point("b06", point, B06_LEVELS, B06_STAGES, VDD, B06_PEAK)
    point["vring#branch"] = -1.9 * B06_PEAK
    rn.check_operating_point("b06", point, B06_LEVELS, B06_STAGES, VDD, B06_PEAK)


def test_operating_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no operating point file"):
        rn.read_operating_point(tmp_path / "ring_noise_b06_op.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("ph0 = 6.7e-01\nph1 = nan\n")
    with pytest.raises(ngspice.SimulationError, match="line 2"):
        rn.read_operating_point(garbled)
    garbled.write_text("ph0 = 6.7e-01\nvring#branch -2.0e-03\n")
    with pytest.raises(ngspice.SimulationError, match="line 2"):
        rn.read_operating_point(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ngspice.SimulationError, match="empty"):
        rn.read_operating_point(empty)
    point = good_point()
    del point["xring.sr2"]
    with pytest.raises(ngspice.SimulationError, match="no xring.sr2"):
        rn.check_operating_point("b06", point, B06_LEVELS, B06_STAGES, VDD, B06_PEAK)


# NOISE OF THE BIAS POINTS

def point_set(points=15, nodes=8):
    """Node currents of a good set: white 1.2e-22 to 1.6e-22 A^2/Hz, flicker below 1 MHz."""
    frequency = np.logspace(5, 9, 41)
    white = 1.2e-22 + 0.4e-22 * np.random.default_rng(7).random((points, nodes))
    node_psd = white[:, :, None] * (1 + 3e5 / frequency)
    gains = np.random.default_rng(8).normal(0, 5e-3, (points, nodes))
    # incoherent nodes: the weighted sum is the gain-squared sum, under the in-phase bound
    weighted = [{"onoise_spectrum": np.square(g) @ psd} for g, psd in zip(gains, node_psd)]
    return weighted, node_psd, gains


def test_good_point_set_passes():
    rn.check_points(*point_set())


@pytest.mark.parametrize("point, node", [(6, 4), (0, 0), (14, 7)])
def test_garbled_point_fails_wherever_it_is(point, node):
    weighted, node_psd, gains = point_set()
    node_psd[point, node, :] = 2.28e-3                    # flat, as b06 at ff_cold with doubled loads
    with pytest.raises(ngspice.SimulationError, match=f"bias point {point}: white noise into node {node}"):
        rn.check_points(weighted, node_psd, gains)


@pytest.mark.parametrize("factor, fails", [(2.2, True), (1 / 2.2, True), (1.5, False)])
def test_point_against_the_median_in_both_directions(factor, fails):
    weighted, node_psd, gains = point_set()
    node_psd[3, 2, :] = factor * 1.4e-22
    if fails:
        with pytest.raises(ngspice.SimulationError, match="bias point 3: white noise into node 2"):
            rn.check_points(weighted, node_psd, gains)
    else:
        rn.check_points(weighted, node_psd, gains)


@pytest.mark.parametrize("point", [0, 14])
def test_weighted_sum_over_its_node_currents_fails(point):
    weighted, node_psd, gains = point_set()
    bound = np.square(np.abs(gains[point]) @ np.sqrt(node_psd[point]))
    weighted[point]["onoise_spectrum"] = bound.copy()
    rn.check_points(weighted, node_psd, gains)
    weighted[point]["onoise_spectrum"][20] = 1.01 * bound[20]
    with pytest.raises(ngspice.SimulationError, match=f"bias point {point}: weighted noise"):
        rn.check_points(weighted, node_psd, gains)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ring_noise_b06.*no waveform file"):
        rn.read_noise(tmp_path, "ring_noise_b06", 1)


# CLOCK TAPS AND STAGE NODES

def test_stage_nodes_and_taps_from_the_netlist():
    ring = rn.ring_devices(RING)
    assert ring["stage_nodes"] == ["sn0", "sp0"]
    assert ring["taps"] == {"ck_mid": "ph0", "ck": "ck_mid"}
    assert rn.tap_roots(ring) == {"ck_mid": "ph0", "ck": "ph0"}
    assert rn.deck_node(ring, "ck_mid") == "xring.ck_mid"
    assert rn.deck_node(ring, "ck") == "ck"


def test_tap_logic_and_transfer_known():
    ring = rn.ring_devices(RING)
    levels = [0.6, 0, 0, 0, 0.1, 0.7, 0.7, 0.7]
    assert rn.tap_logic(ring, levels, 0.7) == {"xring.ck_mid": 0.0, "ck": 0.7}
    levels[0] = 0.1
    assert rn.tap_logic(ring, levels, 0.7) == {"xring.ck_mid": 0.7, "ck": 0.0}
    # an inverter switching at 0.3 V, read at mid-rail where the logic guess is wrong
    sweep = np.linspace(0, 0.7, 8)
    curves = {"ph0": (sweep, {"xring.ck_mid": np.where(sweep < 0.3, 0.7, 0.0), "ck": np.where(sweep < 0.3, 0.0, 0.7)})}
    levels[0] = 0.35
    assert rn.tap_levels(ring, curves, levels) == {"xring.ck_mid": 0.0, "ck": 0.7}


def test_tap_not_driven_from_a_phase_fails():
    ring = rn.ring_devices(RING.replace("Ntck1p ck_mid ph0", "Ntck1p ck_mid ck"))
    with pytest.raises(ngspice.SimulationError, match="loop|not driven"):
        rn.tap_roots(ring)
