import pathlib

import pytest

from benches import bench_times, margins

TABLES = [{"bench": [{"name": "osc"}, {"name": "quad_skew"}, {"name": "logic", "no_corners": "RTL"}],
           "spec": [
               {"name": "range_high", "figure": "osc.f_high_ghz", "min": 4.8, "unit": "GHz"},
               {"name": "quad_skew", "figure": "quad_skew.skew_3sigma_ps", "max": 10, "unit": "ps"},
               {"name": "power", "figure": "osc.power_mw", "max": 20, "corners": ["tt"]},
               {"name": "logic_bench", "figure": "logic.failures", "max": 0},
           ]}]
BENCHES = ["osc", "quad_skew"]


def cells(text, row, corner):
    found = [line for line in text.splitlines() if line.startswith(f"| {row} | ") and f"| {corner} |" in line]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},{value},,schematic\n" for row, corner, value in lines))


def test_benches_without_corners_are_left_out():
    assert margins.corner_benches(TABLES[0]) == BENCHES


def test_no_corner_bench_fails():
    with pytest.raises(ValueError):
        margins.corner_benches({"bench": [{"name": "logic", "no_corners": "RTL"}]})


def test_moved_is_doubled_less_base():
    assert margins.moved_text(5.0, 5.5, "ps") == "+0.5 (+10.0%)"
    assert margins.moved_text(5.5, 5.0, "ps") == "-0.5 (-9.1%)"
    assert margins.moved_text(0.0, 1.0, "ps") == "+1"
    assert margins.moved_text(None, 1.0, "ps") == ""


def test_no_share_for_decibels_or_percent():
    assert margins.moved_text(-66.7, -58.9, "dBc") == "+7.8"
    assert margins.moved_text(4.1, 7.5, "%") == "+3.4"


def test_a_row_that_falls_under_its_limit_at_2x_is_a_miss():
    rows = margins.table_rows(BENCHES, TABLES)
    base = {("range_high", "tt"): "5.0", ("range_high", "ss_hot"): "5.83", ("quad_skew", "ss_hot"): "6.81"}
    doubled = {("range_high", "tt"): "4.9", ("range_high", "ss_hot"): "4.7", ("quad_skew", "ss_hot"): "7.63"}
    text = margins.table_text(rows, base, doubled, {})
    assert cells(text, "range_high", "tt")[-1] == "met"
    assert cells(text, "range_high", "ss_hot")[-1] == "MISS"
    assert cells(text, "range_high", "ss_hot")[-2] == "-1.13 (-19.4%)"
    assert cells(text, "quad_skew", "ss_hot")[-1] == "met"
    assert cells(text, "quad_skew", "ss_hot")[-2] == "+0.82 (+12.0%)"


def test_a_max_row_over_its_limit_at_2x_is_a_miss():
    rows = margins.table_rows(BENCHES, TABLES)
    text = margins.table_text(rows, {("quad_skew", "tt"): "9.5"}, {("quad_skew", "tt"): "10.5"}, {})
    assert cells(text, "quad_skew", "tt")[-1] == "MISS"


def test_missing_or_garbled_figure_is_missing_not_met():
    rows = margins.table_rows(BENCHES, TABLES)
    text = margins.table_text(rows, {("quad_skew", "tt"): "6"}, {("quad_skew", "tt"): "nan"}, {})
    assert cells(text, "quad_skew", "tt")[-1] == "missing"
    assert cells(text, "quad_skew", "ff_cold")[-1] == "missing"
    assert cells(text, "quad_skew", "ff_cold")[3] == "missing"


def test_rows_keep_their_own_corners():
    rows = margins.table_rows(BENCHES, TABLES)
    text = margins.table_text(rows, {}, {}, {})
    assert sum(line.startswith("| power |") for line in text.splitlines()) == 1
    assert "logic_bench" not in text


def test_both_runs_are_named():
    text = margins.table_text([], {}, {}, {"osc": ("signoff sim on abc", None)})
    assert "| osc | signoff sim on abc | not run |" in text


def test_load_reads_each_bench_run(tmp_path):
    write_values(tmp_path / "2x" / "osc", [("range_high", "tt wire_cap=3e-16", "7.2")])
    (tmp_path / "2x" / "osc" / margins.RUN_NOTE).write_text("signoff sim on abc with wire_cap = 3e-16\n")
    values, runs = margins.read_load("2x", BENCHES, tmp_path)
    assert values == {("range_high", "tt"): "7.2"}
    assert runs == {"osc": "signoff sim on abc with wire_cap = 3e-16"}


def test_load_with_a_bench_folder_but_no_figures_fails(tmp_path):
    (tmp_path / "2x" / "osc").mkdir(parents=True)
    (tmp_path / "2x" / "osc" / margins.RUN_NOTE).write_text("signoff sim on abc\n")
    with pytest.raises(ValueError):
        margins.read_load("2x", BENCHES, tmp_path)


def test_values_file_is_read(tmp_path):
    write_values(tmp_path, [("quad_skew", "tt", "5.77"), ("quad_skew", "ss_hot", "6.77")])
    assert margins.read_values(tmp_path) == {("quad_skew", "tt"): "5.77", ("quad_skew", "ss_hot"): "6.77"}


def test_corner_is_read_before_the_settings(tmp_path):
    write_values(tmp_path, [("quad_skew", "tt wire_cap=3e-16", "6.1"), ("quad_skew", "ff_cold wire_cap=3e-16", "5.4")])
    assert margins.read_values(tmp_path) == {("quad_skew", "tt"): "6.1", ("quad_skew", "ff_cold"): "5.4"}


def test_row_twice_at_a_corner_fails(tmp_path):
    write_values(tmp_path, [("quad_skew", "tt", "6.1"), ("quad_skew", "tt wire_cap=3e-16", "5.4")])
    with pytest.raises(ValueError):
        margins.read_values(tmp_path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ValueError):
        margins.read_values(tmp_path)


def test_garbled_values_file_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("this is not,a values file\n1,2\n")
    with pytest.raises(ValueError):
        margins.read_values(tmp_path)


def test_unnamed_run_fails(tmp_path):
    with pytest.raises(ValueError):
        margins.read_run(tmp_path)
    (tmp_path / margins.RUN_NOTE).write_text("\n")
    with pytest.raises(ValueError):
        margins.read_run(tmp_path)


def test_block_replaced_between_marks():
    text = f"head\n{margins.BEGIN_MARK}\nold\n{margins.END_MARK}\ntail\n"
    assert bench_times.replace_block(text, "new", margins.BEGIN_MARK, margins.END_MARK) == "head\nnew\ntail\n"
    with pytest.raises(ValueError):
        bench_times.replace_block("no marks", "new", margins.BEGIN_MARK, margins.END_MARK)


class Finished:
    def __init__(self, code):
        self.returncode = code


def test_a_run_without_figures_leaves_no_name(tmp_path, monkeypatch):
    old = tmp_path / "2x" / "model"
    write_values(old, [("jitter", "tt", "1.4")])
    (old / margins.RUN_NOTE).write_text("signoff sim on an older commit\n")
    monkeypatch.setattr(margins.subprocess, "run", lambda *args, **kwargs: Finished(2))
    assert not margins.run_bench("model", "2x", 3, "abc", tmp_path)
    assert not old.exists()


def test_a_run_with_a_missed_row_is_named(tmp_path, monkeypatch):
    def run(args, **kwargs):
        write_values(pathlib.Path(args[args.index("--out") + 1]), [("jitter", "tt wire_cap=3e-16", "5")])
        return Finished(1)

    monkeypatch.setattr(margins.subprocess, "run", run)
    assert margins.run_bench("model", "2x", 3, "abc", tmp_path)
    assert margins.read_run(tmp_path / "2x" / "model") == "signoff sim on abc with wire_cap = 3e-16"
