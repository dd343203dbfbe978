import math

import numpy as np
import pytest

from benches import blocks
from benches import ngspice
from model import linear
from model import parameters

VDD = 0.7
VOLTS = np.array(blocks.CONTROL_SHARES) * VDD
UNIT = 0.5e-6


# SYNTHETIC MEASUREMENTS

def straight_table(gain=6e9, top=7.0e9, step=0.93):
    """16 straight bands, band 0 fastest, each band's frequency at 0.5 VDD a fixed share of the last."""
    centres = top * step ** np.arange(16)
    return np.array([centre + gain * (VOLTS - 0.5 * VDD) * centre / top for centre in centres])


def pump_reads(scale_up=1.0, scale_dn=1.0, code_error=0.0, leakage=2e-9, x2=2.0, bow=0.0):
    # bow bends the DAC: the current per code grows by this share a code
    reads = {}
    for direction, sign, scale in (("up", 1, scale_up), ("dn", -1, scale_dn)):
        for code in blocks.GRID_CODES + blocks.CHECK_CODES:
            value = sign * scale * UNIT * code * (1 + bow * code)
            if code == 33:
                value *= 1 + code_error
            reads[(code, 0, direction)] = (value, value)
        reads[(blocks.X2_CODE, 1, direction)] = (sign * scale * UNIT * blocks.X2_CODE * x2, 0.0)
    reads[(blocks.LEAKAGE_CODE, 0, "off")] = (0.75 * leakage, 0.25 * leakage)
    return reads


def fitted(table=None, pumps=None):
    table = straight_table() if table is None else table
    pumps = blocks.pump_fit(pump_reads()) if pumps is None else pumps
    spacings = ([1.25e-9] * 4, [1.26e-9, 1.24e-9, 1.25e-9, 1.25e-9])
    return blocks.fit_parameters(VDD, VOLTS, table, pumps, 38e-12, spacings, (9.3e3, 5.5e-12, 0.29e-12), "test")


# RING

def test_straight_band_gives_its_slope_and_lock_voltage():
    table = straight_table()
    params = fitted(table)
    for band in (0, 7, 15):
        slope = 6e9 * table[band][4] / 7.0e9
        assert linear.gain_fit_hz_per_v(params, band) == pytest.approx(slope, rel=1e-9)
        target = table[band][4] + slope * 0.02
        assert linear.lock_voltage_v(params, band, target) == pytest.approx(0.5 * VDD + 0.02, rel=1e-9)


def test_missing_band_fails():
    with pytest.raises(blocks.FitError, match="16 bands"):
        blocks.check_band_table(VOLTS, straight_table()[:15])
    table = straight_table()
    table[4][3] = np.nan
    with pytest.raises(blocks.FitError, match="missing"):
        blocks.check_band_table(VOLTS, table)


def test_non_monotonic_band_fails():
    table = straight_table()
    table[9][5] = table[9][4] * 0.999
    with pytest.raises(blocks.FitError, match="band 9 does not rise"):
        fitted(table)


def test_bands_out_of_order_fail():
    table = straight_table()
    table[[3, 4]] = table[[4, 3]]
    with pytest.raises(blocks.FitError, match="not slower"):
        blocks.check_band_table(VOLTS, table)


def test_cycles_of_a_ramped_ring():
    # a ring whose frequency follows 4 GHz + 5 GHz/V (v - 0.35), with v ramped 0.2 to 0.5 V over 20 ns
    time = np.linspace(0, 20e-9, 400001)
    vctrl = 0.2 + 0.3 * time / 20e-9
    frequency = 4e9 + 5e9 * (vctrl - 0.35)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    wave = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    freqs, levels = blocks.cycle_frequencies(time, wave, vctrl, 0.35)
    assert np.allclose(freqs, 4e9 + 5e9 * (levels - 0.35), rtol=1e-4)
    table = blocks.table_from_cycles(levels, freqs, [0.25, 0.35, 0.45])
    assert np.allclose(table, [3.5e9, 4e9, 4.5e9], rtol=1e-4)


def test_cycles_must_cover_the_table():
    levels = np.linspace(0.22, 0.45, 20)
    with pytest.raises(blocks.FitError, match="cover"):
        blocks.table_from_cycles(levels, 4e9 + 5e9 * levels, [0.21, 0.35, 0.49])


def test_a_ring_that_stops_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ngspice.SimulationError, match="cycles"):
        blocks.cycle_frequencies(time, np.zeros(100), np.full(100, 0.35), 0.35)


def test_garbled_ring_file_fails(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("time v(ph0)\n0 0\n1e-12 0.1\n")
    with pytest.raises(ngspice.SimulationError, match="v\\(vctrl\\)"):
        blocks.read_band_ramp(path, VDD, VOLTS)
    path.write_text("time v(ph0) v(vctrl)\n0 0 0.2\n1e-12 zz 0.2\n")
    with pytest.raises(ngspice.SimulationError, match="non-numeric"):
        blocks.read_band_ramp(path, VDD, VOLTS)
    with pytest.raises(ngspice.SimulationError, match="no waveform"):
        blocks.read_band_ramp(tmp_path / "none.txt", VDD, VOLTS)


# PUMPS

def test_per_code_currents_from_the_grid():
    pumps = blocks.pump_fit(pump_reads(scale_up=1.0, scale_dn=1.02))
    assert pumps["pump1_up_current_a"][45] == pytest.approx(45 * UNIT, rel=1e-12)
    assert pumps["pump2_dn_current_a"][45] == pytest.approx(45 * UNIT * 1.02, rel=1e-12)
    assert pumps["pump1_up_current_a"][0] == 0.0
    assert len(pumps["pump1_up_current_a"]) == parameters.CODES


def test_a_bent_dac_is_followed_between_grid_codes():
    # 0.2% more current a code: exact on the grid, within the chord's sag between, never a bit sum
    pumps = blocks.pump_fit(pump_reads(bow=2e-3))
    assert pumps["pump1_up_current_a"][40] == pytest.approx(40 * UNIT * 1.08, rel=1e-12)
    assert pumps["pump1_up_current_a"][42] == pytest.approx(42 * UNIT * (1 + 2e-3 * 42), rel=1e-3)
    assert pumps["pump1_up_current_a"][42] > 42 * UNIT * (1 + 2e-3 * 42)
    assert pumps["pump2_dn_current_a"][63] == pytest.approx(63 * UNIT * (1 + 2e-3 * 63), rel=1e-12)


def test_x2_ratio_and_leakage():
    pumps = blocks.pump_fit(pump_reads(x2=1.9, leakage=-3e-9))
    assert pumps["pump1_x2_ratio"] == pytest.approx(1.9, rel=1e-12)
    assert pumps["vctrl_leakage_a"] == pytest.approx(-3e-9, rel=1e-12)


def test_code_that_disagrees_with_its_bits_fails():
    blocks.pump_fit(pump_reads(code_error=0.04))
    with pytest.raises(blocks.FitError, match="from the grid"):
        blocks.pump_fit(pump_reads(code_error=0.08))


def test_a_dac_that_falls_at_a_bit_is_kept():
    # the top bit at half its weight: code 32 below code 28, which the model must see
    reads = pump_reads()
    for code in blocks.GRID_CODES + blocks.CHECK_CODES:
        if code >= 32:
            for direction, sign in (("up", 1), ("dn", -1)):
                value = sign * UNIT * (code - 16)
                reads[(code, 0, direction)] = (value, value)
    pumps = blocks.pump_fit(reads)
    assert pumps["pump1_up_current_a"][40] == pytest.approx(24 * UNIT, rel=1e-12)
    assert pumps["pump1_up_current_a"][36] == pytest.approx(20 * UNIT, rel=1e-12)
    assert pumps["pump1_dn_current_a"][24] == pytest.approx(24 * UNIT, rel=1e-12)


def test_swapped_pump_direction_fails():
    reads = pump_reads()
    reads[(8, 0, "dn")] = (-reads[(8, 0, "dn")][0], -reads[(8, 0, "dn")][1])
    with pytest.raises(blocks.FitError, match="wrong sign"):
        blocks.pump_fit(reads)


def test_missing_pump_read_fails():
    reads = pump_reads()
    del reads[(16, 0, "up")]
    with pytest.raises(blocks.FitError, match="missing"):
        blocks.pump_fit(reads)


def write_pump_run(path, segments, currents, hold=0.35, columns="time i1 i2 v(out1) v(out2)", drift=0.0):
    # drift (A/s) is added over the last 4 ns of every segment, as a step that has not settled
    _, ends = blocks.segment_reads(segments)
    times = np.linspace(0, ends[-1], 40001)
    lines = [columns]
    for t in times:
        # a point on a boundary belongs to the segment that ends there
        index = min(max(int(np.ceil((t - blocks.PUMP_START) / blocks.PUMP_DWELL - 1e-9)) - 1, 0), len(segments) - 1)
        current = currents[index] + drift * max(t - (ends[index] - 4e-9), 0.0)
        lines.append(f"{t:.9e} {current:.6e} {-current:.6e} {hold} {hold}")
    path.write_text("\n".join(lines) + "\n")


def test_pump_run_reads_each_segment(tmp_path):
    segments = blocks.pump_runs()["pump_up"]
    currents = [1e-6 * (index + 1) for index in range(len(segments))]
    write_pump_run(tmp_path / "run.txt", segments, currents)
    reads = blocks.read_pump_run(tmp_path / "run.txt", 0.35, VDD, segments)
    for segment, current in zip(segments, currents):
        assert reads[segment] == pytest.approx((current, -current), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_run_still_moving_fails_either_way(tmp_path, sign):
    # On 20 uA the limit is 0.5% and 20 nA, 120 nA between the last two windows, which lie 2 ns
    # apart: 80 A/s moves them by 160 nA and fails, 45 A/s by 90 nA and passes.
    segments = blocks.pump_runs()["pump_dn"]
    write_pump_run(tmp_path / "run.txt", segments, [20e-6] * len(segments), drift=sign * 80.0)
    with pytest.raises(blocks.FitError, match="still moving"):
        blocks.read_pump_run(tmp_path / "run.txt", 0.35, VDD, segments)
    write_pump_run(tmp_path / "run.txt", segments, [20e-6] * len(segments), drift=sign * 45.0)
    blocks.read_pump_run(tmp_path / "run.txt", 0.35, VDD, segments)


def write_leakage_run(path, leakage, cz_f=20e-12, tau=50e-9, offset=0.16, hold=0.35):
    # Cz still charging through R, as at tt: the held source also supplies 0.64 uA of cz dVcz/dt at
    # the read, which moves by more than the settling check allows unless it is taken out
    segments = blocks.pump_runs()["pump_off"]
    _, ends = blocks.segment_reads(segments, blocks.PUMP_LEAK_START)
    lines = ["time i1 i2 v(out1) v(out2) v(xfilter.cz)"]
    for t in np.linspace(0, ends[-1], 20001):
        cz = hold - offset * math.exp(-t / tau)
        charging = cz_f * offset / tau * math.exp(-t / tau)
        lines.append(f"{t:.9e} {0.75 * leakage - charging:.9e} {0.25 * leakage:.9e} {hold} {hold} {cz:.12f}")
    path.write_text("\n".join(lines) + "\n")
    return segments


def leakage_read(path, segments, nominal_f):
    reads = blocks.read_pump_run(path, 0.35, VDD, segments, blocks.PUMP_LEAK_START, nominal_f)
    return sum(reads[segments[0]])


@pytest.mark.parametrize("leakage", [-2e-9, 3e-9])
def test_leakage_read_takes_out_the_current_into_cz(tmp_path, leakage):
    segments = write_leakage_run(tmp_path / "off.txt", leakage)
    assert leakage_read(tmp_path / "off.txt", segments, 20e-12) == pytest.approx(leakage, abs=0.02e-9)


@pytest.mark.parametrize("leakage", [-0.2e-9, 0.3e-9])
def test_leakage_read_fits_cz_above_its_nominal_value(tmp_path, leakage):
    # 0.25% more Cz than nominal, as the preset switches add at tt: taken at its nominal value it
    # would leave 1.6 nA of the charging current in the read
    segments = write_leakage_run(tmp_path / "off.txt", leakage, cz_f=20.05e-12)
    assert leakage_read(tmp_path / "off.txt", segments, 20e-12) == pytest.approx(leakage, abs=0.05e-9)


@pytest.mark.parametrize("nominal", [10e-12, 30e-12])
def test_leakage_read_with_cz_far_off_fails(tmp_path, nominal):
    segments = write_leakage_run(tmp_path / "off.txt", -2e-9)
    with pytest.raises(blocks.FitError, match="Cz charges as 20.000 pF"):
        leakage_read(tmp_path / "off.txt", segments, nominal)


def test_leakage_read_with_cz_settled_keeps_the_nominal_value(tmp_path):
    segments = write_leakage_run(tmp_path / "off.txt", -2e-9, offset=0.0)
    assert leakage_read(tmp_path / "off.txt", segments, 30e-12) == pytest.approx(-2e-9, abs=1e-15)


def test_pump_run_not_held_or_garbled_fails(tmp_path):
    segments = blocks.pump_runs()["pump_dn"]
    write_pump_run(tmp_path / "run.txt", segments, [1e-6] * len(segments), hold=0.42)
    with pytest.raises(ngspice.SimulationError, match="not held"):
        blocks.read_pump_run(tmp_path / "run.txt", 0.35, VDD, segments)
    write_pump_run(tmp_path / "run.txt", segments, [1e-6] * len(segments), columns="time i1 i2 v(out1) v(outx)")
    with pytest.raises(ngspice.SimulationError, match="no column"):
        blocks.read_pump_run(tmp_path / "run.txt", 0.35, VDD, segments)
    write_pump_run(tmp_path / "run.txt", segments[:5], [1e-6] * 5)
    with pytest.raises(ngspice.SimulationError, match="stops"):
        blocks.read_pump_run(tmp_path / "run.txt", 0.35, VDD, segments)


def test_pump_runs_start_at_x2_and_end_at_code_0():
    for direction in ("up", "dn"):
        segments = blocks.pump_runs()[f"pump_{direction}"]
        assert segments[0] == (blocks.X2_CODE, 1, direction)
        codes = [code for code, x2, _ in segments[1:]]
        assert all(x2 == 0 for _, x2, _ in segments[1:])
        assert codes == sorted(blocks.GRID_CODES + blocks.CHECK_CODES, reverse=True)
        assert codes[0] == 63 and codes[-1] == 0


def test_staircase_edges_fall_between_segments():
    segments = [(33, 1, "up"), (63, 0, "up"), (56, 0, "up")]
    edges = blocks.segment_ends(segments)[:-1]
    assert edges == pytest.approx([blocks.PUMP_START + blocks.PUMP_DWELL, blocks.PUMP_START + 2 * blocks.PUMP_DWELL])
    wave = blocks.staircase([1, 0, 1], 0.7, edges)
    points = [float(value) for value in wave[len("PWL("):-1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels == pytest.approx([0, 0.7, 0.7, 0, 0, 0.7])
    assert times[2:] == pytest.approx([edges[0], edges[0] + blocks.PUMP_EDGE, edges[1], edges[1] + blocks.PUMP_EDGE])
    # every read window ends a whole dwell after the edge, so the edge is long past
    starts, _ = blocks.segment_reads(segments)
    assert starts[1] - (edges[0] + blocks.PUMP_EDGE) > 20e-9


# DETECTOR RESET

def pulses(width, period=5e-9, first=1e-9, stop=20e-9, edge=5e-12):
    time = np.arange(0, stop, 1e-12)
    wave = np.zeros_like(time)
    for start in np.arange(first, stop - period / 2, period):
        wave += np.clip((time - start) / edge, 0, 1) * np.clip((start + width + edge - time) / edge, 0, 1)
    return time, 0.7 * wave


def test_reset_delay_is_the_pulse_width():
    time, short = pulses(38e-12)
    _, long = pulses(76e-12)
    data = {"time": time}
    for k in range(4):
        data[f"v(up{k})"] = short
        data[f"v(dn{k})"] = long if k == 2 else short
    # seven of eight at 38 ps and one at 76 ps
    assert blocks.reset_delay_from(data, 0.7) == pytest.approx((7 * 38e-12 + 76e-12) / 8, abs=0.2e-12)


def test_reset_without_pulses_fails():
    time, wave = pulses(38e-12)
    data = {"time": time, **{f"v({side}{k})": wave for side in ("up", "dn") for k in range(4)}}
    data["v(dn3)"] = np.zeros_like(time)
    with pytest.raises(ngspice.SimulationError, match="dn3 has 0 pulses"):
        blocks.reset_delay_from(data, 0.7)
    del data["v(up1)"]
    with pytest.raises(ngspice.SimulationError, match="up1"):
        blocks.reset_delay_from(data, 0.7)


def test_stuck_pulse_is_no_reset():
    time, wave = pulses(1e-9)
    data = {"time": time, **{f"v({side}{k})": wave for side in ("up", "dn") for k in range(4)}}
    with pytest.raises(ngspice.SimulationError, match="no reset"):
        blocks.reset_delay_from(data, 0.7)


# FILTER AND FILE

def test_filter_after_its_scales():
    class Corner:
        netlist = ngspice.ROOT / "spice" / "loop_filter.sp"

        @staticmethod
        def param(key):
            return {"res_scale": 1.2, "cap_scale": 0.8}[key]

    resistance, cz, cp = blocks.filter_values(Corner.netlist.read_text())
    assert blocks.scaled_filter(Corner) == pytest.approx((1.2 * resistance, 0.8 * cz, 0.8 * cp), rel=1e-12)


def test_fitted_file_names_its_generator(tmp_path):
    params = fitted()
    parameters.save(params, tmp_path / "fit.json")
    assert tmp_path.joinpath("fit.json").read_text().splitlines()[0].startswith('{ "generator": "test"')
    again = parameters.load(tmp_path / "fit.json")
    assert again.generator == "test"
    assert again.band_frequencies_hz == params.band_frequencies_hz


def test_pump_runs_integrate_with_gear_after_the_holds_settle():
    segments = blocks.pump_runs()["pump_up"]
    body = blocks.pump_body(0.7, 0.35, segments)
    assert ".option method=gear maxord=2" in body
    assert "maxord=1" not in body
    # first code edge no earlier than the reference holds settle
    starts, _ = blocks.segment_reads(segments)
    assert blocks.PUMP_START >= 100e-9
    assert starts[0] == pytest.approx(blocks.PUMP_START + blocks.PUMP_DWELL - blocks.PUMP_READ)


# PULSE GAIN

DELAYS = np.array(blocks.PULSE_DELAYS)


def pulse_curve(current=20e-6, offset=-0.05e-15, inner=None):
    """Charge per comparison (C) of a pump of current (A); inner (A) is the slope within 20 ps."""
    charges = current * DELAYS + offset
    if inner is not None:
        near = np.abs(DELAYS) <= 20e-12
        charges[near] = inner * DELAYS[near] + offset
        charges[~near] = charges[~near] - np.sign(DELAYS[~near]) * (current - inner) * 20e-12
    return charges


def test_pulse_plan_opens_with_the_gain_windows():
    assert blocks.PULSE_DELAYS[:3] == blocks.PULSE_GAIN_DELAYS == (-20e-12, 0.0, 20e-12)
    assert sorted(blocks.PULSE_DELAYS[3:]) == [-50e-12, -5e-12, 5e-12, 50e-12]


def test_pulse_slope_is_the_current():
    assert blocks.pulse_slope(DELAYS, pulse_curve(20e-6)) == pytest.approx(20e-6, rel=1e-9)
    assert blocks.pulse_slope(DELAYS, pulse_curve(10e-6)) == pytest.approx(10e-6, rel=1e-9)


def test_pulse_slope_is_taken_near_zero():
    # soft near zero: 14 uA within 20 ps, 20 uA beyond
    charges = pulse_curve(20e-6, inner=14e-6)
    assert np.all(np.diff(charges[np.argsort(DELAYS)]) > 0)
    assert blocks.pulse_slope(DELAYS, charges) == pytest.approx(14e-6, rel=1e-9)


def test_pulse_slope_reads_the_gain_windows_alone():
    # the -5 and +5 ps windows read 30 uA, the gain windows 18 uA
    charges = pulse_curve(18e-6)
    for index in (4, 5):
        charges[index] = 30e-6 * DELAYS[index]
    assert np.all(np.diff(charges[np.argsort(DELAYS)]) > 0)
    assert blocks.pulse_slope(DELAYS, charges) == pytest.approx(18e-6, rel=1e-9)
    assert blocks.pulse_slope(DELAYS[:3], charges[:3]) == pytest.approx(18e-6, rel=1e-9)


@pytest.mark.parametrize("order", [[1, 0, 2, 3, 4, 5, 6], [3, 0, 1, 2, 4, 5, 6], [0, 1, 3, 2, 4, 5, 6]])
def test_pulse_plan_in_another_order_fails(order):
    with pytest.raises(blocks.FitError, match="does not open with the gain windows"):
        blocks.pulse_slope(DELAYS[order], pulse_curve()[order])


def test_swapped_pulse_curve_fails():
    with pytest.raises(blocks.FitError, match="does not rise"):
        blocks.pulse_slope(DELAYS, -pulse_curve())


def test_flat_step_in_the_pulse_curve_fails():
    # -5 ps (index 4) reads as much as -20 ps (index 0) beside it on the curve
    charges = pulse_curve()
    charges[4] = charges[0]
    with pytest.raises(blocks.FitError, match="does not rise"):
        blocks.pulse_slope(DELAYS, charges)


@pytest.mark.parametrize("delays, charges, match", [
    (DELAYS[:-1], pulse_curve(), "6 delays against 7"),
    (DELAYS, np.where(DELAYS == 0, np.nan, pulse_curve()), "non-finite"),
    (DELAYS[:2], pulse_curve()[:2], "does not open with the gain windows"),
    (np.array([-50e-12, -40e-12, 30e-12, 40e-12, 50e-12]), 1e-5 * np.arange(5), "does not open"),
])
def test_garbled_pulse_curve_fails(delays, charges, match):
    with pytest.raises(blocks.FitError, match=match):
        blocks.pulse_slope(delays, charges)


def test_pulse_row_ratio_and_curve():
    row = blocks.pulse_row(33, 0, 0.36, DELAYS, pulse_curve(18e-6), 20e-6)
    assert row["ratio"] == pytest.approx(0.9, rel=1e-9)
    assert row["pulse_current_a"] == pytest.approx(18e-6, rel=1e-9)
    assert row["delays_s"] == list(DELAYS) and len(row["charges_c"]) == 7
    assert row["gain_delays_s"] == list(blocks.PULSE_GAIN_DELAYS)
    assert blocks.pulse_gain_field([row]) == [[33, 0, 0.36, pytest.approx(0.9)]]
    with pytest.raises(blocks.FitError, match="DC current"):
        blocks.pulse_row(33, 0, 0.36, DELAYS, pulse_curve(), 0.0)


def test_dc_current_carries_x2():
    pumps = blocks.pump_fit(pump_reads(scale_up=1.1, scale_dn=0.9, x2=2.0))
    assert blocks.dc_pump1_current(pumps, 33, 0) == pytest.approx(33 * UNIT, rel=1e-9)
    assert blocks.dc_pump1_current(pumps, 33, 1) == pytest.approx(2 * 33 * UNIT, rel=1e-9)


def test_pulse_settings_are_distinct_and_checked():
    assert blocks.pulse_settings([(37, 1), (34, 0), (37, 0), (34, 0)]) == [(34, 0), (37, 0), (37, 1)]
    for bad, match in (([(64, 0)], "code"), ([(33, 2)], "x2"), ([33], r"not \(code, x2\)"), ([], "no pulse")):
        with pytest.raises(blocks.FitError, match=match):
            blocks.pulse_settings(bad)


def test_every_edge_in_a_pulse_window_has_its_delay():
    for index, delay in enumerate(blocks.PULSE_DELAYS):
        start, stop = blocks.pulse_window(index)
        edges = [edge for edge in range(200)
                 if start < blocks.PULSE_FIRST_EDGE + edge * blocks.PULSE_COMPARISON < stop]
        assert len(edges) == blocks.PULSE_SLOTS
        # the edge before the window compares at the new delay already
        for edge in [edges[0] - 1] + edges:
            assert blocks.pulse_edge_delay(edge) == delay
    assert blocks.pulse_stop() > blocks.pulse_window(len(blocks.PULSE_DELAYS) - 1)[1]


def test_pulse_windows_skip_the_first_comparisons():
    start, _ = blocks.pulse_window(0)
    assert start > blocks.PULSE_FIRST_EDGE + 7 * blocks.PULSE_COMPARISON
    assert start > blocks.PULSE_ENABLE


def pulse_found(charges, comparisons, hold=0.35, cz_step=0.0, cp_step=0.0, cz=20e-12, cp=1e-12):
    found = {"filter_cz": cz, "filter_cp": cp}
    for index, charge in enumerate(charges):
        found.update({f"charge{index}": charge * comparisons - cz * cz_step - cp * cp_step,
                      f"vctrl_mean{index}": hold, f"vctrl_start{index}": hold, f"vctrl_stop{index}": hold + cp_step,
                      f"cz_start{index}": hold, f"cz_stop{index}": hold + cz_step})
    return found


@pytest.mark.parametrize("comparisons", [4, 2])
def test_pulse_charges_add_the_filter_and_divide_by_comparisons(comparisons):
    charges = pulse_curve()
    found = pulse_found(charges, comparisons, cz_step=1e-6, cp_step=-2e-6)
    np.testing.assert_allclose(blocks.pulse_charges(found, 0.35, 0.7, comparisons), charges, rtol=0, atol=1e-24)


def test_pulse_charges_fail_without_a_measure_or_off_hold():
    found = pulse_found(pulse_curve(), 4)
    del found["cz_stop3"]
    with pytest.raises(ngspice.SimulationError, match="cz_stop3"):
        blocks.pulse_charges(found, 0.35, 0.7, 4)
    found = pulse_found(pulse_curve(), 4, hold=0.40)
    with pytest.raises(ngspice.SimulationError, match="not held"):
        blocks.pulse_charges(found, 0.35, 0.7, 4)


def test_pulse_deck_enables_by_mode():
    state = {"pb0": 0.3}
    double = blocks.pulse_body(0.7, 0.35, 33, 0, state)
    conventional = blocks.pulse_body(0.7, 0.35, 33, 1, state)
    assert "Xpfd90 r90 v90 pfd_en " in double and "Xpfd270 r270 v270 pfd_en " in double
    assert "Xpfd0 r0 v0 pfd_en " in conventional and "Xpfd180 r180 v180 pfd_en " in conventional
    assert "Xpfd90 r90 v90 pfd_off " in conventional and "Xpfd270 r270 v270 pfd_off " in conventional
    assert "Vpump_x2 pump_x2_src 0 0.70000" in conventional and "Vpump2_en pump2_en_src 0 0.00000" in conventional
    assert "Vpump_x2 pump_x2_src 0 0.00000" in double and "Vpump2_en pump2_en_src 0 0.70000" in double
    # code 33 is bits 0 and 5
    assert "Vcode0 code0_src 0 0.70000" in double and "Vcode1 code1_src 0 0.00000" in double
    assert "Vcode5 code5_src 0 0.70000" in double


def test_pulse_start_up_must_settle():
    nodes = ["pb0", "pb1"] + [f"{pump}.{node}" for pump in ("xpump1", "xpump2")
                              for node in ("gp", "gn", "pcas", "ncas", "rd_up", "rd_dn", "dump")] + ["xpump1.float"]
    found = {}
    for segment in range(2):
        for node in nodes:
            found[blocks.pulse_probe(node, segment, "end")] = 0.3
            found[blocks.pulse_probe(node, segment, "check")] = 0.3
    found[blocks.pulse_probe("xpump1.float", 1, "check")] = 0.2
    states = blocks.pulse_settled_states(found, nodes, 2)
    assert len(states) == 2 and states[1]["xpump1.float"] == 0.3
    found[blocks.pulse_probe("xpump2.gn", 1, "check")] = 0.3005
    with pytest.raises(ngspice.SimulationError, match="segment 1 not settled: xpump2.gn"):
        blocks.pulse_settled_states(found, nodes, 2)
    with pytest.raises(ngspice.SimulationError, match="no node pb1"):
        blocks.pulse_settled_states(found, [node for node in nodes if node != "pb1"], 2)


SHORT_DELAYS = (-20e-12, 0.0, 20e-12)


def test_a_shorter_pulse_plan_keeps_its_own_delays_and_ends_sooner():
    for index, delay in enumerate(SHORT_DELAYS):
        start, stop = blocks.pulse_window(index)
        edges = [edge for edge in range(200) if start < blocks.PULSE_FIRST_EDGE + edge * blocks.PULSE_COMPARISON < stop]
        assert [blocks.pulse_edge_delay(edge, SHORT_DELAYS) for edge in [edges[0] - 1] + edges] == [delay] * 5
    assert blocks.pulse_stop(SHORT_DELAYS) < blocks.pulse_stop()
    assert "meas tran charge2 " in blocks.pulse_control(4e-12, SHORT_DELAYS)
    assert "charge3" not in blocks.pulse_control(4e-12, SHORT_DELAYS)


def test_a_shorter_pulse_plan_reads_three_windows_and_misses_a_fourth():
    charges = [-0.5e-15, 0.0, 0.5e-15]
    found = pulse_found(charges, 4)
    np.testing.assert_allclose(blocks.pulse_charges(found, 0.35, 0.7, 4, SHORT_DELAYS), charges, rtol=0, atol=1e-24)
    del found["charge2"]
    with pytest.raises(ngspice.SimulationError, match="charge2"):
        blocks.pulse_charges(found, 0.35, 0.7, 4, SHORT_DELAYS)


@pytest.mark.parametrize("delays", [(-50e-12, 0.0, 50e-12), (0.0, -20e-12, 20e-12), (-20e-12, 0.0)])
def test_a_pulse_plan_that_does_not_open_with_the_gain_windows_is_refused(delays):
    with pytest.raises(blocks.FitError, match="gain windows"):
        blocks.pulse_gain(None, 0.35, [(33, 0)], delays=delays)


def test_the_gain_windows_of_both_plans_are_the_same_run():
    # same edges up to the end of the last gain window
    short, whole = blocks.PULSE_GAIN_DELAYS, blocks.PULSE_DELAYS
    last = blocks.pulse_window(len(short) - 1)[1]
    for edge in range(200):
        if blocks.PULSE_FIRST_EDGE + edge * blocks.PULSE_COMPARISON < last:
            assert blocks.pulse_edge_delay(edge, short) == blocks.pulse_edge_delay(edge, whole)


def test_pulse_sense_source_takes_pump_1_alone():
    state = {"pb0": 0.3}
    plain = blocks.pulse_body(0.7, 0.35, 33, 0, state)
    sensed = blocks.pulse_body(0.7, 0.35, 33, 0, state, sense=True)
    assert "Vsense1" not in plain and " out1 " not in plain
    assert "Vsense1 out1 vctrl 0" in sensed
    assert " pb3 out1 vdd 0 charge_pump" in sensed and "Xpump2 up2 dn2 0 " in sensed
    assert "v(out1)=0.35000" in sensed


def test_pulse_held_nodes_leave_out_the_driven_nets():
    netlist = "\n".join((ngspice.ROOT / "spice" / f"{cell}.sp").read_text() for cell in blocks.PULSE_CELLS)
    for sense in (False, True):
        nodes = blocks.pulse_held_nodes(netlist, sense)
        for instance in ("xpfd0", "xpfd270", "xlogic", "xpump1", "xpump2", "xbias", "xfilter"):
            assert any(node.startswith(instance + ".") for node in nodes)
        assert {"xpump1.gp", "xpump2.gn", "xfilter.cz", "up0", "dn270", "up1", "dn2", "pb0", "overlap"} <= set(nodes)
        assert not {"vctrl", "out1", "vdd", "0", "r0", "v90", "pfd_en", "code0", "pump_x2"} & set(nodes)
        assert len(nodes) == len(set(nodes))


def test_pulse_start_up_with_one_hold_keeps_it_steady():
    deck = blocks.pulse_startup_body(0.7, [0.35, 0.35], [(33, 0), (33, 1)])
    assert "Vhold vctrl 0 0.35000" in deck and "Vhold vctrl 0 PWL" not in deck
    assert ".ic v(xfilter.cz)=0.35000" in deck


def test_conventional_mode_reads_the_gain_windows_alone(monkeypatch):
    plans = {}

    def run(ctx, name, hold_v, code, x2, state, delays):
        plans[x2] = tuple(delays)
        return [18e-6 * delay for delay in delays]

    monkeypatch.setattr(blocks, "pulse_states", lambda ctx, holds, settings: [{}] * len(settings))
    monkeypatch.setattr(blocks, "pulse_run", run)
    pumps = {"pump1_up_current_a": [20e-6] * 64, "pump1_dn_current_a": [20e-6] * 64, "pump1_x2_ratio": 2.0}
    rows = blocks.pulse_gain(None, 0.35, [(27, 1), (27, 0)], pumps)
    assert plans == {0: blocks.PULSE_DELAYS, 1: blocks.PULSE_GAIN_DELAYS}
    assert [(row["x2"], len(row["charges_c"])) for row in rows] == [(0, 7), (1, 3)]
    assert rows[0]["ratio"] == pytest.approx(0.9) and rows[1]["ratio"] == pytest.approx(0.45)


def test_pulse_start_up_segments_settle_longer_after_a_hold_step():
    assert list(blocks.pulse_segment_ends([0.35, 0.35])) == pytest.approx([200e-9, 300e-9])
    assert list(blocks.pulse_segment_ends([0.35, 0.5, 0.5])) == pytest.approx([200e-9, 400e-9, 500e-9])
    control = blocks.pulse_startup_control(["pb0"], [0.35, 0.5], 200e-12)
    assert control.startswith("tran 2.000e-10 4.000000e-07 ")
    assert "meas tran check1_pb0 find v(pb0) at=3.600000e-07" in control


def test_pulse_start_up_at_ff_takes_its_own_first_segment():
    first = blocks.PULSE_STARTUP_FIRST["ff"]
    assert first < blocks.PULSE_STARTUP_FIRST["ss"]
    assert list(blocks.pulse_segment_ends([0.35, 0.5, 0.5], first)) == pytest.approx(
        [first, 2 * first, 2 * first + 100e-9])
    control = blocks.pulse_startup_control(["pb0"], [0.35, 0.5], 100e-12, first)
    assert control.startswith(f"tran 1.000e-10 {2 * first:.6e} ")


def start_up_context(process):
    import pathlib
    import types
    netlist = pathlib.Path(__file__).resolve().parent.parent / "spice" / "charge_pump.sp"
    return types.SimpleNamespace(corner={"process": process}, vdd=0.7, netlist=netlist)


def test_stalled_pulse_start_up_runs_again_at_the_fallback_step(monkeypatch):
    steps = []

    def run(ctx, name, body, control):
        steps.append((name, control.split()[1]))
        if len(steps) == 1:
            raise ngspice.SimulationError("ngspice reported 'doAnalyses: TRAN:  Timestep too small'")
        raise ngspice.SimulationError("stop here")

    monkeypatch.setattr(blocks, "pulse_held_nodes", lambda netlist, sense=False: ["pb0"])
    monkeypatch.setattr(blocks.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="stop here"):
        blocks.pulse_states(start_up_context("ss"), [0.35], [(27, 0)])
    assert steps == [("pulse_startup", "2.000e-10"), ("pulse_startup_fallback", "5.000e-11")]


def test_pulse_start_up_stops_on_other_failures_and_at_the_fallback_step(monkeypatch):
    calls = []

    def run(ctx, name, body, control):
        calls.append(name)
        raise ngspice.SimulationError(message)

    monkeypatch.setattr(blocks, "pulse_held_nodes", lambda netlist, sense=False: ["pb0"])
    monkeypatch.setattr(blocks.ngspice, "run", run)
    message = "ngspice exit 1"
    with pytest.raises(ngspice.SimulationError, match="exit 1"):
        blocks.pulse_states(start_up_context("tt"), [0.35], [(27, 0)])
    message = "Timestep too small"
    with pytest.raises(ngspice.SimulationError, match="too small"):
        blocks.pulse_states(start_up_context("ff"), [0.35], [(27, 0)])
    assert calls == ["pulse_startup", "pulse_startup", "pulse_startup_fallback"]
