import pytest

from benches import osc
from benches import ngspice

VDD = 0.7


def linear_table(bottom, top, step):
    """Bands whose bottom and top fall by a fixed ratio per code, linear in vctrl."""
    table = {}
    for band in osc.BANDS:
        scale = (1 + step) ** -band
        low, high = bottom * scale, top * scale
        for level in osc.LEVELS:
            table[band, level] = low + (high - low) * (level - 0.35) / 0.3
    return table


def bend(table, steps, bands=osc.BANDS):
    """Gives each band the frequency steps between adjacent levels in the ratio of steps."""
    for band in bands:
        low, high = table[band, 0.35], table[band, 0.65]
        total = 0.0
        for level, size in zip(osc.LEVELS[1:], steps):
            total += size
            table[band, level] = low + (high - low) * total / sum(steps)
    return table


def test_range_ends():
    table = linear_table(6.0, 7.5, 0.1)
    result = osc.figures(table, VDD)
    assert result["f_high_ghz"] == pytest.approx(7.5)
    assert result["f_low_ghz"] == pytest.approx(6.0 * 1.1 ** -15)


def test_overlap_known_answer():
    # Span ratio 1.25 and a 10% step leave (1.25 / 1.1 - 1) / (0.25 / 1.1) = 60% of a span.
    result = osc.figures(linear_table(4.0, 5.0, 0.1), VDD)
    assert result["overlap_min_pct"] == pytest.approx(60.0, abs=0.01)
    assert result["slope_dev_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gap_is_negative():
    result = osc.figures(linear_table(4.0, 4.4, 0.2), VDD)
    assert result["overlap_min_pct"] < 0


def open_gap(table, band, size):
    table[band, 0.35] = table[band + 1, 0.65] + size
    bend(table, (1,) * 6, bands=[band])


def test_worst_pair_in_both_orders():
    for first, second in ((0.05, 0.2), (0.2, 0.05)):
        table = linear_table(4.0, 5.0, 0.1)
        open_gap(table, 0, first)
        open_gap(table, 2, second)
        span = {band: table[band, 0.65] - table[band, 0.35] for band in range(4)}
        expected = 100 * min(-first / min(span[0], span[1]), -second / min(span[2], span[3]))
        assert osc.figures(table, VDD)["overlap_min_pct"] == pytest.approx(expected)


def test_straight_curve_reads_zero():
    assert osc.figures(linear_table(4.0, 5.0, 0.1), VDD)["slope_dev_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bend_known_answer():
    # Steps 1, 2, 3, 3, 2, 1 against their mean of 2: the end and middle steps are 50% off.
    table = bend(linear_table(4.0, 5.0, 0.1), (1, 2, 3, 3, 2, 1))
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(50.0, abs=1e-6)


def test_bend_the_other_way_reads_the_same():
    table = bend(linear_table(4.0, 5.0, 0.1), (3, 2, 1, 1, 2, 3))
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(50.0, abs=1e-6)


def test_half_range_slopes_do_not_hide_a_bend():
    # Local gains of 4.0, 6.6, 8.3, 8.3, 6.8 and 4.9 GHz/V average 6.4833, so the first is
    # 2.4833 / 6.4833 = 38.30% under the mean, while both halves are within 1.5% of it.
    table = linear_table(4.0, 5.0, 0.1)
    gains = (4.0, 6.6, 8.3, 8.3, 6.8, 4.9)
    for band in osc.BANDS:
        value = table[band, 0.35]
        for level, gain in zip(osc.LEVELS[1:], gains):
            value += gain * 0.05 * VDD
            table[band, level] = value
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(38.30, abs=0.01)


def test_worst_band_in_both_orders():
    for first, second in (((1, 2, 3, 3, 2, 1), (2, 2, 3, 2, 2, 1)), ((2, 2, 3, 2, 2, 1), (1, 2, 3, 3, 2, 1))):
        table = linear_table(4.0, 5.0, 0.1)
        bend(table, first, bands=[2])
        bend(table, second, bands=[4])
        assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(50.0, abs=1e-6)


def test_only_bands_near_target_count():
    table = linear_table(4.0, 5.0, 0.1)
    for level in osc.LEVELS:
        table[15, level] = table[14, 0.35] * 0.5 + level   # far below 3.2 GHz
    bend(table, (1, 5, 1, 1, 1, 1), bands=[15])
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_far_band_needs_only_its_ends():
    table = linear_table(4.0, 5.0, 0.1)
    for level in osc.LEVELS[1:-1]:
        del table[15, level]
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_missing_level_fails():
    table = linear_table(4.0, 5.0, 0.1)
    del table[3, 0.45]
    with pytest.raises(ngspice.SimulationError):
        osc.figures(table, VDD)


def test_local_fall_fails():
    table = linear_table(4.0, 5.0, 0.1)
    table[3, 0.55] = table[3, 0.5] - 0.01
    with pytest.raises(ngspice.SimulationError):
        osc.figures(table, VDD)


def test_falling_band_fails():
    table = linear_table(4.0, 5.0, 0.1)
    table[3, 0.65] = table[3, 0.35] * 0.9
    with pytest.raises(ngspice.SimulationError):
        osc.figures(table, VDD)


def test_missing_target_fails():
    with pytest.raises(ngspice.SimulationError):
        osc.figures(linear_table(8.0, 10.0, 0.01), VDD)


def test_missing_end_fails():
    table = linear_table(4.0, 5.0, 0.1)
    del table[12, 0.65]
    with pytest.raises(ngspice.SimulationError):
        osc.figures(table, VDD)


# TRACKING AFTER CALIBRATION
def band_ends(ranges):
    return {(band, level): value for band, (bottom, top) in ranges.items()
            for level, value in ((0.35, bottom), (0.65, top))}


def test_room_known_answer():
    assert osc.room_pct(4.8, 4.0, 5.0) == pytest.approx(100 * 0.2 / 4.8)
    assert osc.room_pct(4.8, 4.6, 6.0) == pytest.approx(100 * 0.2 / 4.8)
    assert osc.room_pct(4.8, 3.64, 4.75) == pytest.approx(-100 * 0.05 / 4.8)


def test_room_of_a_falling_band_fails():
    with pytest.raises(ngspice.SimulationError):
        osc.room_pct(4.0, 4.5, 3.5)
    with pytest.raises(ngspice.SimulationError):
        osc.room_pct(4.0, float("nan"), 4.5)


def test_chosen_band_known_answer():
    # Band 1 spans 3.636 to 4.545 GHz and leaves 4.0 GHz 9.1% from its bottom, more room than
    # band 0 (0 at its bottom) or band 2 (3.3% from its top).
    bands = osc.chosen_bands(linear_table(4.0, 5.0, 0.1), targets=(4.0,))
    assert bands == {4.0: 1}


def test_tracking_worst_in_both_orders():
    bands = {3.2: 8, 4.8: 3}
    calibration = band_ends({8: (2.9, 3.6), 3: (4.2, 5.3)})
    for hot, cold in ((4.75, 5.0), (5.0, 4.75)):
        ends = {25.0: calibration,
                125.0: band_ends({8: (2.8, 3.5), 3: (4.1, hot)}),
                -40.0: band_ends({8: (3.0, 3.7), 3: (4.3, cold)})}
        rooms, least = osc.tracking(ends, bands)
        assert least == pytest.approx(-100 * 0.05 / 4.8)
        assert rooms[3.2, 25.0] == pytest.approx(100 * 0.3 / 3.2)
        assert rooms[3.2, -40.0] == pytest.approx(100 * 0.2 / 3.2)
        assert len(rooms) == 6


def test_tracking_calibration_temperature_counts():
    bands = {4.0: 5}
    ends = {25.0: band_ends({5: (3.95, 4.6)}), 125.0: band_ends({5: (3.7, 4.4)})}
    rooms, least = osc.tracking(ends, bands)
    assert least == pytest.approx(100 * 0.05 / 4.0)


def test_tracking_band_missing_at_a_temperature_fails():
    ends = {25.0: band_ends({3: (4.2, 5.3)}), 125.0: band_ends({4: (4.1, 5.0)})}
    with pytest.raises(ngspice.SimulationError):
        osc.tracking(ends, {4.8: 3})


def test_tracking_garbled_band_fails():
    ends = {25.0: band_ends({3: (4.2, 5.3)}), 125.0: band_ends({3: (5.0, 4.1)})}
    with pytest.raises(ngspice.SimulationError):
        osc.tracking(ends, {4.8: 3})
    with pytest.raises(ngspice.SimulationError):
        osc.tracking({}, {4.8: 3})


def test_moved_temperatures():
    assert osc.moved_temperatures(25.0) == [-40.0, 125.0]
    assert osc.moved_temperatures(125.0) == [-40.0]
    assert osc.moved_temperatures(-40.0) == [125.0]


def test_tracking_names():
    assert osc.tracking_name(4.8, 125.0) == "tracking_4p8ghz_125c_pct"
    assert osc.tracking_name(3.2, -40.0) == "tracking_3p2ghz_m40c_pct"
    assert osc.tracking_name(4.0, 25.0) == "tracking_4ghz_25c_pct"


def test_temperature_check():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2
    osc.check_temperature(log, 125.0, 2)
    with pytest.raises(ngspice.SimulationError):
        osc.check_temperature(log, 125.0, 3)
    with pytest.raises(ngspice.SimulationError):
        osc.check_temperature(log.replace("125.000000", "25.000000", 1), 125.0, 2)
    with pytest.raises(ngspice.SimulationError):
        osc.check_temperature("", -40.0, 1)


# TUNING TABLE
def test_table_round_trip_keeps_blank_levels(tmp_path):
    from benches import plot_tuning
    table = linear_table(4.0, 5.0, 0.1)
    for level in osc.LEVELS[1:-1]:
        del table[15, level]
    osc.write_table(table, tmp_path / "tuning.csv")
    back = plot_tuning.read_table(tmp_path)
    assert set(back) == set(table)
    assert back[3, 0.45] == pytest.approx(table[3, 0.45], abs=1e-5)


def test_table_with_a_blank_end_fails(tmp_path):
    from benches import plot_tuning
    table = linear_table(4.0, 5.0, 0.1)
    osc.write_table(table, tmp_path / "tuning.csv")
    text = (tmp_path / "tuning.csv").read_text().splitlines()
    text[5] = text[5].rsplit(",", 1)[0] + ","
    (tmp_path / "tuning.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        plot_tuning.read_table(tmp_path)


# DECK AND RUN LENGTH
class Context:
    vdd = 0.7
    corner = {"process": "tt"}


def test_default_circuit_holds_the_divider_at_n12():
    text = osc.circuit(Context())
    assert "Vcontrol control_drive 0 0.35\n" in text and "ic=0.35\n" in text
    assert all(f"Vband{bit} band{bit}_drive 0 0\n" in text for bit in range(4))
    assert "Vn_sel1 n_sel1_drive 0 0.7\n" in text and "Vn_sel0 n_sel0_drive 0 0\n" in text
    assert "Vr0 r0_drive 0 0\n" in text and "Vfb_reset fb_reset_drive 0 0\n" in text
    assert text.count(" vdd 0 ring_vco") == 1 and "bias_gen" not in text


def test_circuit_takes_band_level_and_pins():
    text = osc.circuit(Context(), band=5, level=0.4, pins=["Vn_sel0 n_sel0 0 0.7"])
    assert "Vband0 band0_drive 0 0.7" in text and "Vband2 band2_drive 0 0.7" in text
    assert "Vband1 band1_drive 0 0\n" in text and "Vband3 band3_drive 0 0\n" in text
    assert "Vcontrol control_drive 0 0.280000" in text and "ic=0.280000" in text
    assert "Vn_sel0 n_sel0 0 0.7" in text and "Vr0" not in text and "Vfb_reset" not in text


def fake_run(runs, frequency_ghz):
    """ngspice.run stand-in that records the control text and reads PERIODS periods at frequency_ghz."""
    def run(ctx, name, body, control):
        runs.append(control)
        period = 1 / (frequency_ghz * 1e9)
        names = [line.split()[2] for line in control.splitlines() if line.startswith("meas")]
        values = [f"{name} = {1e-9 + (0 if name.startswith('first') else osc.PERIODS * period):.12e}"
                  for name in names]
        return "\n".join(values) + "\n"
    return run


def test_top_run_is_shorter_by_its_rise_and_steps_by_the_shortest(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", fake_run(runs, 7.0))
    period = 233e-12
    table = osc.frequencies(Context(), "top", [(0, 0.65)], periods={(0, 0.65): period}, rise=1.25,
                            shortest={(0, 0.65): 140e-12})
    assert table[0, 0.65] == pytest.approx(7.0)
    tran = [line for line in runs[0].splitlines() if line.startswith("tran")][0].split()
    assert float(tran[1]) == pytest.approx(140e-12 / 80, rel=1e-3)
    assert float(tran[2]) == pytest.approx(3.4 * period / 1.25, rel=1e-3)


def test_bottom_run_spans_its_guess(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", fake_run(runs, 1.5))
    osc.frequencies(Context(), "bottom", [(15, 0.35)])
    tran = [line for line in runs[0].splitlines() if line.startswith("tran")][0].split()
    guess = 0.17e-9 * (1 + 0.16 * 15) * 1.4
    assert float(tran[1]) == pytest.approx(6e-12)
    assert float(tran[2]) == pytest.approx(3.4 * guess, rel=1e-3)
    osc.frequencies(Context(), "bottom", [(0, 0.35)])
    tran = [line for line in runs[1].splitlines() if line.startswith("tran")][0].split()
    assert float(tran[1]) == pytest.approx(0.17e-9 * 1.4 / 1.3 / 80, rel=1e-3)


def test_periods_are_read_from_the_first_edge_with_the_low_source(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", fake_run(runs, 4.0))
    osc.frequencies(Context(), "bottom", [(3, 0.35), (3, 0.65)])
    lines = runs[0].splitlines()
    assert lines.index("alter rcontrol r=50") < min(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert "meas tran first_b03_l35 when v(ph0)=0.35 rise=2" in lines
    assert "meas tran last_b03_l65 when v(ph0)=0.35 rise=3" in lines


def test_end_table_sizes_the_tops_from_the_bottoms(monkeypatch):
    runs = []

    def run(ctx, name, body, control):
        runs.append((name, control))
        return fake_run([], 2.0 if name.endswith("bottom") else 3.1)(ctx, name, body, control)
    monkeypatch.setattr(osc.ngspice, "run", run)
    table = osc.end_table(Context(), "cal", slower=1.25)
    assert [name for name, _ in runs] == ["cal_bottom", "cal_top"]
    assert table[7, 0.35] == pytest.approx(2.0) and table[7, 0.65] == pytest.approx(3.1)
    bottom = [line.split() for line in runs[0][1].splitlines() if line.startswith("tran")]
    guess = 0.17e-9 * 1.4
    assert float(bottom[0][2]) == pytest.approx(3.4 * 1.25 * guess, rel=1e-3)
    top = [line.split() for line in runs[1][1].splitlines() if line.startswith("tran")]
    assert float(top[0][1]) == pytest.approx(0.5e-9 / 1.6 / 80, rel=1e-3)
    assert float(top[0][2]) == pytest.approx(3.4 * 1.1 * 0.5e-9 / 1.25, rel=1e-3)


def test_start_check_reads_the_last_guess_period(monkeypatch):
    runs = []

    def run(ctx, name, body, control):
        runs.append((name, body, control))
        names = [line.split()[2] for line in control.splitlines() if line.startswith("meas")]
        return "".join(f"{measure} = {0.7 if 'b15_l65' not in measure else 0.4}\n" for measure in names)
    monkeypatch.setattr(osc.ngspice, "run", run)
    assert osc.start_check(Context()) == 0
    assert [name for name, _, _ in runs] == ["osc_start0", "osc_start1"]
    guess = 0.17e-9 * 1.4
    lines = runs[0][2].splitlines()
    tran = [line.split() for line in lines if line.startswith("tran")]
    assert float(tran[0][2]) == pytest.approx(3 * guess, rel=1e-3)
    assert float(tran[0][1]) == pytest.approx(guess / 1.3 / 40, rel=1e-3)
    assert f"meas tran swing0_s0_b00_l35 pp v(ph0) from={2 * guess:.4g} to={3 * guess:.4g}" in lines
    assert ".ic v(ph0)=0.7010 v(ph1)=0.0010 v(ph2)=0.7010" in runs[0][1]
    assert ".ic v(ph0)=0.0010 v(ph1)=0.7010" in runs[1][1]

    monkeypatch.setattr(osc.ngspice, "run", lambda ctx, name, body, control: "".join(
        f"{line.split()[2]} = 0.69\n" for line in control.splitlines() if line.startswith("meas")))
    assert osc.start_check(Context()) == 1


def test_start_check_with_a_missing_swing_fails(monkeypatch):
    monkeypatch.setattr(osc.ngspice, "run", lambda ctx, name, body, control: "swing0_s0_b00_l35 = 0.7\n")
    with pytest.raises(ngspice.SimulationError):
        osc.start_check(Context())


def stalling_run(runs, stalls, frequency_ghz=1.5):
    """fake_run that stops with the time step too small on its first `stalls` decks."""
    inner = fake_run([], frequency_ghz)

    def run(ctx, name, body, control):
        runs.append((name, [line for line in control.splitlines() if line.startswith("tran")][0]))
        if len(runs) <= stalls:
            raise ngspice.SimulationError("ngspice reported 'doAnalyses: TRAN:  Timestep too small; "
                                          "time = 1.26e-09' in osc_bottom.log")
        return inner(ctx, name, body, control)
    return run


def test_stalled_sweep_runs_again_at_four_ps(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", stalling_run(runs, 1))
    table = osc.frequencies(Context(), "osc_bottom", [(15, 0.35)])
    assert table[15, 0.35] == pytest.approx(1.5)
    assert [name for name, _ in runs] == ["osc_bottom", "osc_bottom_4ps"]
    assert [float(tran.split()[1]) for _, tran in runs] == pytest.approx([6e-12, 4e-12])


def test_stall_at_the_last_limit_fails(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", stalling_run(runs, 2))
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        osc.frequencies(Context(), "osc_bottom", [(15, 0.35)])
    assert len(runs) == 2


def test_fast_corner_has_one_limit(monkeypatch):
    class Fast(Context):
        vdd = 0.735
        corner = {"process": "ff"}

    runs = []
    monkeypatch.setattr(osc.ngspice, "run", stalling_run(runs, 1))
    with pytest.raises(ngspice.SimulationError):
        osc.frequencies(Fast(), "osc_bottom", [(15, 0.35)])
    assert float(runs[0][1].split()[1]) == pytest.approx(4e-12)


def test_other_failures_are_not_run_again(monkeypatch):
    runs = []

    def run(ctx, name, body, control):
        runs.append(name)
        raise ngspice.SimulationError("ngspice reported 'Error: no such vector' in osc_bottom.log")
    monkeypatch.setattr(osc.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        osc.frequencies(Context(), "osc_bottom", [(15, 0.35)])
    assert runs == ["osc_bottom"]


def test_failed_measure_stops_the_sweep(monkeypatch):
    monkeypatch.setattr(osc.ngspice, "run", lambda ctx, name, body, control: "first_b00_l65 = 1e-09\nlast_b00_l65 = failed\n")
    with pytest.raises(ngspice.SimulationError):
        osc.frequencies(Context(), "top", [(0, 0.65)], periods={(0, 0.65): 233e-12}, rise=1.25)


# SETTLING
def settling_run(read_ps, late_ps, missing=None):
    """ngspice.run stand-in whose first period is 300 ps, its second read_ps and later ones late_ps."""
    def run(ctx, name, body, control):
        log = []
        for line in control.splitlines():
            if line.startswith("meas"):
                measure = line.split()[2]
                edge = int(measure[4:measure.index("_")])
                periods = [300.0, read_ps] + [late_ps] * 10
                time = 100e-12 + sum(periods[:edge - 1]) * 1e-12
                if measure != missing:
                    log.append(f"{measure} = {time:.12e}")
        return "\n".join(log) + "\n"
    return run


ENDS_TABLE = {(band, level): 5.0 if band == 0 else 1.5 for band in (0, 15) for level in (0.35, 0.65)}


def test_settled_period_passes_with_its_error(monkeypatch):
    monkeypatch.setattr(osc.ngspice, "run", settling_run(200.1, 200.0))
    assert osc.settling_error(Context(), ENDS_TABLE) == pytest.approx(0.05, rel=1e-3)


def test_read_period_off_by_more_than_the_limit_fails(monkeypatch):
    for read in (200.4, 199.6):
        monkeypatch.setattr(osc.ngspice, "run", settling_run(read, 200.0))
        with pytest.raises(ngspice.SimulationError, match="period read"):
            osc.settling_error(Context(), ENDS_TABLE)


def test_settling_run_with_a_missing_edge_fails(monkeypatch):
    monkeypatch.setattr(osc.ngspice, "run", settling_run(200.0, 200.0, missing="edge5_b15_l65"))
    with pytest.raises(ngspice.SimulationError):
        osc.settling_error(Context(), ENDS_TABLE)


def test_settling_run_length(monkeypatch):
    runs = []

    def run(ctx, name, body, control):
        runs.append(control)
        return settling_run(200.0, 200.0)(ctx, name, body, control)
    monkeypatch.setattr(osc.ngspice, "run", run)
    osc.settling_error(Context(), ENDS_TABLE)
    tran = [line.split() for line in runs[0].splitlines() if line.startswith("tran")]
    assert len(tran) == 4
    assert float(tran[0][2]) == pytest.approx(5.4 * 1.1 * 0.2e-9, rel=1e-3)
    assert float(tran[0][1]) == pytest.approx(0.2e-9 / 1.1 / 80, rel=1e-3)
    assert "meas tran edge2_b15_l65 when v(ph0)=0.35 rise=2" in runs[0]
    assert "meas tran edge5_b15_l65 when v(ph0)=0.35 rise=5" in runs[0]


# SHORT RUNS
def edge_run(runs, frequency_of):
    """ngspice.run stand-in whose ring at (band, level) runs at frequency_of(band, level) GHz, with
    the first rising edge one period in; a run that ends before an edge reports it out of interval."""
    def run(ctx, name, body, control):
        runs.append((name, control))
        log, stop, band = [], None, None
        for line in control.splitlines():
            words = line.split()
            if line.startswith("alter vband"):
                bit = int(words[1][5:])
                band = (band or 0) & ~(1 << bit) | (int(float(words[2][3:]) > 0) << bit)
            elif line.startswith("alter vcontrol"):
                level = round(float(words[2][3:]) / Context.vdd, 2)
            elif line.startswith("tran"):
                stop = float(words[2])
            elif line.startswith("meas"):
                period = 1 / (frequency_of(band, level) * 1e9)
                edge = int(words[-1].split("=")[1])
                if edge * period > stop:
                    raise ngspice.SimulationError(f"ngspice reported 'Error: measure  {words[2]}  (WHEN) : "
                                                  f"out of interval' in {name}.log")
                log.append(f"{words[2]} = {edge * period:.12e}")
        return "\n".join(log) + "\n"
    return run


def tran_lines(control):
    return [line.split() for line in control.splitlines() if line.startswith("tran")]


def ring(band, level):
    """GHz of a ring whose bottoms lie on a line over the band code and whose tops are 1.8 times them."""
    bottom = 1 / (0.2 + 0.018 * band)
    return bottom * (1 + 0.8 * (level - 0.35) / 0.3)


def test_bottoms_run_the_end_bands_in_full_and_the_others_from_their_line(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", edge_run(runs, ring))
    table = osc.bottoms(Context())
    assert [name for name, _ in runs] == ["osc_bottom_ends", "osc_bottom"]
    assert all(table[band, 0.35] == pytest.approx(ring(band, 0.35)) for band in osc.BANDS)
    ends, inner = (tran_lines(control) for _, control in runs)
    assert float(ends[1][2]) == pytest.approx(3.4 * 1.4 * osc.period_guess(Context(), 15), rel=1e-3)
    assert float(inner[6][2]) == pytest.approx(3.4 * 1.1 * (0.2 + 0.018 * 7) * 1e-9, rel=1e-3)
    assert float(inner[6][1]) == pytest.approx(osc.period_guess(Context(), 7) / 1.3 / 80, rel=1e-3)


def test_bottom_deck_runs_again_in_full_when_a_band_is_off_its_line(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", edge_run(runs, lambda band, level: ring(band, level) / (1.25 if band == 7 else 1)))
    table = osc.bottoms(Context())
    assert [name for name, _ in runs] == ["osc_bottom_ends", "osc_bottom", "osc_bottom_full"]
    assert table[7, 0.35] == pytest.approx(ring(7, 0.35) / 1.25)
    assert float(tran_lines(runs[2][1])[6][2]) == pytest.approx(3.4 * 1.4 * osc.period_guess(Context(), 7), rel=1e-3)


def test_tops_run_for_their_rise_and_again_for_the_least_rise(monkeypatch):
    bottoms = {(band, 0.35): ring(band, 0.35) for band in osc.BANDS}
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", edge_run(runs, ring))
    table = osc.tops(Context(), bottoms)
    assert [name for name, _ in runs] == ["osc_top"]
    assert table[15, 0.65] == pytest.approx(ring(15, 0.65))
    assert float(tran_lines(runs[0][1])[15][2]) == pytest.approx(3.4 * 1.1 / 1.7 / (bottoms[15, 0.35] * 1e9), rel=1e-3)

    runs.clear()
    monkeypatch.setattr(osc.ngspice, "run", edge_run(runs, lambda band, level: ring(band, level) / 1.4))
    osc.tops(Context(), bottoms)
    assert [name for name, _ in runs] == ["osc_top", "osc_top_full"]
    assert float(tran_lines(runs[1][1])[15][2]) == pytest.approx(3.4 * 1.1 / 1.25 / (bottoms[15, 0.35] * 1e9), rel=1e-3)


def test_slope_points_run_for_the_line_and_keep_their_step(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", edge_run(runs, ring))
    table = osc.sweep(Context())
    assert [name for name, _ in runs] == ["osc_bottom_ends", "osc_bottom", "osc_top", "osc_slope"]
    assert table[3, 0.5] == pytest.approx(ring(3, 0.5))
    slope = tran_lines(runs[3][1])
    period = 1 / (ring(3, 0.5) * 1e9)
    first = [band for band in osc.BANDS if osc.touches_target((ring(band, 0.35), ring(band, 0.65)))][0]
    index = 5 * (3 - first) + 2
    assert float(slope[index][2]) == pytest.approx(3.4 * period, rel=1e-3)
    assert float(slope[index][1]) == pytest.approx(period / 1.05 / 80, rel=1e-3)


def test_slope_deck_runs_again_in_full_when_a_level_is_slow(monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", edge_run(runs, lambda band, level: ring(band, level) / (1.16 if level == 0.5 else 1)))
    table = osc.sweep(Context())
    assert [name for name, _ in runs][-2:] == ["osc_slope", "osc_slope_full"]
    assert table[3, 0.5] == pytest.approx(ring(3, 0.5) / 1.16)


def test_only_an_early_end_runs_a_deck_again():
    calls = []

    def failing():
        calls.append("short")
        raise ngspice.SimulationError("ngspice reported 'Error: no such vector' in osc_top.log")
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        osc.short_first("osc_top", failing, lambda: calls.append("full"))
    assert calls == ["short"]


def test_full_run_failure_stops_the_bench():
    def ended():
        raise ngspice.SimulationError("measure last_b03_l35 failed or missing")
    with pytest.raises(ngspice.SimulationError, match="failed or missing"):
        osc.short_first("osc_bottom", ended, ended)
