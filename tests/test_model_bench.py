import pathlib
import types

import numpy as np
import pytest

from benches import blocks
from benches import model_bench
from model import linear
from model import loop
from model import parameters

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"
VDD = 0.7
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TYPICAL)


# LOCK VOLTAGE FOR THE PUMP RUNS

def straight_bands(centres, gain=6e9):
    volts = np.array(blocks.CONTROL_SHARES) * VDD
    return volts, np.array([centre + gain * (volts - 0.5 * VDD) for centre in centres])


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_voltage_takes_the_chosen_band(sign):
    # 3.2, 4.0 and 4.8 GHz sit 0.01 V from the middle in one band and 0.05 V the other way in the next,
    # the nearer band being the slower one for sign 1 and the faster one for sign -1
    centres = []
    for target in (4.8e9, 4.0e9, 3.2e9):
        centres += [target - sign * 0.06e9, target + sign * 0.3e9]
    volts, table = straight_bands(sorted(centres, reverse=True))
    assert model_bench.hold_voltage(VDD, volts, table) == pytest.approx(0.5 * VDD + sign * 0.01, abs=1e-9)


def test_hold_voltage_needs_a_band_in_range():
    volts, table = straight_bands([9e9, 8e9, 7e9])
    with pytest.raises(blocks.FitError, match="no band"):
        model_bench.hold_voltage(VDD, volts, table)


# PULSE RUNS

@pytest.mark.parametrize("codes, measured", [((34, 37, 34), [34]), ((37, 36, 34), [36]), ((31, 35, 36), [35]),
                                              ((29, 35, 36), [29, 35]), ((35, 35, 40), [35, 40])])
def test_pulse_settings_take_the_middle_code_and_any_out_of_reach(typical, monkeypatch, codes, measured):
    trims = dict(zip((8, 10, 12), codes))
    monkeypatch.setattr(linear, "trim_point", lambda params, ratio: (0, 0.35, trims[ratio]))
    assert model_bench.pulse_settings(typical) == [(code, x2) for x2 in (0, 1) for code in measured]


def test_pulse_report_prints_the_curve():
    delays = list(blocks.PULSE_DELAYS)
    rows = [blocks.pulse_row(33, 0, 0.35, delays, [18e-6 * d for d in delays], 20e-6),
            blocks.pulse_row(33, 1, 0.35, delays, [32e-6 * d for d in delays], 40e-6)]
    lines = []
    model_bench.pulse_report(rows, lines.append)
    values = dict(line.split(" = ") for line in lines)
    assert float(values["pulse_ratio_c33_x20"]) == pytest.approx(0.9)
    assert float(values["pulse_ratio_c33_x21"]) == pytest.approx(0.8)
    assert float(values["pulse_charge_fc_c33_x20_m50ps"]) == pytest.approx(-0.9)
    assert float(values["pulse_charge_fc_c33_x21_p20ps"]) == pytest.approx(0.64)
    assert float(values["pulse_ratio_min"]) == pytest.approx(0.8)
    assert float(values["pulse_ratio_max"]) == pytest.approx(0.9)


def test_edge_report_takes_the_worst_of_edges_and_natural_points(typical):
    lines = []
    worst = model_bench.edge_report(typical, lines.append)
    values = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    rows = [row for mode in (2, 1) for ratio in (8, 10, 12) for row in linear.edge_figures(typical, ratio, mode)]
    assert len(rows) == 18
    assert float(values["bw_edge_min_mhz"]) == pytest.approx(min(row["bw_hz"] for row in rows) / 1e6, abs=1e-4)
    assert float(values["bw_edge_max_mhz"]) == pytest.approx(max(row["bw_hz"] for row in rows) / 1e6, abs=1e-4)
    assert float(values["pm_edge_min_deg"]) == pytest.approx(min(row["pm_deg"] for row in rows), abs=1e-3)
    assert worst["bw_min_hz"] == min(row["bw_hz"] for row in rows)
    assert "edge_bw_mhz_low_n12_conv" in values and "edge_clipped_high_n8_ds" in values


# SKEW AND MISMATCH

def test_skew_patterns_keep_the_period():
    patterns = model_bench.skew_patterns(10 * PS)
    assert len(patterns) == 7
    assert not np.any(patterns[0])
    for pattern in patterns[1:]:
        assert np.sum(pattern) == pytest.approx(0.0, abs=1e-24)
        assert np.allclose(np.abs(pattern), 10 * PS, rtol=1e-9, atol=0)
    assert len({tuple(pattern) for pattern in patterns}) == 7


def test_mismatch_share_of_the_mean(typical):
    moved = model_bench.mismatched(typical, 0.05)
    up, dn = np.array(moved.pump1_up_current_a[8:]), np.array(moved.pump1_dn_current_a[8:])
    assert np.allclose((up - dn) / ((up + dn) / 2), 0.05)
    assert np.allclose(up + dn, np.array(typical.pump1_up_current_a[8:]) + typical.pump1_dn_current_a[8:])
    low = model_bench.mismatched(typical, -0.05)
    assert low.pump2_up_current_a[20] < low.pump2_dn_current_a[20]


@pytest.mark.parametrize("order", [1, -1])
def test_spur_estimate_takes_the_worst_in_both_orders(typical, monkeypatch, order):
    # a spur that grows with one feedback pattern and one mismatch sign, in either order of the patterns
    patterns = model_bench.skew_patterns()
    target = patterns[3 if order == 1 else 5]

    def fake(params, ratio, mode_code=2):
        moved = np.array(params.feedback_quad_spacings_s) - np.array(typical.feedback_quad_spacings_s)
        up, dn = params.pump1_up_current_a[30], params.pump1_dn_current_a[30]
        return -40.0 + 10.0 * np.allclose(moved, target, rtol=0, atol=1e-15) + 3.0 * (up < dn) - 0.5 * np.abs(moved).sum() / PS / 40

    monkeypatch.setattr(model_bench, "spur_in_lock", fake)
    spur, (share, _, v_move) = model_bench.spur_estimate(typical, 12)
    assert spur == pytest.approx(-40.0 + 10.0 + 3.0 - 0.5, abs=1e-9)
    assert share < 0
    assert np.allclose(v_move, target, rtol=0, atol=1e-15)


# OUTPUT PHASE

def test_control_voltage_between_events_meets_every_event(typical):
    figures = linear.loop_figures(typical, 12, 2)
    run = loop.simulate(typical, figures["band"], figures["pump_code"], 60 * NS, figures["vctrl_v"] + 2e-3,
                        mode_code=2, divide_ratio=12)
    grid, vctrl = model_bench.control_voltage_between_events(run, typical, 20 * NS, 40 * NS)
    events = (run.time_s > 20 * NS) & (run.time_s < 40 * NS)
    assert np.count_nonzero(events) > 20
    assert np.max(np.diff(grid)) <= 1.0001 * PS
    # the solution from each event's state ends on the next event's vctrl
    assert np.allclose(np.interp(run.time_s[events], grid, vctrl), run.vctrl_v[events], atol=1e-9)


def test_output_of_a_still_control_voltage_is_the_band_frequency(typical):
    band, volt = 5, 0.35
    times = np.linspace(0, 10 * NS, 11)
    still = types.SimpleNamespace(time_s=times, vctrl_v=np.full(11, volt), vcz_v=np.full(11, volt), band=band)
    edges = model_bench.output_crossings(still, typical, 0.0, 10 * NS)
    frequency = loop.band_frequency_hz(typical, band, volt)
    assert np.allclose(np.diff(edges), 1 / frequency, rtol=1e-9)
    assert edges.size == int(10 * NS * frequency)


def test_spur_of_the_typical_loop_rises_with_skew(typical):
    clean = model_bench.spur_in_lock(typical, 12)
    moved = typical.replace(reference_quad_spacings_s=list(np.array(typical.reference_quad_spacings_s)
                                                           + model_bench.skew_patterns()[1]))
    skewed = model_bench.spur_in_lock(moved, 12)
    assert clean < -90
    assert -80 < skewed < -30


# FAILURES

@pytest.mark.parametrize("error", [blocks.ngspice.SimulationError("ngspice reported 'timestep too small'"),
                                   blocks.FitError("band 3 does not rise with the control voltage")])
def test_bench_exits_non_zero_when_a_run_or_fit_fails(monkeypatch, capsys, tmp_path, error):
    def failing(ctx, **options):
        raise error

    monkeypatch.setattr(blocks, "band_table", failing)
    assert model_bench.guarded(["--corner", "tt", "--workdir", str(tmp_path)]) == 1
    assert str(error) in capsys.readouterr().err


# BANDS THE SEARCH VISITS

def search_middles(centres):
    return dict(enumerate(centres))


def test_search_ends_where_the_logic_stops():
    # sixteen bands 0.4 GHz apart from 7.0 GHz at the search level: 4.8 GHz is band 5.5 exactly, so
    # band 5 (5.0 GHz) is the slowest that still reaches it
    middle = search_middles([7.0e9 - 0.4e9 * band for band in range(16)])
    ends, missing = model_bench.search_outcomes(middle, 4.8e9, margin=0.0)
    assert ends == {5} and not missing
    ends, _ = model_bench.search_outcomes(middle, 5.0e9, margin=0.0)
    assert ends == {5}
    ends, _ = model_bench.search_outcomes(middle, 5.01e9, margin=0.0)
    assert ends == {4}


def test_search_near_the_target_goes_both_ways():
    middle = search_middles([7.0e9 - 0.4e9 * band for band in range(16)])
    # band 5 at 5.0 GHz lies 1% over 4.95 GHz, inside a 2% margin, so the search may end on 4 or 5
    ends, _ = model_bench.search_outcomes(middle, 4.95e9, margin=0.02)
    assert ends == {4, 5}
    ends, _ = model_bench.search_outcomes(middle, 4.95e9, margin=0.005)
    assert ends == {5}


def test_search_asks_for_the_trials_it_lacks():
    ends, missing = model_bench.search_outcomes({}, 4.8e9)
    assert ends == set() and missing == {8}
    # band 8 too slow, so the next trial is band 4, and a fast band 4 asks for band 6
    ends, missing = model_bench.search_outcomes({8: 3.5e9}, 4.8e9)
    assert missing == {4}
    ends, missing = model_bench.search_outcomes({8: 3.5e9, 4: 5.4e9}, 4.8e9)
    assert missing == {6}


def test_pick_neighbourhood_holds_the_pair_and_its_neighbours():
    assert model_bench.pick_neighbourhood({5}) == {4, 5, 6, 7}
    assert model_bench.pick_neighbourhood({0}) == {0, 1, 2}
    # the logic picks from 14 and 15 when the search ends on 15
    assert model_bench.pick_neighbourhood({15}) == {13, 14, 15}


def test_ring_table_measures_the_search_and_the_picks(monkeypatch, tmp_path):
    volts = np.array(blocks.CONTROL_SHARES) * VDD
    centres = [7.0e9 - 0.4e9 * band for band in range(16)]
    asked = []

    def band_table(ctx, bands, name):
        asked.append(list(bands))
        return volts, np.array([[centres[band] + 6e9 * (v - 0.5 * VDD) for v in volts] for band in bands])

    monkeypatch.setattr(blocks, "band_table", band_table)
    ctx = types.SimpleNamespace(vdd=VDD, workdir=tmp_path)
    _, table = model_bench.ring_table(ctx, log=lambda line: None)
    measured = {band for band, row in enumerate(table) if row is not None}
    # searches for 3.2, 4.0 and 4.8 GHz end on bands 9, 7 and 5, the first through trial 12, so
    # bands 4 to 12 with band 0
    assert measured == {0, 4, 5, 6, 7, 8, 9, 10, 11, 12}
    assert asked[0] == [0, 8]
    assert all(table[band] is None for band in (1, 2, 3, 13, 14, 15))
    _, every = model_bench.ring_table(ctx, every_band=True, log=lambda line: None)
    assert all(row is not None for row in every)


# RESET DELAY FROM THE PULSE RUN

def test_reset_probes_read_every_pfd_in_the_zero_window():
    lines, names = blocks.pulse_reset_control(VDD, 1)
    start, _ = blocks.pulse_window(1)
    assert names == [f"reset_{side}{phase}" for side in ("up", "dn") for phase in ("0", "90", "180", "270")]
    assert len(lines.splitlines()) == 8
    assert all(f"td={start:.6e}" in line and "rise=1" in line and "fall=1" in line for line in lines.splitlines())


def test_reset_delay_is_the_mean_width_and_refuses_a_stuck_pulse():
    _, names = blocks.pulse_reset_control(VDD, 1)
    found = {name: 38e-12 for name in names}
    found["reset_dn90"] = 46e-12
    assert blocks.pulse_reset_delay(found, names) == pytest.approx(39e-12)
    found["reset_up0"] = 1.2e-9
    with pytest.raises(blocks.ngspice.SimulationError, match="reset_up0"):
        blocks.pulse_reset_delay(found, names)
    del found["reset_up0"]
    with pytest.raises(blocks.ngspice.SimulationError, match="no reset_up0"):
        blocks.pulse_reset_delay(found, names)
