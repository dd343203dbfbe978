import pytest

from benches import ngspice, osc, supply_drift

LOW, HIGH = supply_drift.SUPPLY_ENDS


def end_table(bottom, top, step):
    """Every band at both ends, the ends falling by a fixed ratio per code."""
    table = {}
    for band in osc.BANDS:
        scale = (1 + step) ** -band
        table[band, 0.35], table[band, 0.65] = bottom * scale, top * scale
    return table


def band_ends(ranges):
    return {(band, level): value for band, (bottom, top) in ranges.items()
            for level, value in ((0.35, bottom), (0.65, top))}


# Bands 0 to 2 span 4.0 to 5.6, 3.333 to 4.667 and 2.778 to 3.889 GHz. Band 0 leaves 0.8 GHz to
# both ends for 4.8 GHz and band 1 leaves 0.667 GHz for 4.0 GHz, where band 0 leaves none.
CALIBRATION = end_table(4.0, 5.6, 0.2)
TARGETS = (4.0, 4.8)


def test_chosen_bands_of_the_known_table():
    assert osc.chosen_bands(CALIBRATION, targets=TARGETS) == {4.0: 1, 4.8: 0}


def test_room_at_the_other_end_known_answer():
    moved = {}
    for vcal in (LOW, HIGH):
        moved[vcal, -40.0] = band_ends({0: (4.1, 5.2), 1: (3.7, 4.5)})
        moved[vcal, 125.0] = band_ends({0: (3.9, 4.9), 1: (3.5, 4.3)})
    bands, rooms, least = supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)
    assert bands[LOW, 4.8] == 0 and bands[HIGH, 4.0] == 1
    assert rooms[LOW, 4.8, -40.0] == pytest.approx(100 * 0.4 / 4.8)
    assert rooms[HIGH, 4.8, 125.0] == pytest.approx(100 * 0.1 / 4.8)
    assert rooms[LOW, 4.0, 125.0] == pytest.approx(100 * 0.3 / 4.0)
    assert rooms[HIGH, 4.0, -40.0] == pytest.approx(100 * 0.3 / 4.0)
    assert len(rooms) == 8
    assert least == pytest.approx(100 * 0.1 / 4.8)


def test_target_out_of_its_band_is_negative():
    moved = {(vcal, temp): band_ends({0: (3.6, 4.6), 1: (3.3, 4.2)})
             for vcal in (LOW, HIGH) for temp in osc.TEMPERATURE_ENDS}
    _, rooms, least = supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)
    assert least == pytest.approx(-100 * 0.2 / 4.8)
    assert rooms[LOW, 4.0, 125.0] == pytest.approx(100 * 0.2 / 4.0)


def test_worst_calibration_end_in_both_orders():
    for low_top, high_top in ((4.85, 5.2), (5.2, 4.85)):
        moved = {}
        for vcal, top in ((LOW, low_top), (HIGH, high_top)):
            for temp in osc.TEMPERATURE_ENDS:
                moved[vcal, temp] = band_ends({0: (4.1, top), 1: (3.7, 4.5)})
        _, rooms, least = supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)
        assert least == pytest.approx(100 * 0.05 / 4.8)
        worst = LOW if low_top < high_top else HIGH
        assert min(rooms, key=rooms.get)[0] == worst


def test_worst_temperature_in_both_orders():
    for cold_bottom, hot_bottom in ((3.95, 3.8), (3.8, 3.95)):
        moved = {}
        for vcal in (LOW, HIGH):
            moved[vcal, -40.0] = band_ends({0: (4.1, 5.2), 1: (cold_bottom, 4.5)})
            moved[vcal, 125.0] = band_ends({0: (4.1, 5.2), 1: (hot_bottom, 4.5)})
        _, rooms, least = supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)
        assert least == pytest.approx(100 * 0.05 / 4.0)
        assert min(rooms, key=rooms.get)[2] == (-40.0 if cold_bottom > hot_bottom else 125.0)


def test_band_missing_at_the_other_end_fails():
    moved = {(vcal, temp): band_ends({0: (4.1, 5.2), 1: (3.7, 4.5)})
             for vcal in (LOW, HIGH) for temp in osc.TEMPERATURE_ENDS}
    moved[HIGH, 125.0] = band_ends({0: (4.1, 5.2), 2: (3.3, 4.6)})
    with pytest.raises(ngspice.SimulationError, match="band 1"):
        supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)


def test_temperature_missing_fails():
    moved = {(vcal, -40.0): band_ends({0: (4.1, 5.2), 1: (3.7, 4.5)}) for vcal in (LOW, HIGH)}
    with pytest.raises(ngspice.SimulationError, match="125"):
        supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)


def test_calibration_missing_or_garbled_fails():
    with pytest.raises(ngspice.SimulationError):
        supply_drift.drift_rooms({}, {}, TARGETS)
    garbled = dict(CALIBRATION)
    del garbled[7, 0.65]
    moved = {(LOW, temp): band_ends({0: (4.1, 5.2), 1: (3.7, 4.5)}) for temp in osc.TEMPERATURE_ENDS}
    with pytest.raises(ngspice.SimulationError):
        supply_drift.drift_rooms({LOW: garbled}, moved, TARGETS)


def test_falling_band_at_the_other_end_fails():
    moved = {(vcal, temp): band_ends({0: (5.2, 4.1), 1: (3.7, 4.5)})
             for vcal in (LOW, HIGH) for temp in osc.TEMPERATURE_ENDS}
    with pytest.raises(ngspice.SimulationError):
        supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)


def test_names():
    assert supply_drift.case_name(0.665, 4.8, -40.0) == "supply_cal_0p665v_4p8ghz_m40c_pct"
    assert supply_drift.case_name(0.735, 4.0, 125.0) == "supply_cal_0p735v_4ghz_125c_pct"
    assert supply_drift.other_end(0.665) == 0.735 and supply_drift.other_end(0.735) == 0.665
    with pytest.raises(ngspice.SimulationError):
        supply_drift.other_end(0.7)


def test_cases_file(tmp_path):
    moved = {(vcal, temp): band_ends({0: (4.1, 5.2), 1: (3.7, 4.5)})
             for vcal in (LOW, HIGH) for temp in osc.TEMPERATURE_ENDS}
    bands, rooms, _ = supply_drift.drift_rooms({LOW: CALIBRATION, HIGH: CALIBRATION}, moved, TARGETS)
    supply_drift.write_cases(bands, moved, rooms, tmp_path / "supply.csv")
    rows = (tmp_path / "supply.csv").read_text().splitlines()
    assert len(rows) == 9
    assert "0.665,4.8,0,0.735,-40,4.10000,5.20000,8.333" in rows


# MOVED SUPPLY
class Context:
    def __init__(self, tmp_path, header, vdd=0.7, process="tt"):
        self.workdir = tmp_path
        self.header = tmp_path / "header.spice"
        self.header.write_text(header)
        self.netlist = tmp_path / "cells.spice"
        self.corner = {"name": "tt", "process": process, "vdd": vdd, "temp": 25.0, "params": {}}

    @property
    def vdd(self):
        return float(self.corner["vdd"])


def test_moved_supply_rewrites_the_header(tmp_path):
    ctx = Context(tmp_path, "* tt\n.temp 25\n.param vdd=0.7\n.param res_scale=1.0\n")
    moved = supply_drift.at_supply(ctx, 0.665)
    assert moved.vdd == 0.665 and moved.corner["temp"] == 25.0 and ctx.vdd == 0.7
    text = moved.header.read_text()
    assert ".param vdd=0.665\n" in text and "0.7" not in text and ".param res_scale=1.0" in text
    assert supply_drift.at_supply(ctx, 0.7) is ctx


def test_moved_supply_adds_a_missing_parameter(tmp_path):
    ctx = Context(tmp_path, "* tt\n.temp 25\n.param res_scale=1.0 cap_scale=1.0\n")
    text = supply_drift.at_supply(ctx, 0.735).header.read_text()
    assert text.endswith(".param vdd=0.735\n")


def test_moved_run_deck(tmp_path, monkeypatch):
    runs = []

    def run(ctx, name, body, control):
        runs.append((ctx, name, body, control))
        names = [line.split()[2] for line in control.splitlines() if line.startswith("meas")]
        log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2
        for measure in names:
            time = 1e-9 if measure.startswith("first") else 1e-9 + osc.PERIODS / 4e9
            log += f"{measure} = {time:.12e}\n"
        return log
    monkeypatch.setattr(osc.ngspice, "run", run)

    ctx = Context(tmp_path, "* tt\n.param vdd=0.7\n", vdd=0.735)
    table = {(3, 0.35): 4.0, (3, 0.65): 6.0}
    ends = supply_drift.moved_run(ctx, table, {4.8: 3}, 0.735, 125.0)
    assert ends[3, 0.35] == pytest.approx(4.0) and ends[3, 0.65] == pytest.approx(4.0)
    moved, name, body, control = runs[0]
    assert moved.vdd == 0.665 and name == "supply_cal_0p735v_125c"
    assert "Vsupply vdd 0 0.665\n" in body and "option temp=125" in control
    assert "alter vcontrol dc=0.232750" in control and "alter vcontrol dc=0.432250" in control
    tran = [line.split() for line in control.splitlines() if line.startswith("tran")]
    period = 1 / 4e9
    assert float(tran[0][1]) == pytest.approx(period / 1.3 / 64, rel=1e-3)
    assert float(tran[0][2]) == pytest.approx((osc.SKIPPED_PERIODS + osc.PERIODS + osc.START_SLACK) * 1.4 * period, rel=1e-3)


# WHOLE RUN ON A MODEL RING
def model_ghz(band, level, vdd, temp):
    """A ring 10% slower per band code, 1.55 times faster at the top, 1.8% faster per 1% of
    supply and 0.05% slower per degree."""
    bottom = 5.0 * 1.1 ** -band
    share = (level - 0.35) / 0.3
    return bottom * (1 + 0.55 * share) * (1 + 1.8 * (vdd - 0.7) / 0.7) * (1 - 5e-4 * (temp - 25))


def model_run(runs, corner_temp):
    def run(ctx, name, body, control):
        vdd = float(body.split("Vsupply vdd 0 ")[1].split()[0])
        temp = corner_temp
        codes = [0, 0, 0, 0]
        log = []
        for line in control.splitlines():
            words = line.split()
            if line.startswith("option temp="):
                temp = float(line.split("=")[1])
            elif line.startswith("alter vband"):
                codes[int(words[1][5:])] = 1 if float(words[2].split("=")[1]) > 0 else 0
            elif line.startswith("alter vcontrol"):
                level = round(float(words[2].split("=")[1]) / vdd, 4)
            elif line.startswith("tran"):
                log.append(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
                band = sum(bit << index for index, bit in enumerate(codes))
                period = 1 / (model_ghz(band, level, vdd, temp) * 1e9)
            elif line.startswith("meas"):
                edge = 1e-10 + (0 if words[2].startswith("first") else osc.PERIODS * period)
                log.append(f"{words[2]} = {edge:.12e}")
        first = [line.split()[-1] for line in control.splitlines() if line.startswith("meas tran first")]
        runs.append((name, vdd, temp, set(first)))
        return "\n".join(log) + "\n"
    return run


def test_whole_run_on_a_model_ring(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(osc.ngspice, "run", model_run(runs, 25.0))
    ctx = Context(tmp_path, "* tt\n.temp 25\n.param vdd=0.7\n")
    result = supply_drift.evaluate(ctx)

    assert [(name, vdd) for name, vdd, _, _ in runs] == [
        ("supply_cal_0p665v_bottom", 0.665), ("supply_cal_0p665v_top", 0.665),
        ("supply_cal_0p665v_m40c", 0.735), ("supply_cal_0p665v_125c", 0.735),
        ("supply_cal_0p735v_bottom", 0.735), ("supply_cal_0p735v_top", 0.735),
        ("supply_cal_0p735v_m40c", 0.665), ("supply_cal_0p735v_125c", 0.665)]
    assert [temp for _, _, temp, _ in runs] == [25.0, 25.0, -40.0, 125.0, 25.0, 25.0, -40.0, 125.0]
    # the calibration reads the first period after the snapshot, the moved runs the second
    assert [first for _, _, _, first in runs] == [{"rise=1"}, {"rise=1"}, {"rise=2"}, {"rise=2"}] * 2

    # chosen at 0.735 V and 25 C, read at 0.665 V and 125 C
    ends = [(model_ghz(band, 0.35, 0.735, 25), model_ghz(band, 0.65, 0.735, 25)) for band in osc.BANDS]
    band = max(osc.BANDS, key=lambda code: min(4.8 - ends[code][0], ends[code][1] - 4.8))
    assert result["supply_cal_0p735v_4p8ghz_band"] == band
    bottom, top = model_ghz(band, 0.35, 0.665, 125), model_ghz(band, 0.65, 0.665, 125)
    expected = 100 * min(4.8 - bottom, top - 4.8) / 4.8
    assert result["supply_cal_0p735v_4p8ghz_125c_pct"] == pytest.approx(expected, abs=1e-3)

    rooms = [value for name, value in result.items() if name.endswith("c_pct")]
    assert len(rooms) == 12
    assert result["supply_margin_min_pct"] == min(rooms)
    assert len((tmp_path / "supply.csv").read_text().splitlines()) == 13
    assert (tmp_path / "tuning_0p665v.csv").exists() and (tmp_path / "tuning_0p735v.csv").exists()
