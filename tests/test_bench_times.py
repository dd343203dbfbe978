import os

import pytest

from benches import bench_times


def run_folder(root, stage, bench, corner, seconds, log=True):
    folder = root.joinpath(*([] if stage == "spec" else stage.split("/")), "spec", bench, corner)
    folder.mkdir(parents=True)
    start = folder / bench_times.START
    start.write_text("cd . && python3 -m benches.x\n")
    os.utime(start, (1000.0, 1000.0))
    if log:
        end = folder / bench_times.END
        end.write_text("x = 1\n")
        os.utime(end, (1000.0 + seconds, 1000.0 + seconds))


def test_minutes_of_each_run(tmp_path):
    run_folder(tmp_path, "spec", "osc", "tt", 90)
    run_folder(tmp_path, "spec", "osc", "ss_hot", 150)
    run_folder(tmp_path, "faults/pump_mirror_slip", "pump_match", "tt", 60)
    found = bench_times.bench_minutes(tmp_path)
    assert found == {("spec", "osc", "tt"): pytest.approx(1.5), ("spec", "osc", "ss_hot"): pytest.approx(2.5),
                     ("faults/pump_mirror_slip", "pump_match", "tt"): pytest.approx(1.0)}


def test_table_sums_stages_and_whole_run(tmp_path):
    minutes = {("spec", "osc", "tt"): 1.5, ("spec", "osc", "ff_cold"): 2.0, ("spec", "loop", "tt"): 10.0,
               ("faults/x", "model", "tt"): 4.0}
    text = bench_times.table_text(minutes, "a test run")
    assert "| spec | osc | 1.5 |  | 2.0 | 3.5 |" in text
    assert "| spec | all |  |  |  | 13.5 |" in text
    assert "| faults/x | all |  |  |  | 4.0 |" in text
    assert "17.5 bench-minutes" in text
    # the run's own stage comes before the faults, corners in tt, ss_hot, ff_cold order
    assert text.index("| spec | loop") < text.index("| faults/x")
    assert "| Stage | Bench | tt | ss_hot | ff_cold | Sum |" in text


def test_unfinished_run_fails(tmp_path):
    run_folder(tmp_path, "spec", "loop", "tt", 60, log=False)
    with pytest.raises(ValueError, match="wrote no"):
        bench_times.bench_minutes(tmp_path)


def test_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, "spec", "loop", "tt", -5)
    with pytest.raises(ValueError, match="older"):
        bench_times.bench_minutes(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no command bench"):
        bench_times.bench_minutes(tmp_path)
    with pytest.raises(ValueError, match="no run folder"):
        bench_times.bench_minutes(tmp_path / "absent")


def test_run_outside_a_corner_folder_fails(tmp_path):
    folder = tmp_path / "spec" / "osc"
    folder.mkdir(parents=True)
    (folder / bench_times.START).write_text("x\n")
    with pytest.raises(ValueError, match="spec/BENCH/CORNER"):
        bench_times.bench_minutes(tmp_path)


def test_block_replaced_between_marks():
    text = f"head\n{bench_times.BEGIN_MARK}\nold\n{bench_times.END_MARK}\ntail\n"
    assert bench_times.replace_block(text, "NEW") == "head\nNEW\ntail\n"
    with pytest.raises(ValueError):
        bench_times.replace_block("no marks here", "NEW")
    with pytest.raises(ValueError):
        bench_times.replace_block(text + text, "NEW")
