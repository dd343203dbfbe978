import math

import numpy as np
import pytest

from benches import divider_count, ngspice

RING_PERIOD = 0.2e-9
START = 1e-9


def ring_edges(cycles, period=RING_PERIOD, start=START):
    return start + 0.03e-9 + period * np.arange(cycles)


def divided_edges(ring, ratio, first=3, extra=(), missing=()):
    """clk_fb rising edges 25 ps after every ratio-th ring edge, from ring edge `first` on."""
    edges = [ring[index] + 25e-12 for index in range(first, len(ring), ratio)]
    edges = [edge for number, edge in enumerate(edges) if number not in missing]
    return np.sort(np.array(edges + list(extra)))


# PERIOD COUNTS

@pytest.mark.parametrize("ratio", [8, 10, 12])
def test_right_divider_counts_n_in_every_period(ratio):
    ring = ring_edges(divider_count.window_cycles(ratio) + 20)
    counts = divider_count.period_counts(ring, divided_edges(ring, ratio), START, divider_count.window_cycles(ratio))
    assert len(counts) >= divider_count.SKIPPED + divider_count.COUNTED
    assert counts == [ratio] * len(counts)
    assert divider_count.miscounted(counts, ratio) == 0


def test_a_divide_by_ten_read_as_twelve_miscounts_every_period():
    ring = ring_edges(200)
    counts = divider_count.period_counts(ring, divided_edges(ring, 10), START, divider_count.window_cycles(12))
    assert divider_count.miscounted(counts, 12) == divider_count.COUNTED
    assert divider_count.worst_error(counts, 12) == -2


def test_one_missing_clk_fb_edge_is_one_long_period():
    ring = ring_edges(200)
    # the third clk_fb edge is lost, so the second period holds 2 N cycles and the third no longer comes
    counts = divider_count.period_counts(ring, divided_edges(ring, 8, missing=(2,)), START,
                                         divider_count.window_cycles(8))
    assert counts == [8, 16]
    assert divider_count.miscounted(counts, 8) == 2
    assert divider_count.worst_error(counts, 8) == 8


def test_one_extra_clk_fb_edge_splits_a_period():
    ring = ring_edges(200)
    extra = divided_edges(ring, 10)[1] + 5 * RING_PERIOD
    counts = divider_count.period_counts(ring, divided_edges(ring, 10, extra=(extra,)), START,
                                         divider_count.window_cycles(10))
    assert counts == [10, 5, 5, 10]
    assert divider_count.miscounted(counts, 10) == 2
    assert abs(divider_count.worst_error(counts, 10)) == 5


def test_skipped_periods_do_not_count():
    ring = ring_edges(200)
    # a short first period after the release, then the right count
    divided = np.append(ring[0] + 25e-12, divided_edges(ring, 8))
    counts = divider_count.period_counts(ring, divided, START, divider_count.window_cycles(8))
    assert counts[:2] == [3, 8]
    assert divider_count.miscounted(counts, 8) == 0
    assert divider_count.miscounted(counts, 8, skipped=0) == 1


def test_counts_start_at_the_release():
    ring = ring_edges(200)
    divided = divided_edges(ring, 8)
    counts = divider_count.period_counts(ring, divided, divided[3] - 1e-12, 10 * 8)
    assert counts == [8] * 10


def test_a_dead_divider_is_every_period_miscounted_not_zero():
    ring = ring_edges(200)
    counts = divider_count.period_counts(ring, [], START, divider_count.window_cycles(8))
    assert counts == []
    assert divider_count.miscounted(counts, 8) == divider_count.COUNTED
    with pytest.raises(ValueError):
        divider_count.worst_error(counts, 8)


def test_periods_beyond_the_window_are_left_out():
    ring = ring_edges(400)
    counts = divider_count.period_counts(ring, divided_edges(ring, 12), START, divider_count.window_cycles(12))
    # 3.5 N cycles from the release, the first edge 3 cycles in, hold 3 whole periods
    assert len(counts) == 3


# WORST ERROR, EITHER ORDER

def test_worst_error_in_either_order():
    before = [8, 9, 6, 8, 8]
    after = [8, 6, 9, 8, 8]
    assert divider_count.worst_error(before, 8) == -2
    assert divider_count.worst_error(after, 8) == -2
    assert divider_count.worst_error([8, 11, 7, 8, 8], 8) == 3
    assert divider_count.worst_error([8, 7, 11, 8, 8], 8) == 3
    assert divider_count.miscounted(before, 8) == 2 and divider_count.miscounted(after, 8) == 2


# BAD INPUT

def test_too_few_ring_edges_fails():
    ring = ring_edges(20)
    with pytest.raises(ValueError, match="ring edges"):
        divider_count.period_counts(ring, divided_edges(ring, 8), START, divider_count.window_cycles(8))


def test_no_ring_edges_fails():
    with pytest.raises(ValueError):
        divider_count.period_counts([], [1e-9, 2e-9], START, 96)


@pytest.mark.parametrize("garbled", [[1e-9, math.nan, 3e-9], [1e-9, math.inf], [3e-9, 2e-9, 4e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(garbled):
    ring = ring_edges(200)
    with pytest.raises(ValueError):
        divider_count.period_counts(garbled, divided_edges(ring, 8), START, 96)
    with pytest.raises(ValueError):
        divider_count.period_counts(ring, garbled, START, 96)


def test_start_that_is_not_a_time_fails():
    ring = ring_edges(200)
    with pytest.raises(ValueError):
        divider_count.period_counts(ring, divided_edges(ring, 8), math.nan, 96)


# CODES

def test_ratio_codes_follow_the_divider():
    assert divider_count.RATIOS == {8: (0, 0), 10: (1, 0), 12: (0, 1)}
    assert divider_count.CASES == ((0, 0.65), (15, 0.35))


# WAVEFORM FILE

HEADER = "time v(ck) v(fb) v(qrst)"


def run_file(tmp_path, times):
    rows = [f"{time:.10e} 0.1 0.2 0.3" for time in times]
    path = tmp_path / "run.txt"
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


def test_repeated_closing_point_is_left_out(tmp_path):
    times = [k * 1e-12 for k in range(12)]
    table = divider_count.load_run(run_file(tmp_path, times + [times[-1]]), ["ck", "fb", "qrst"])
    assert list(table["t"]) == pytest.approx(times)
    # the run's own file is kept as ngspice wrote it
    assert (tmp_path / "run.txt").read_text().count("\n") == 14


def test_repeated_time_inside_the_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="increasing"):
        divider_count.load_run(run_file(tmp_path, [0, 1e-12, 1e-12] + [k * 1e-12 for k in range(2, 12)]),
                               ["ck", "fb", "qrst"])


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        divider_count.load_run(tmp_path / "none.txt", ["ck", "fb", "qrst"])


# STEP LIMITS

class Stalls:
    """run_case stand-in that stops with a small time step above a given limit."""

    def __init__(self, below, message="doAnalyses: TRAN:  Timestep too small; time = 4.4e-09"):
        self.below = below
        self.message = message
        self.runs = []

    def __call__(self, ctx, band, level, ratio, stop, step, name):
        self.runs.append((name, step))
        if step > self.below:
            raise ngspice.SimulationError(f"ngspice reported '{self.message}' in {name}.log")
        return "edges", "divided", 1e-9


def test_stalled_run_steps_down_and_keeps_the_limit(monkeypatch):
    stalls = Stalls(below=5e-12)
    monkeypatch.setattr(divider_count, "run_case", stalls)
    result, step, limits = divider_count.run_limited(None, 15, 0.35, 8, 80e-9, 13e-12, (8e-12, 6e-12, 4e-12))
    assert step == 4e-12
    assert limits == (4e-12,)
    assert [name for name, _ in stalls.runs] == ["b15_n08", "b15_n08_6ps", "b15_n08_4ps"]
    assert result == ("edges", "divided", 1e-9)


def test_first_limit_that_runs_is_kept(monkeypatch):
    stalls = Stalls(below=7e-12)
    monkeypatch.setattr(divider_count, "run_case", stalls)
    _, step, limits = divider_count.run_limited(None, 15, 0.35, 8, 80e-9, 13e-12, (8e-12, 6e-12, 4e-12))
    assert (step, limits) == (6e-12, (6e-12, 4e-12))


def test_stall_at_the_last_limit_fails(monkeypatch):
    monkeypatch.setattr(divider_count, "run_case", Stalls(below=1e-12))
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        divider_count.run_limited(None, 15, 0.35, 8, 80e-9, 13e-12, (8e-12, 4e-12))


def test_stall_under_the_limit_is_not_retried(monkeypatch):
    # a 2.5 ps step that the ring frequency set, not the limit, stalls: a smaller limit cannot help
    stalls = Stalls(below=1e-12)
    monkeypatch.setattr(divider_count, "run_case", stalls)
    with pytest.raises(ngspice.SimulationError):
        divider_count.run_limited(None, 0, 0.65, 8, 20e-9, 2.5e-12, (8e-12, 4e-12))
    assert len(stalls.runs) == 1


def test_other_failures_are_not_retried(monkeypatch):
    stalls = Stalls(below=1e-12, message="Error: measure out of interval")
    monkeypatch.setattr(divider_count, "run_case", stalls)
    with pytest.raises(ngspice.SimulationError, match="out of interval"):
        divider_count.run_limited(None, 15, 0.35, 8, 80e-9, 13e-12, (8e-12, 4e-12))
    assert len(stalls.runs) == 1


# SHARED DECK

def test_deck_is_the_osc_circuit_with_the_release():
    class Corner:
        vdd = 0.7

    text = divider_count.circuit(Corner(), 15, 0.35, 10)
    assert "Vband3 band3_drive 0 0.7" in text and "Vband0 band0_drive 0 0.7" in text
    assert "Vcontrol control_drive 0 0.245000" in text
    assert "Vn_sel0 n_sel0_src 0 0.7" in text and "Vn_sel1 n_sel1_src 0 0\n" in text
    assert "Vrst rst_src 0 PWL(0 0.7 7.500000e-10 0.7" in text
    assert text.count("feedback_divider") == 1 and text.count("ring_vco") == 1
    assert "Vfb_reset" not in text and "Vr0 r0_drive" not in text
    assert text.rstrip().endswith("v(ph7)=0.7")


def test_stall_under_the_first_limit_goes_on_to_a_smaller_one(monkeypatch):
    # 7.7 ps from the frequency guess, under the 8 ps limit, stalls; 6 ps still cuts it
    stalls = Stalls(below=6.5e-12)
    monkeypatch.setattr(divider_count, "run_case", stalls)
    _, step, limits = divider_count.run_limited(None, 15, 0.35, 8, 80e-9, 7.7e-12, (8e-12, 6e-12, 4e-12))
    assert (step, limits) == (6e-12, (6e-12, 4e-12))
    assert [step for _, step in stalls.runs] == [7.7e-12, 6e-12]


def test_stall_between_limits_skips_the_one_that_does_not_cut_the_step(monkeypatch):
    # 5.56 ps from the frequency guess stalls; 6 ps would not cut it, 4 ps does
    stalls = Stalls(below=5e-12)
    monkeypatch.setattr(divider_count, "run_case", stalls)
    _, step, limits = divider_count.run_limited(None, 15, 0.35, 8, 30e-9, 5.56e-12, (8e-12, 6e-12, 4e-12))
    assert (step, limits) == (4e-12, (4e-12,))
    assert stalls.runs == [("b15_n08", 5.56e-12), ("b15_n08_4ps", 4e-12)]


def test_known_frequency_run_holds_more_than_a_cycle_in_hand():
    # the release falls 50 ps after the R0 edge and an edge may fall just outside the run, so a
    # run sized from a known frequency needs more than one ring cycle over the window
    for ratio in divider_count.RATIOS:
        assert (divider_count.LENGTH_MARGIN - 1) * divider_count.window_cycles(ratio) > 1.2
