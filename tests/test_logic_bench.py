import json

import pytest

from benches import logic
from model import linear
from model import loop
from model import parameters
from tb import cases
from tb import run as logic_run


@pytest.fixture(scope="module")
def params():
    return parameters.load("tests/cases/fitted_tt.json")


# CASE EXPECTATIONS

def test_fit_counts_known_answer(params):
    band = 5
    low, high = cases.fit_counts(params, band, 10)
    rate = float(loop.band_frequency_hz(params, band, 0.35 * params.supply_v)) / 10
    assert low == pytest.approx(2 * 128 * 2.5e-9 * rate)
    assert high > low


def test_gap_case_puts_target_low_in_the_gap_with_the_slower_band_ahead(params):
    scaled, (faster, slower), lead = cases.gap_case(params, 10)
    assert slower == faster + 1
    middle = 0.5 * params.supply_v
    upper = float(loop.band_frequency_hz(scaled, faster, middle))
    lower = float(loop.band_frequency_hz(scaled, slower, middle))
    position = (4.0e9 - lower) / (upper - lower)
    assert 0.05 - 1e-9 <= position <= 0.5 + 1e-9
    assert linear.choose_band(scaled, 4.0e9) == slower
    room = cases.rooms(scaled, 10)
    assert lead == pytest.approx(room[slower] - room[faster])
    assert lead > 4


def test_acceptable_bands_hold_the_model_choice(params):
    for ratio in (8, 10, 12):
        bands = cases.acceptable_bands(params, ratio)
        assert linear.choose_band(params, ratio * 400e6) in bands
        assert len(bands) <= 2


def test_no_band_factor_leaves_the_target_out(params):
    for ratio, side in ((12, "slow"), (8, "fast")):
        scaled = cases.scaled(params, cases.no_band_factor(params, ratio, side))
        with pytest.raises(ValueError):
            linear.choose_band(scaled, ratio * 400e6)
    with pytest.raises(ValueError):
        cases.no_band_factor(params, 10, "sideways")


def test_edge_bands_sit_at_the_low_then_the_high_end(params):
    (low_band, low_v), (high_band, high_v) = cases.edge_bands(params, 10)
    assert 0.35 * params.supply_v < low_v < high_v < 0.65 * params.supply_v
    assert low_band < high_band     # the faster band reaches the target lower on its curve
    assert low_v < 0.45 * params.supply_v and high_v > 0.55 * params.supply_v


def test_trimmed_code_follows_the_count_rule(params):
    band = linear.choose_band(params, 4.0e9)
    code = cases.trimmed_code(params, band, 10)
    difference = cases.count_difference(params, band, 10)
    assert abs(code - round(3387 / difference)) <= 1


# BENCH FIGURES

def row(case, corner, passed, **figures):
    return {"case": case, "corner": corner, "passed": passed, "reason": "" if passed else "seen", "figures": figures}


def test_cal_fail_flagged_needs_every_no_band_case():
    good = [row(name, corner, True, cal_fail_flagged=1) for corner in ("tt", "ss_hot") for name in logic.NO_BAND_CASES]
    assert logic.cal_fail_flagged(good) == 1
    assert logic.cal_fail_flagged(good[:-1]) == 0
    assert logic.cal_fail_flagged(list(reversed(good[1:]))) == 0
    failed = [dict(item) for item in good]
    failed[0] = row(logic.NO_BAND_CASES[0], "tt", False)
    assert logic.cal_fail_flagged(failed) == 0
    assert logic.cal_fail_flagged(list(reversed(failed))) == 0
    assert logic.cal_fail_flagged([]) == 0


def test_report_counts_failures():
    lines = []
    rows = [row("cold_start_n8_ds", "tt", True, lock_time_us=2.5), row("mode_switch", "tt", False)]
    logic.report(rows, 3, lines.append)
    assert "failures = 1" in lines
    assert "reset_unknown = 3" in lines
    assert "case_mode_switch_tt = 0" in lines
    assert "lock_time_us_cold_start_n8_ds_tt = 2.5000" in lines


def test_read_rows_rejects_garbled_lines(tmp_path):
    path = tmp_path / "rows.jsonl"
    path.write_text(json.dumps(row("a", "tt", True)) + "\nnot json\n")
    with pytest.raises(logic_run.LogicBenchError):
        logic_run.read_rows(path)
    path.write_text(json.dumps({"case": "a"}) + "\n")
    with pytest.raises(logic_run.LogicBenchError):
        logic_run.read_rows(path)


def test_params_file_missing_corner_fails():
    with pytest.raises(logic_run.LogicBenchError):
        logic.params_file("nokit_corner")
