import pytest

from benches import crossings

TABLES = [{"spec": [
    {"name": "release_aligned", "figure": "release.release_aligned", "min": 1},
    {"name": "quad_skew", "figure": "quad_skew.skew_3sigma_ps", "max": 10, "unit": "ps"},
    {"name": "jitter_stretch", "figure": "quad_skew.skew_3sigma_ps", "max": 3, "stretch": True},
]}]
BENCHES = ["release", "quad_skew"]
ONE = {"slow_cold": crossings.CROSSINGS["slow_cold"]}


def result_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row.split(':')[0]} | {row.split(':')[1]} |")]
    assert len(lines) == 1, text
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def write(results):
    results = {key: value + ("0123abcd",) for key, value in results.items()}
    return crossings.table_text(results, TABLES, BENCHES, ONE)


def test_first_line_says_generated():
    assert write({}).splitlines()[0] == crossings.GENERATED


def test_met_and_missed_rows():
    text = write({("release", "slow_cold"): (0, {"release_aligned": "1"}),
                  ("quad_skew", "slow_cold"): (0, {"quad_skew": "12.5"})})
    assert result_line(text, "release:release_aligned")[-2] == "met"
    assert result_line(text, "quad_skew:quad_skew")[-2] == "MISS"
    assert "| MISS | 1 |" in text and "| met | 1 |" in text


def test_min_row_below_its_limit_is_a_miss():
    text = write({("release", "slow_cold"): (0, {"release_aligned": "0"}),
                  ("quad_skew", "slow_cold"): (0, {"quad_skew": "9.5"})})
    assert result_line(text, "release:release_aligned")[-2] == "MISS"
    assert result_line(text, "quad_skew:quad_skew")[-2] == "met"


def test_missing_figure_is_missing_not_met():
    text = write({("release", "slow_cold"): (0, {}), ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    cells = result_line(text, "release:release_aligned")
    assert cells[-2] == "missing"
    assert cells[3] == ""
    assert "| met | 1 |" in text and "| missing | 1 |" in text


def test_garbled_figure_is_missing():
    for garbled in ("nan", "inf", "failed", "1.2.3", ""):
        text = write({("release", "slow_cold"): (0, {"release_aligned": garbled}),
                      ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
        assert result_line(text, "release:release_aligned")[-2] == "missing"


def test_failed_bench_without_a_figure_shows_its_exit_code():
    text = write({("release", "slow_cold"): (1, {}), ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    assert result_line(text, "release:release_aligned")[-2] == "missing (exit 1)"


def test_missed_row_with_nonzero_exit_is_judged_on_its_figure():
    text = write({("release", "slow_cold"): (1, {"release_aligned": "0.0"}),
                  ("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    assert result_line(text, "release:release_aligned")[-2] == "MISS"


def test_bench_not_run_is_marked_not_run():
    text = write({("quad_skew", "slow_cold"): (0, {"quad_skew": "1"})})
    assert result_line(text, "release:release_aligned")[-2] == "not run"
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
                                TABLES, BENCHES, ONE)
    assert result_line(text, "release:release_aligned")[-1] == "aaaa1111"
    assert result_line(text, "quad_skew:quad_skew")[-1] == "bbbb2222"


def test_records_of_earlier_runs_are_kept(tmp_path):
    (tmp_path / "slow_cold").mkdir()
    crossings.write_record("release", "slow_cold", 0, {"release_aligned": "1.0"}, "aaaa1111", 6.2, tmp_path)
    crossings.write_record("quad_skew", "slow_cold", 1, {}, "bbbb2222", 3.0, tmp_path)
    results = crossings.read_records(BENCHES, ONE, tmp_path)
    assert results == {("release", "slow_cold"): (0, {"release_aligned": "1.0"}, "aaaa1111"),
                       ("quad_skew", "slow_cold"): (1, {}, "bbbb2222")}
    text = crossings.table_text(results, TABLES, BENCHES, ONE)
    assert result_line(text, "release:release_aligned")[-2] == "met"
    assert result_line(text, "quad_skew:quad_skew")[-2] == "missing (exit 1)"


def test_garbled_record_fails(tmp_path):
    (tmp_path / "slow_cold").mkdir()
    (tmp_path / "slow_cold" / "release.json").write_text('{"exit": 0, "values": {')
    with pytest.raises(ValueError, match="not a crossing record"):
        crossings.read_records(BENCHES, ONE, tmp_path)
    (tmp_path / "slow_cold" / "release.json").write_text('{"exit": 0, "values": {}}')
    with pytest.raises(ValueError, match="not a crossing record"):
        crossings.read_records(BENCHES, ONE, tmp_path)
