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
        table[band, 0.35] = low
        table[band, 0.5] = (low + high) / 2
        table[band, 0.65] = high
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
    table[band, 0.5] = (table[band, 0.35] + table[band, 0.65]) / 2


def test_worst_pair_in_both_orders():
    for first, second in ((0.05, 0.2), (0.2, 0.05)):
        table = linear_table(4.0, 5.0, 0.1)
        open_gap(table, 0, first)
        open_gap(table, 2, second)
        span = {band: table[band, 0.65] - table[band, 0.35] for band in range(4)}
        expected = 100 * min(-first / min(span[0], span[1]), -second / min(span[2], span[3]))
        assert osc.figures(table, VDD)["overlap_min_pct"] == pytest.approx(expected)


def test_slope_deviation_known_answer():
    table = linear_table(4.0, 5.0, 0.1)
    for band in osc.BANDS:
        low, high = table[band, 0.35], table[band, 0.65]
        table[band, 0.5] = low + 0.6 * (high - low)
    # Lower half gains 1.2 times the mean, upper half 0.8 times.
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(20.0, abs=1e-6)


def test_only_bands_near_target_count():
    table = linear_table(4.0, 5.0, 0.1)
    for level in osc.LEVELS:
        table[15, level] = table[14, 0.35] * 0.5 + level   # far below 3.2 GHz, rough slope
    table[15, 0.5] = table[15, 0.35] + 0.9 * (table[15, 0.65] - table[15, 0.35])
    assert osc.figures(table, VDD)["slope_dev_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_falling_band_fails():
    table = linear_table(4.0, 5.0, 0.1)
    table[3, 0.65] = table[3, 0.35] * 0.9
    with pytest.raises(ngspice.SimulationError):
        osc.figures(table, VDD)


def test_missing_target_fails():
    with pytest.raises(ngspice.SimulationError):
        osc.figures(linear_table(8.0, 10.0, 0.01), VDD)


def test_missing_point_fails():
    table = linear_table(4.0, 5.0, 0.1)
    del table[7, 0.5]
    with pytest.raises(ngspice.SimulationError):
        osc.figures(table, VDD)
