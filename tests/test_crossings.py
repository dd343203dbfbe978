import subprocess

import pytest

from benches import crossings

TABLES = [{"spec": [
    {"name": "release_aligned", "figure": "release.release_aligned", "min": 1},
    {"name": "quad_skew", "figure": "quad_skew.skew_3sigma_ps", "max": 10, "unit": "ps"},
    {"name": "jitter_stretch", "figure": "quad_skew.skew_3sigma_ps", "max": 3, "stretch": True},
]}]
BENCHES = ["release", "quad_skew"]
ONE = {"slow_cold": crossings.CROSSINGS["slow_cold"]}
SINCE = {("release", "slow_cold"): "unchanged", ("quad_skew", "slow_cold"): "unchanged"}


def result_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row.split(':')[0]} | {row.split(':')[1]} |")]
    assert len(lines) == 1, text
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def write(results):
    results = {key: value + ("0123abcd",) for key, value in results.items()}
    return crossings.table_text(results, TABLES, {key: "unchanged" for key in results}, BENCHES, ONE)


def test_first_line_says_generated():
    assert write({}).splitlines()[0] == crossings.GENERATED


def test_met_and_missed_rows():
    text = write({("release", "slow_cold"): (0, {"release_aligned": "1"}),
                  ("quad_skew", "slow_cold"): (0, {"quad_skew": "12.5"})})
    assert result_line(text, "release:release_aligned")[-3] == "met"
    assert result_line(text, "quad_skew:quad_skew")[-3] == "MISS"
    assert "| MISS | 1 |" in text and "| met | 1 |" in text


def test_min_row_below_its_limit_is_a_miss():
    text = write({("release", "slow_cold"): (0, {"release_aligned": "0"}),
                  ("quad_skew", "slow_cold"): (0, {"quad_skew": "9.5"})})
    assert result_line(text, "release:release_aligned")[-3] == "MISS"
    assert result_line(text, "quad_skew:quad_skew")[-3] == "met"


def test_missing_figure_is_missing_not_met():
    text = write({("release", "slow_cold"): (0, {}), ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    cells = result_line(text, "release:release_aligned")
    assert cells[-3] == "missing"
    assert cells[3] == ""
    assert "| met | 1 |" in text and "| missing | 1 |" in text


def test_garbled_figure_is_missing():
    for garbled in ("nan", "inf", "failed", "1.2.3", ""):
        text = write({("release", "slow_cold"): (0, {"release_aligned": garbled}),
                      ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
        assert result_line(text, "release:release_aligned")[-3] == "missing"


def test_failed_bench_without_a_figure_shows_its_exit_code():
    text = write({("release", "slow_cold"): (1, {}), ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    assert result_line(text, "release:release_aligned")[-3] == "missing (exit 1)"


def test_missed_row_with_nonzero_exit_is_judged_on_its_figure():
    text = write({("release", "slow_cold"): (1, {"release_aligned": "0.0"}),
                  ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    assert result_line(text, "release:release_aligned")[-3] == "MISS"


def test_bench_not_run_is_marked_not_run():
    text = write({("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    assert result_line(text, "release:release_aligned")[-3] == "not run"
    assert "| met | 1 |" in text and "| not run | 1 |" in text


def test_stretch_rows_are_left_out():
    assert [row["name"] for row in crossings.rows_of("quad_skew", TABLES)] == ["quad_skew"]


def test_every_crossing_sets_its_keys_as_separate_at_options():
    args = crossings.command("release", "fast_hot_low_supply", "out")
    assert args[:4] == ["signoff", "sim", crossings.CONFIG, "release"]
    assert args[args.index("--corner") + 1] == "ff_cold"
    assert args[args.index("-j") + 1] == "1"
    pairs = [args[index + 1] for index, arg in enumerate(args) if arg == "--at"]
    assert pairs == ["temp=125", "vdd=0.665"]


def test_slow_cold_runs_first():
    assert list(crossings.CROSSINGS)[0] == "slow_cold"
    assert crossings.CROSSINGS["slow_cold"] == ("ss_hot", {"temp": "-40"})


def test_each_row_names_the_commit_it_ran_on():
    text = crossings.table_text({("release", "slow_cold"): (0, {"release_aligned": "1"}, "aaaa1111"),
                                 ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"}, "bbbb2222")},
                                TABLES, SINCE, BENCHES, ONE)
    assert result_line(text, "release:release_aligned")[-2] == "aaaa1111"
    assert result_line(text, "quad_skew:quad_skew")[-2] == "bbbb2222"


def test_records_of_earlier_runs_are_kept(tmp_path):
    (tmp_path / "slow_cold").mkdir()
    crossings.write_record("release", "slow_cold", 0, {"release_aligned": "1.0"}, "aaaa1111", 6.2, tmp_path)
    crossings.write_record("quad_skew", "slow_cold", 1, {}, "bbbb2222", 3.0, tmp_path)
    results = crossings.read_records(BENCHES, ONE, tmp_path)
    assert results == {("release", "slow_cold"): (0, {"release_aligned": "1.0"}, "aaaa1111"),
                       ("quad_skew", "slow_cold"): (1, {}, "bbbb2222")}
    text = crossings.table_text(results, TABLES, SINCE, BENCHES, ONE)
    assert result_line(text, "release:release_aligned")[-3] == "met"
    assert result_line(text, "quad_skew:quad_skew")[-3] == "missing (exit 1)"


def test_garbled_record_fails(tmp_path):
    (tmp_path / "slow_cold").mkdir()
    (tmp_path / "slow_cold" / "release.json").write_text('{"exit": 0, "values": {')
    with pytest.raises(ValueError, match="not a crossing record"):
        crossings.read_records(BENCHES, ONE, tmp_path)
    (tmp_path / "slow_cold" / "release.json").write_text('{"exit": 0, "values": {}}')
    with pytest.raises(ValueError, match="not a crossing record"):
        crossings.read_records(BENCHES, ONE, tmp_path)


# CELLS SINCE THE RUN

CONFIG = {"bench": [{"name": "release", "cell": ["ref_buffer", "quad_divider"]},
                    {"name": "quad_skew", "cell": ["quad_divider", "pfd"]},
                    {"name": "loop", "cell": ["pfd"]}]}


def git(root, *args):
    result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True)
    return result.stdout.strip()


@pytest.fixture
def repository(tmp_path):
    """Two commits: every cell, then a change to ref_buffer alone."""
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "bench@example.com")
    git(tmp_path, "config", "user.name", "bench")
    (tmp_path / "spice").mkdir()
    for cell in ("ref_buffer", "quad_divider", "pfd", "hueds_core"):
        (tmp_path / "spice" / f"{cell}.sp").write_text(f".subckt {cell} a\n.ends {cell}\n")
    (tmp_path / "README.md").write_text("first\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "cells")
    first = git(tmp_path, "rev-parse", "--short=12", "HEAD")
    (tmp_path / "spice" / "ref_buffer.sp").write_text(".subckt ref_buffer a b\n.ends ref_buffer\n")
    (tmp_path / "README.md").write_text("second\n")
    git(tmp_path, "commit", "-q", "-am", "ref_buffer")
    return tmp_path, first


def test_cell_files_follow_the_bench_cell_list():
    assert crossings.cell_files("release", CONFIG) == ["spice/ref_buffer.sp", "spice/quad_divider.sp"]
    assert crossings.cell_files("loop", CONFIG) == ["spice/pfd.sp", "spice/hueds_core.sp"]
    with pytest.raises(ValueError, match="nokit"):
        crossings.cell_files("nokit", CONFIG)


def test_row_on_unchanged_cells_reads_unchanged(repository):
    root, first = repository
    assert crossings.cells_since(first, crossings.cell_files("quad_skew", CONFIG), root) == "unchanged"


def test_row_whose_cell_changed_reads_changed(repository):
    root, first = repository
    assert crossings.cells_since(first, crossings.cell_files("release", CONFIG), root) == "changed"
    head = git(root, "rev-parse", "HEAD")
    assert crossings.cells_since(head, crossings.cell_files("release", CONFIG), root) == "unchanged"


def test_change_to_the_core_marks_only_benches_that_include_it(repository):
    root, _ = repository
    before = git(root, "rev-parse", "HEAD")
    (root / "spice" / "hueds_core.sp").write_text(".subckt hueds_core a b\n.ends hueds_core\n")
    git(root, "commit", "-q", "-am", "core")
    assert crossings.cells_since(before, crossings.cell_files("loop", CONFIG), root) == "changed"
    assert crossings.cells_since(before, crossings.cell_files("quad_skew", CONFIG), root) == "unchanged"


def test_run_with_uncommitted_changes_reads_unknown(repository):
    root, first = repository
    assert crossings.cells_since(f"{first} with uncommitted changes", ["spice/pfd.sp"], root) == "unknown"


def test_commit_that_does_not_exist_fails(repository):
    root, _ = repository
    with pytest.raises(ValueError, match="not in the repository"):
        crossings.cells_since("0123456789ab", ["spice/pfd.sp"], root)
    with pytest.raises(ValueError):
        crossings.cells_since("", ["spice/pfd.sp"], root)


def test_table_marks_stale_rows(repository):
    root, first = repository
    head = git(root, "rev-parse", "--short=12", "HEAD")
    results = {("release", "slow_cold"): (0, {"release_aligned": "1"}, first),
               ("quad_skew", "slow_cold"): (0, {"quad_skew": "3"}, first)}
    text = crossings.table_text(results, TABLES, crossings.staleness(results, CONFIG, root), BENCHES, ONE)
    assert result_line(text, "release:release_aligned")[-1] == "changed"
    assert result_line(text, "quad_skew:quad_skew")[-1] == "unchanged"
    assert "| stale (cells changed or unknown) | 1 |" in text
    results[("release", "slow_cold")] = (0, {"release_aligned": "1"}, head)
    text = crossings.table_text(results, TABLES, crossings.staleness(results, CONFIG, root), BENCHES, ONE)
    assert result_line(text, "release:release_aligned")[-1] == "unchanged"
    assert "| stale (cells changed or unknown) | 0 |" in text


def test_table_fails_on_a_record_without_its_staleness():
    results = {("release", "slow_cold"): (0, {"release_aligned": "1"}, "aaaa1111")}
    with pytest.raises(KeyError):
        crossings.table_text(results, TABLES, {}, BENCHES, ONE)


def test_divider_count_is_among_the_crossings():
    assert "divider_count" in crossings.BENCHES
