import math

import numpy as np
import pytest

from benches import loop_noise

CARRIER = 4.8e9
LOW, HIGH = loop_noise.BAND


def typical_loop(**changes):
    # about the tt lock point at N = 12: 9 uA pumps, 7 GHz/V, the first-cut filter
    values = loop_noise.loop_values(2 * 9e-6 / (2 * math.pi), 7e9, 12, 9.3e3, 5.5e-12, 0.29e-12)
    values.update(changes)
    return values


def synthetic_ring(level_at_1mhz=-80.0, corner_hz=1e6):
    # development stand-in for the ring: 20 dB a decade with a flicker corner, never a product figure
    offsets = np.logspace(3, 10, 141)
    level = level_at_1mhz - 20 * np.log10(offsets / 1e6) + 10 * np.log10(1 + corner_hz / offsets)
    return {"kind": "ring", "offsets_hz": offsets, "density": level}


def output_white(sigma_s, rate_hz=CARRIER):
    offsets, density = loop_noise.white_jitter(sigma_s, rate_hz)
    return {"kind": "output_time", "offsets_hz": offsets, "density": density}


# INTEGRATION

def test_flat_phase_noise_integrates_to_closed_form():
    frequencies = loop_noise.grid()
    level = -120.0
    phase = loop_noise.phase_density(np.full(frequencies.size, level))
    expected = math.sqrt(2 * 10 ** (level / 10) * (HIGH - LOW)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(0.6629e-12, rel=1e-3)
    assert loop_noise.rms_jitter_s(frequencies, phase, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_integrates_to_closed_form():
    frequencies = np.logspace(5, math.log10(2e8), 7)     # few points: the segments are exact power laws
    phase = 1e-8 * (1e6 / frequencies) ** 2
    expected = 1e-8 * 1e12 * (1 / LOW - 1 / HIGH)
    assert loop_noise.integrate(frequencies, phase) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_segment_takes_the_log():
    frequencies = np.array([1e5, 1e6, 1e7])
    assert loop_noise.integrate(frequencies, 1.0 / frequencies) == pytest.approx(math.log(100), rel=1e-9)


def test_single_sideband_is_half_the_phase_density():
    assert loop_noise.phase_density(-100.0) == pytest.approx(2e-10)
    assert loop_noise.l_dbc(2e-10) == pytest.approx(-100.0)


def test_white_edge_jitter_density():
    # 100 fs a comparison at 800 MHz: 2 sigma^2 / rate, one-sided
    offsets, density = loop_noise.white_jitter(100e-15, 800e6)
    assert density[0] == pytest.approx(2 * 1e-26 / 800e6)
    assert offsets[-1] == pytest.approx(400e6)
    with pytest.raises(ValueError):
        loop_noise.white_jitter(100e-15, 100e6)          # edges too slow to reach 200 MHz


def test_white_output_jitter_through_the_estimate():
    result = loop_noise.jitter_estimate({"out": output_white(100e-15)}, typical_loop())
    assert result["by_source_ps"]["out"] == pytest.approx(0.1 * math.sqrt(2 * (HIGH - LOW) / CARRIER), rel=1e-6)


# CLOSED LOOP

def test_ring_noise_passes_above_the_bandwidth_and_is_suppressed_below():
    values = typical_loop()
    far_above, far_below = loop_noise.transfer("ring", values, np.array([2e9, 10e3]))
    assert far_above == pytest.approx(1.0, abs=0.02)
    assert far_below < 1e-4


def test_reference_noise_is_multiplied_by_n_squared_below_the_bandwidth():
    values = typical_loop()
    reference_phase = (2 * math.pi * values["reference_hz"]) ** 2     # s^2 to rad^2 of the reference
    low, high = loop_noise.transfer("reference_time", values, np.array([1e3, 5e9])) / reference_phase
    assert low == pytest.approx(144.0, rel=1e-3)
    assert high < 1.0


def test_pump_noise_is_scaled_by_n_over_kd_below_the_bandwidth():
    values = typical_loop()
    low = loop_noise.transfer("pump_current", values, np.array([1e3]))[0]
    assert low == pytest.approx((12 / values["detector_gain_a_per_rad"]) ** 2, rel=1e-3)


def test_control_voltage_follows_the_oscillator_above_the_bandwidth():
    values = typical_loop()
    above = loop_noise.transfer("control_voltage", values, np.array([2e9]))[0]
    assert above == pytest.approx((7e9 / 2e9) ** 2, rel=0.03)
    below = loop_noise.transfer("control_voltage", values, np.array([1e3]))[0]
    assert below < (7e9 / 1e3) ** 2 * 1e-4


def test_pump_and_control_voltage_agree_through_the_filter():
    # a current i into the filter is a voltage i Z at vctrl
    values = typical_loop()
    frequencies = np.array([1e5, 3e6, 3e7, 1e8])
    impedance = np.abs(loop_noise.linear.filter_impedance_ohm(frequencies, 9.3e3, 5.5e-12, 0.29e-12)) ** 2
    assert np.allclose(loop_noise.transfer("pump_current", values, frequencies),
                       impedance * loop_noise.transfer("control_voltage", values, frequencies), rtol=1e-9)


def test_synthetic_ring_in_a_14_mhz_loop():
    result = loop_noise.jitter_estimate({"ring": synthetic_ring()}, typical_loop())
    assert 0.1 < result["rj_ps"] < 3.0
    assert result["l_dbc_hz_by_source"]["ring"].size == result["offsets_hz"].size


# TOTALS

@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_root_sum_of_squares_and_largest_in_both_orders(order):
    sigmas = {"small": 30e-15, "large": 40e-15}
    sources = {name: output_white(sigmas[name]) for name in order}
    result = loop_noise.jitter_estimate(sources, typical_loop())
    scale = math.sqrt(2 * (HIGH - LOW) / CARRIER)
    assert result["by_source_ps"]["small"] == pytest.approx(0.030 * scale, rel=1e-6)
    assert result["by_source_ps"]["large"] == pytest.approx(0.040 * scale, rel=1e-6)
    assert result["rj_ps"] == pytest.approx(0.050 * scale, rel=1e-6)
    assert result["largest_source"] == "large"
    total = 10 ** (result["l_dbc_hz_total"] / 10)
    parts = sum(10 ** (level / 10) for level in result["l_dbc_hz_by_source"].values())
    assert np.allclose(total, parts)


def test_averaged_pump_noise_weights_by_the_reset_share():
    on, off = np.array([16e-24, 16e-24]), np.array([1e-26, 1e-26])
    assert np.allclose(loop_noise.averaged_pump_noise(on, off, 0.03), 0.03 * 16e-24 + 0.97 * 1e-26)
    for share in (0.0, 1.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            loop_noise.averaged_pump_noise(on, off, share)
    with pytest.raises(ValueError):
        loop_noise.averaged_pump_noise(on, -off, 0.03)


def test_static_error_adds_one_pump_for_its_share():
    on, off, one = np.full(3, 16e-24), np.full(3, 1e-26), np.full(3, 8e-24)
    averaged = loop_noise.averaged_pump_noise(on, off, 0.03, one, 0.06)
    assert np.allclose(averaged, 0.03 * 16e-24 + 0.06 * 8e-24 + 0.91 * 1e-26)
    with pytest.raises(ValueError):
        loop_noise.averaged_pump_noise(on, off, 0.03, one, 0.98)
    with pytest.raises(ValueError):
        loop_noise.averaged_pump_noise(on, off, 0.03, one[:2], 0.06)


def test_clock_sources_add_variances_and_count_the_quad_divider_twice():
    rows = [{"block": block, "sigma_s": sigma} for block, sigma in
            [("ref_buffer", 30e-15), ("ref_buffer", 40e-15), ("quad_divider", 50e-15), ("pfd", 60e-15),
             ("feedback_divider", 70e-15), ("out_buffer", 80e-15)]]
    sources, per_block = loop_noise.clock_sources(rows)
    assert per_block["ref_buffer"] == pytest.approx(50e-15)
    assert per_block["quad_divider"] == pytest.approx(50e-15 * math.sqrt(2))
    assert sources["out_buffer"]["kind"] == "output_time"
    assert sources["pfd"]["kind"] == "reference_time"
    assert sources["pfd"]["density"][0] == pytest.approx(2 * (60e-15) ** 2 * loop_noise.COMPARISON_S)
    with pytest.raises(ValueError):
        loop_noise.clock_sources(rows[:-1])


# CLOCK PATH MEASURES

def ramp_data(edges, stop=4e-9, step=1e-12, vdd=0.7, transition=20e-12):
    """Waveforms from {node: [(time, 'rise' or 'fall'), ...]}, each edge a linear ramp centred on its time."""
    time = np.arange(0.0, stop, step)
    data = {"time": time}
    for node, events in edges.items():
        wave = np.full(time.size, 0.0 if events[0][1] == "rise" else vdd)
        for at, edge in events:
            share = np.clip((time - at) / transition + 0.5, 0, 1)
            wave = np.where(time >= at - transition / 2, vdd * (share if edge == "rise" else 1 - share), wave)
        data[f"v({node})"] = wave
    return data


def test_chain_instants_walk_from_launch_to_anchor():
    data = ramp_data({"in": [(1.0e-9, "rise"), (2.0e-9, "fall")], "mid": [(1.2e-9, "fall")],
                      "out": [(1.5e-9, "rise")]}, stop=3e-9)
    chain = (("in", "rise"), ("out", "rise"), [("block", "mid", "fall"), ("block", "out", "rise")])
    assert loop_noise.chain_instants(data, chain, 0.7, settled=0.5e-9) == pytest.approx([1.2e-9, 1.5e-9], abs=1e-13)
    swapped = (("in", "rise"), ("out", "rise"), [("block", "mid", "rise"), ("block", "out", "rise")])
    with pytest.raises(loop_noise.ngspice.SimulationError):
        loop_noise.chain_instants(data, swapped, 0.7, settled=0.5e-9)
    with pytest.raises(loop_noise.ngspice.SimulationError):
        loop_noise.chain_instants(data, chain, 0.7, settled=2e-9)


def test_slew_at_a_crossing():
    data = ramp_data({"node": [(1e-9, "rise")]}, transition=20e-12)
    assert loop_noise.slew_at(data, "node", 1e-9) == pytest.approx(0.7 / 20e-12, rel=1e-6)


def test_reset_share_of_a_known_overlap():
    period = loop_noise.COMPARISON_S
    # samples a quarter step off every edge, so each pulse holds a whole number of them
    time = np.arange(0.25e-12, 6e-9, 0.5e-12)
    phase = np.mod(time, period)
    data = {"time": time, "v(up1)": np.where(phase < 30e-12, 0.7, 0.0), "v(dn1)": np.where(phase < 20e-12, 0.7, 0.0)}
    assert loop_noise.reset_share(data, 0.7, 1e-9, 1e-9 + 4 * period) == pytest.approx(20e-12 / period, rel=0.01)
    data["v(dn1)"] = np.where((phase > 100e-12) & (phase < 120e-12), 0.7, 0.0)
    with pytest.raises(ValueError):
        loop_noise.reset_share(data, 0.7, 1e-9, 1e-9 + 4 * period)


def test_stage_holds_the_driver_and_its_gate_loads():
    text = "\n".join([
        "Nm1 a in vdd vdd pmos_lvt l=20n nfin=2",
        "Nm2 a in vss vss nmos_lvt l=20n nfin=2",
        "Nm3 b a s vss nmos_lvt l=20n nfin=2",
        "Nm4 s c vss vss nmos_lvt l=20n nfin=2",
        "Nm5 d b vss vss nmos_lvt l=20n nfin=2",
        "Cw1 b vss 1f",
    ])
    devices = loop_noise.flatten(text, "")
    nets, chosen = loop_noise.stage(devices, "b")
    assert nets == {"b", "s"}
    assert [device[1][0] for device in chosen] == ["b", "s", "d", "b"]
    nets, chosen = loop_noise.stage(devices, "a")
    assert nets == {"a"} and len(chosen) == 3


def test_flatten_names_inner_nets_by_instance():
    netlist = ".subckt inv in out vdd vss\nNm1 out in mid vdd pmos_lvt l=20n nfin=2\nCw1 mid vss 1f\n.ends inv\n"
    devices = loop_noise.flatten("Xone a b vdd vss inv", netlist)
    assert devices[0][1] == ["b", "a", "xone.mid", "vdd"]
    assert devices[1][1] == ["xone.mid", "vss"]


def test_filter_expected_is_4ktr_at_low_offsets():
    kt = 1.380649e-23 * 300.15
    level = loop_noise.filter_expected([1e3], 9.3e3, 5.5e-12, 0.29e-12, 27.0)[0]
    assert level == pytest.approx(4 * kt * 9.3e3 * (5.5 / 5.79) ** 2, rel=1e-4)


def test_read_noise_squares_the_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n")
    frequency, density = loop_noise.read_noise(path)
    assert np.allclose(density, [4e-18, 1e-18])
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 0\n")
    with pytest.raises(loop_noise.ngspice.SimulationError):
        loop_noise.read_noise(path)
    path.write_text("frequency inoise_spectrum\n1e3 2e-9\n1e4 1e-9\n")
    with pytest.raises(loop_noise.ngspice.SimulationError):
        loop_noise.read_noise(tmp_path / "missing.txt")
    with pytest.raises(loop_noise.ngspice.SimulationError):
        loop_noise.read_noise(path)


# GARBLED INPUT

def garbled_sources():
    offsets = np.array([1e4, 1e6, 1e9])
    good = np.array([1e-24, 1e-24, 1e-24])
    return {
        "nan": (offsets, np.array([1e-24, np.nan, 1e-24])),
        "negative": (offsets, np.array([1e-24, -1e-24, 1e-24])),
        "zero": (offsets, np.array([1e-24, 0.0, 1e-24])),
        "not increasing": (np.array([1e4, 1e9, 1e6]), good),
        "repeated": (np.array([1e4, 1e6, 1e6]), good),
        "empty": (np.array([]), np.array([])),
        "short": (np.array([1e6, 1e9]), good[:2]),
        "lengths": (offsets, good[:2]),
    }


@pytest.mark.parametrize("case", sorted(garbled_sources()))
def test_garbled_source_fails(case):
    offsets, density = garbled_sources()[case]
    source = {"kind": "pump_current", "offsets_hz": offsets, "density": density}
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({"pumps": source}, typical_loop())


def test_ring_with_nan_fails():
    ring = synthetic_ring()
    ring["density"][10] = np.nan
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({"ring": ring}, typical_loop())


def test_no_source_unknown_kind_or_missing_field_fails():
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({}, typical_loop())
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({"x": {**output_white(1e-13), "kind": "voltage"}}, typical_loop())
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({"x": {"kind": "output_time", "offsets_hz": [1e5, 1e9]}}, typical_loop())


@pytest.mark.parametrize("key,value", [("detector_gain_a_per_rad", 0.0), ("kvco_hz_per_v", -7e9),
                                       ("divide_ratio", float("nan")), ("delay_s", -1e-12)])
def test_garbled_loop_fails(key, value):
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({"out": output_white(1e-13)}, typical_loop(**{key: value}))
    values = typical_loop()
    del values[key]
    with pytest.raises(ValueError):
        loop_noise.jitter_estimate({"out": output_white(1e-13)}, values)


def test_ring_file_must_hold_both_arrays(tmp_path):
    path = tmp_path / "ring.json"
    path.write_text('{"offsets_hz": [1e3, 1e9]}')
    with pytest.raises(ValueError):
        loop_noise.ring_file(path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        loop_noise.ring_file(path)
    with pytest.raises(ValueError):
        loop_noise.ring_file(tmp_path / "missing.json")


def test_plot_needs_a_whole_result(tmp_path):
    from benches import plot_phase_noise
    path = tmp_path / "loop_noise.json"
    path.write_text('{"corner": "tt", "offsets_hz": [1e5, 2e8]}')
    with pytest.raises(ValueError):
        plot_phase_noise.load(path)
    with pytest.raises(ValueError):
        plot_phase_noise.load(tmp_path / "missing.json")


def test_flatten_joins_continued_lines():
    netlist = ".subckt inv in out vdd vss\nNm1 out in vdd vdd\n+ pmos_lvt l=20n nfin=2\n.ends inv\n"
    devices = loop_noise.flatten("Xone a b vdd vss inv", netlist)
    assert devices == [("N", ["b", "a", "vdd", "vdd"], ["pmos_lvt", "l=20n", "nfin=2"])]


@pytest.mark.parametrize("farads", [1e-15, 2e-15])
def test_node_noise_of_an_rc_is_kt_over_c(tmp_path, farads):
    # R to a held net and C to ground at the node: kT/C in all, nearly all of it above 100 kHz
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param wire_cap=0.15f\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n")
    corner = {"name": "test", "vdd": 0.7, "params": {}}
    ctx = loop_noise.ngspice.Context(corner, header, netlist, tmp_path / "run")
    devices = [("R", ["node", "held"], ["1k"]), ("C", ["node", "vss"], [f"{farads:g}"])]
    data = {"time": np.array([0.0, 1e-9]), "v(held)": np.array([0.2, 0.2])}
    sigma = loop_noise.node_jitter(ctx, "rc", devices, data, 0.5e-9, "node")
    assert sigma == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / farads), rel=0.02)


@pytest.mark.parametrize("code,expected", [(18, 18), (24, 24)])
def test_estimate_takes_the_given_code(monkeypatch, code, expected):
    taken = []

    def sources(ctx, pump_code, vctrl, static_error_s):
        taken.append(pump_code)
        pump = {"kind": "pump_current", "offsets_hz": [1e3, 1e10], "density": [1e-24, 1e-24]}
        resistor = {"kind": "control_voltage", "offsets_hz": [1e3, 1e10], "density": [1e-16, 1e-16]}
        return {"pumps": pump, "filter_r": resistor}, {"pump_up_current_a": 9e-6, "pump_dn_current_a": 9e-6}

    monkeypatch.setattr(loop_noise, "noise_sources", sources)
    monkeypatch.setattr(loop_noise, "bench_loop", lambda ctx, kvco, icp: typical_loop(kvco_hz_per_v=kvco))
    ctx = type("Context", (), {"name": "tt", "corner": {"temp": 27}})()
    result = loop_noise.estimate(ctx, 0.35, 6.5e9, code, None)
    assert taken == [expected] and result["pump_code"] == expected


# PUMP NOISE DECKS

class PumpContext:
    vdd = 0.7


@pytest.mark.parametrize("state,up,dn", [("both_on", 1, 1), ("both_off", 0, 0), ("up_on", 1, 0), ("dn_on", 0, 1)])
def test_pump_deck_sets_pump1_switches_by_state(state, up, dn):
    levels = {"vctrl": 0.35, "xcp1.gp": 0.45}
    body = loop_noise.pump_body(PumpContext(), 33, 0.35, state, levels)
    assert f"Vup1 up1_src 0 {0.7 * up:.5f}" in body
    assert f"Vdn1 dn1_src 0 {0.7 * dn:.5f}" in body
    assert "Vup2 up2_src 0 0.00000" in body and "Vdn2 dn2_src 0 0.00000" in body
    assert ".nodeset v(vctrl)=0.350000000 v(xcp1.gp)=0.450000000" in body
    assert "rshunt" not in body
    shunted = loop_noise.pump_body(PumpContext(), 33, 0.35, state, levels, 1e11)
    assert "rshunt=1e+11" in shunted
    start = loop_noise.pump_body(PumpContext(), 33, 0.35, state)
    assert ".nodeset" not in start and "rshunt" not in start and "PWL(" in start


def test_pump_deck_unknown_state_fails():
    with pytest.raises(KeyError):
        loop_noise.pump_body(PumpContext(), 33, 0.35, "up_only")


def test_shunt_check_passes_a_match_and_fails_either_way():
    loop_noise.check_shunt("up_on", 30e-6, 30e-6 * (1 + 0.5e-4))
    for plain in (30e-6 * (1 + 2e-4), 30e-6 * (1 - 2e-4)):
        with pytest.raises(loop_noise.ngspice.SimulationError, match="noise run"):
            loop_noise.check_shunt("up_on", 30e-6, plain)
    # leakage of the off state is judged against 0.1 uA, so 0.3 pA apart passes and 30 pA fails
    loop_noise.check_shunt("both_off", -9.36e-11, -9.39e-11)
    with pytest.raises(loop_noise.ngspice.SimulationError, match="noise run"):
        loop_noise.check_shunt("both_off", -9.36e-11, -3.9e-11)


def fake_states(monkeypatch, currents, lengths=None):
    def state_noise(ctx, code, vctrl, state):
        size = (lengths or {}).get(state, 5)
        frequency = np.logspace(3, 10, size)
        level = {"both_on": 4e-23, "both_off": 1e-26, "up_on": 9e-23, "dn_on": 7e-23}[state]
        return frequency, np.full(size, level), currents[state]
    monkeypatch.setattr(loop_noise, "pump_state_noise", state_noise)


def test_pump_noise_takes_up_and_dn_from_their_own_states(monkeypatch):
    fake_states(monkeypatch, {"both_on": 1e-9, "both_off": -1e-10, "up_on": 30e-6, "dn_on": -28e-6})
    result = loop_noise.pump_noise(None, 33, 0.35, 0.03, 0.0)
    assert result["up_current_a"] == pytest.approx(30e-6) and result["dn_current_a"] == pytest.approx(28e-6)
    assert np.allclose(result["density"], 0.03 * 4e-23 + 0.97 * 1e-26)
    # V lagging keeps UP on for its share: 62.5 ps is 5% of the 1.25 ns comparison
    lagging = loop_noise.pump_noise(None, 33, 0.35, 0.03, 62.5e-12)
    assert np.allclose(lagging["density"], 0.03 * 4e-23 + 0.05 * 9e-23 + 0.92 * 1e-26)
    leading = loop_noise.pump_noise(None, 33, 0.35, 0.03, -62.5e-12)
    assert np.allclose(leading["density"], 0.03 * 4e-23 + 0.05 * 7e-23 + 0.92 * 1e-26)


def test_pump_noise_with_swapped_currents_or_sweeps_fails(monkeypatch):
    fake_states(monkeypatch, {"both_on": 1e-9, "both_off": -1e-10, "up_on": -28e-6, "dn_on": 30e-6})
    with pytest.raises(loop_noise.ngspice.SimulationError, match="wrong sign"):
        loop_noise.pump_noise(None, 33, 0.35, 0.03, 0.0)
    fake_states(monkeypatch, {"both_on": 1e-9, "both_off": -1e-10, "up_on": 30e-6, "dn_on": -28e-6}, {"dn_on": 6})
    with pytest.raises(loop_noise.ngspice.SimulationError, match="sweeps differ"):
        loop_noise.pump_noise(None, 33, 0.35, 0.03, 0.0)


def test_levels_missing_a_node_fail(tmp_path):
    (tmp_path / "levels.dat").write_text("time v(vctrl) v(xcp1.gp)\n0 0.35 0.45\n1e-9 0.35 0.46\n")
    assert loop_noise.read_levels(tmp_path / "levels.dat", ["vctrl", "xcp1.gp"]) == {"vctrl": 0.35, "xcp1.gp": 0.46}
    with pytest.raises(loop_noise.ngspice.SimulationError, match="xcp1.gn"):
        loop_noise.read_levels(tmp_path / "levels.dat", ["vctrl", "xcp1.gn"])


class ShuntContext:
    vdd = 0.7

    def __init__(self, workdir):
        self.workdir = workdir


def fake_operating_point(fail_above):
    """ngspice.run stand-in: the operating point fails with a shunt above fail_above Ohm."""
    tried = []

    def run(ctx, name, body, control):
        shunt = float(body.split("rshunt=")[1].split()[0])
        tried.append(shunt)
        if shunt > fail_above:
            raise loop_noise.ngspice.SimulationError("Transient op failed, timestep too small")
        (ctx.workdir / f"{name}.dat").write_text("v(vctrl) v(xcp1.gp)\n0.35 0.45\n")
        return "pump_current = -1.5e-10\n"
    return run, tried


def test_pump_operating_point_takes_the_first_shunt_that_converges(tmp_path, monkeypatch):
    run, tried = fake_operating_point(fail_above=2e11)
    monkeypatch.setattr(loop_noise.ngspice, "run", run)
    levels, current, shunt = loop_noise.pump_shunted_levels(ShuntContext(tmp_path), 24, 0.364, "both_off",
                                                            {"vctrl": 0.35, "xcp1.gp": 0.45})
    assert tried == [1e12, 1e11] and shunt == 1e11
    assert current == pytest.approx(-1.5e-10) and levels["xcp1.gp"] == pytest.approx(0.45)


def test_pump_operating_point_fails_when_no_shunt_converges(tmp_path, monkeypatch):
    run, tried = fake_operating_point(fail_above=1e9)
    monkeypatch.setattr(loop_noise.ngspice, "run", run)
    with pytest.raises(loop_noise.ngspice.SimulationError, match="op failed"):
        loop_noise.pump_shunted_levels(ShuntContext(tmp_path), 24, 0.364, "both_off", {"vctrl": 0.35})
    assert tried == list(loop_noise.PUMP_SHUNTS_OHMS)
