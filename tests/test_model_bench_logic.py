from benches import model_bench


def cold(ratio, mode, lock_time, band=4, code=30, passed=True):
    return {"case": f"cold_start_n{ratio}_{mode}", "corner": "tt", "passed": passed, "reason": "" if passed else "seen",
            "figures": {"lock_time_us": lock_time, "band": band, "pump_code": code}}


def switch(passed=True, held=1):
    return {"case": "mode_switch", "corner": "tt", "passed": passed, "reason": "", "figures": {"mode_switch_locked": held}}


def every_cold_start(times):
    return [cold(ratio, mode, times[index]) for index, (ratio, mode) in
            enumerate((ratio, mode) for ratio in (8, 10, 12) for mode in ("ds", "conv"))]


def lines_of(rows):
    lines = []
    trims = model_bench.logic_report(rows, lines.append)
    return lines, trims


def test_lock_time_is_the_slowest_cold_start():
    times = [2.1, 2.6, 2.2, 2.3, 2.9, 2.4]
    for order in (times, list(reversed(times))):
        lines, trims = lines_of(every_cold_start(order) + [switch()])
        assert "lock_time_us = 2.9000" in lines
        assert "mode_switch_locked = 1" in lines
        assert trims[(12, "ds")] == (4, 30)
        assert len(trims) == 6


def test_a_failed_cold_start_leaves_no_lock_time():
    rows = every_cold_start([2.1] * 6)
    rows[3] = cold(10, "conv", 1.0, passed=False)
    lines, trims = lines_of(rows + [switch()])
    assert not any(line.startswith("lock_time_us =") for line in lines)
    assert (10, "conv") not in trims
    assert "logic_case_cold_start_n10_conv = 0" in lines


def test_mode_switch_figure():
    rows = every_cold_start([2.0] * 6)
    assert "mode_switch_locked = 0" in lines_of(rows + [switch(passed=False)])[0]
    assert "mode_switch_locked = 0" in lines_of(rows + [switch(held=0)])[0]
    assert not any(line.startswith("mode_switch_locked =") for line in lines_of(rows)[0])
