import json
import math
import pathlib

import pytest

from benches import ngspice
from benches import osc
from benches.dev import drift_dev

CASES = pathlib.Path(__file__).parent / "cases"


def case_bands():
    bands = json.loads((CASES / "drift_bands.json").read_text())["bands"]
    return {int(band): tuple(ends) for band, ends in bands.items()}


def full_table(ends):
    return {(band, level): ends[band][index] for band in ends for index, level in enumerate(osc.ENDS)}


def test_prediction_holds_the_outer_bands_and_is_linear_in_period():
    ends = drift_dev.predicted_ends((8.0, 12.0), (2.0, 3.0))
    assert ends[0] == pytest.approx((8.0, 12.0))
    assert ends[15] == pytest.approx((2.0, 3.0))
    # a third of the way in period: 1 / (1/8 + (1/2 - 1/8) / 3) = 4
    assert ends[5][0] == pytest.approx(4.0)
    assert ends[5][1] == pytest.approx(6.0)


def test_best_band_keeps_the_most_room():
    ends = {3: (4.0, 6.0), 4: (3.5, 5.0), 5: (3.0, 4.3)}
    # room 16.7% in band 3 against 4.2% in band 4, while band 5 misses
    assert drift_dev.best_band(ends, 4.8) == 3
    assert drift_dev.best_band(ends, 3.9) == 4
    assert drift_dev.best_band(ends, 7.0) is None


def test_more_bands_until_the_best_has_both_neighbours():
    ends = case_bands()
    assert sorted(drift_dev.bands_to_measure({6: ends[6]}, 4.8)) == [5, 7]
    some = {band: ends[band] for band in (5, 6, 7)}
    best = drift_dev.best_band(some, 4.8)
    assert best == 5
    assert drift_dev.bands_to_measure(some, 4.8) == [4]
    some[4] = ends[4]
    assert drift_dev.bands_to_measure(some, 4.8) == []
    # band 0 has no faster neighbour to ask for
    assert drift_dev.bands_to_measure({0: ends[0], 1: ends[1]}, 8.0) == []


def test_no_band_holding_the_target_fails():
    ends = case_bands()
    with pytest.raises(ngspice.SimulationError):
        drift_dev.bands_to_measure({0: ends[0], 1: ends[1]}, 10.0)
    with pytest.raises(ngspice.SimulationError):
        drift_dev.bands_to_measure({}, 4.8)


def test_calibration_on_measured_bands_matches_the_choice_over_all(monkeypatch):
    ends = case_bands()
    asked = []

    def fake_ends(ctx, name, bands, expected=None, temp=None, margin=None):
        asked.extend(bands)
        return {band: ends[band] for band in bands}

    monkeypatch.setattr(drift_dev, "band_ends", fake_ends)
    chosen, measured = drift_dev.calibrate(None)
    assert chosen == osc.chosen_bands(full_table(ends))
    # rooms 20.5, 20.0 and 20.5% against 20.3, 18.9 and 17.2% in the next best bands
    assert chosen == {3.2: 12, 4.0: 7, 4.8: 5}
    assert len(set(asked)) < len(osc.BANDS)


def test_least_room_in_both_orders():
    low = (6, 3.1, 4.58, -4.5)
    high = (6, 3.26, 5.33, 11.0)
    for first, second in ((low, high), (high, low)):
        room, case = drift_dev.least_room({"a": first, "b": second})
        assert room == pytest.approx(-4.5)
        assert case == ("a" if first is low else "b")


def test_least_room_fails_without_a_case_or_a_number():
    with pytest.raises(ngspice.SimulationError):
        drift_dev.least_room({})
    with pytest.raises(ngspice.SimulationError):
        drift_dev.least_room({"a": (6, 3.1, 4.58, math.nan)})


def test_moved_context_changes_the_supply_alone(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0,
              "params": {"res_scale": 1.0, "cap_scale": 1.0, "wire_cap": 1.5e-16}}
    base = ngspice.Context(corner, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    low = drift_dev.moved(base, 0.665, "low")
    assert low.vdd == pytest.approx(0.665)
    assert base.vdd == pytest.approx(0.7)
    assert ".param vdd=0.665" in low.header.read_text()
    assert ".temp 25.0" in low.header.read_text()
    assert low.netlist == base.netlist
    assert low.workdir == tmp_path / "low"
