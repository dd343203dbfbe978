import json
import math
import pathlib
import types

import numpy as np
import pytest

from benches import model_bench
from benches import ngspice
from benches import plot_phase_noise
from model import parameters

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"

# one source a part, each a different size, so a swapped or dropped part shows
KNOWN = {"ring": 3.0, "pumps": 0.5, "filter_r": 1.0, "ref_buffer": 0.04, "quad_divider": 0.03,
         "pfd": 0.12, "feedback_divider": 0.0, "out_buffer": 0.02}


# PARTS AND TOTAL

def test_parts_and_total_from_known_sources():
    parts, total = model_bench.noise_parts(KNOWN)
    assert list(parts) == ["ring", "pumps", "filter_r", "clock_path", "out_buffer"]
    assert parts["clock_path"] == pytest.approx(0.13, rel=1e-12)
    assert parts["ring"] == 3.0 and parts["filter_r"] == 1.0 and parts["out_buffer"] == 0.02
    assert total == pytest.approx(math.sqrt(9 + 0.25 + 1 + 0.0169 + 0.0004), rel=1e-12)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_missing_part_fails(name):
    sources = {key: value for key, value in KNOWN.items() if key != name}
    with pytest.raises(ValueError, match=name):
        model_bench.noise_parts(sources)


@pytest.mark.parametrize("value", [float("nan"), -0.1, float("inf")])
def test_garbled_part_fails(value):
    with pytest.raises(ValueError, match="pumps"):
        model_bench.noise_parts({**KNOWN, "pumps": value})


def test_unknown_source_fails():
    with pytest.raises(ValueError, match="bias_gen"):
        model_bench.noise_parts({**KNOWN, "bias_gen": 0.1})


# BENCH ROWS FROM FAKE RUNS

def fake_ring(band, vctrl, offsets):
    offsets = np.asarray(offsets, dtype=float)
    level = -80.0 - 20 * np.log10(offsets / 1e6)
    return {"frequency_hz": 4.8e9, "power_w": 1.2e-3, "offsets_hz": offsets, "l_dbc_hz": level,
            "l_thermal_dbc_hz": level - 1, "l_flicker_dbc_hz": level - 7, "flicker_corner_hz": 0.4e6,
            "fom_dbc_hz": -161.0, "isf_rms": 0.3, "kick_linearity": 0.05, "band": band, "vctrl": vctrl}


def fake_estimate(sources):
    def estimate(ctx, vctrl, kvco, code, ring, static_error_s=0.0, pulse_ratio=1.0):
        offsets = np.logspace(5, math.log10(2e8), 5)
        return {"corner": ctx.name, "vctrl_v": vctrl, "kvco_hz_per_v": kvco, "pump_code": code,
                "pump_current_a": 9e-6, "bandwidth_hz": 15e6, "reset_share": 0.02, "clock_rows": [],
                "static_error_s": static_error_s, "ring_included": ring is not None,
                "by_source_ps": dict(sources), "rj_ps": math.sqrt(sum(v ** 2 for v in sources.values())),
                "offsets_hz": offsets, "carrier_hz": 4.8e9,
                "l_dbc_hz_by_source": {name: -100 - 10 * np.log10(offsets / 1e5) for name in sources},
                "l_dbc_hz_total": -95 - 10 * np.log10(offsets / 1e5)}
    return estimate


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.ring_noise, "ring_phase_noise", lambda ctx, band, vctrl, offsets:
                        fake_ring(band, vctrl, offsets))
    ctx = types.SimpleNamespace(name="tt", workdir=tmp_path)
    return ctx, parameters.load(TYPICAL)


def test_bench_prints_rj_from_its_parts(bench, monkeypatch):
    ctx, params = bench
    monkeypatch.setattr(model_bench.loop_noise, "estimate", fake_estimate(KNOWN))
    lines = []
    model_bench.noise_report(model_bench.noise_estimate(ctx, params, log=lambda line: None), out=lines.append)
    found = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(found["rj_ps"]) == pytest.approx(math.sqrt(9 + 0.25 + 1 + 0.0169 + 0.0004), abs=1e-4)
    assert float(found["rj_clock_path_ps"]) == pytest.approx(0.13, abs=1e-4)
    assert float(found["ring_l_1mhz_dbc_hz"]) == pytest.approx(-80.0, abs=0.01)
    assert float(found["ring_power_uw"]) == pytest.approx(1200.0)
    assert float(found["ring_flicker_corner_mhz"]) == pytest.approx(0.4)
    # the typical file's trim at N = 12, double-sampling mode
    assert found["noise_band"] == "5" and found["noise_code"] == "17"
    assert any("estimate" in line for line in lines if line.startswith("#"))
    saved = json.loads((ctx.workdir / model_bench.NOISE_FILE).read_text())
    assert saved["rj_ps"] == pytest.approx(float(found["rj_ps"]), abs=1e-4)
    assert saved["corner"] == "tt" and saved["ring_included"]


def test_bench_fails_without_the_ring(bench, monkeypatch):
    ctx, params = bench
    sources = {key: value for key, value in KNOWN.items() if key != "ring"}
    monkeypatch.setattr(model_bench.loop_noise, "estimate", fake_estimate(sources))
    with pytest.raises(ValueError, match="ring"):
        model_bench.noise_estimate(ctx, params, log=lambda line: None)


def test_bench_exits_nonzero_when_the_ring_run_fails(tmp_path, monkeypatch, capsys):
    def broken(ctx, params, log=print, ring=None):
        raise ngspice.SimulationError("kick run: too few rising edges")
    monkeypatch.setattr(model_bench, "fit", lambda ctx, **options: (parameters.load(TYPICAL), 0.35, [], None))
    monkeypatch.setattr(model_bench, "pulse_report", lambda pulses: None)
    monkeypatch.setattr(model_bench, "report", lambda params, hold: None)
    monkeypatch.setattr(model_bench, "noise_estimate", broken)
    monkeypatch.setattr(model_bench.parameters, "save", lambda params, path: None)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.guarded(["--corner", "tt", "--workdir", str(tmp_path / "run")]) == 1
    assert "too few rising edges" in capsys.readouterr().err


# WORST CORNER FOR THE PLOT

def noise_result(tmp_path, corner, rj_ps, changes=None):
    offsets = [1e5, 1e6, 2e8]
    data = {"corner": corner, "run": f"build/signoff/model_{corner}", "offsets_hz": offsets,
            "l_dbc_hz_by_source": {"ring": [-60, -80, -140], "pumps": [-90, -100, -150]},
            "l_dbc_hz_total": [-60, -80, -140], "by_source_ps": {"ring": rj_ps, "pumps": 0.1},
            "rj_ps": rj_ps, "ring_included": True, "carrier_hz": 4.8e9}
    data.update(changes or {})
    path = tmp_path / f"{corner}.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_plot_takes_the_worst_corner_in_both_orders(tmp_path, order, capsys):
    paths = [noise_result(tmp_path, "tt", 2.1), noise_result(tmp_path, "ss_hot", 2.6),
             noise_result(tmp_path, "ff_cold", 1.9)][::order]
    assert plot_phase_noise.worst([plot_phase_noise.load(path) for path in paths])["corner"] == "ss_hot"
    out = tmp_path / "plot.png"
    assert plot_phase_noise.main([str(path) for path in paths] + ["--out", str(out)]) == 0
    assert "ss_hot" in capsys.readouterr().out and out.stat().st_size > 1000


@pytest.mark.parametrize("changes", [{"ring_included": False}, {"rj_ps": float("nan")},
                                     {"by_source_ps": {"ring": 2.0}}])
def test_plot_refuses_a_result_short_of_a_part(tmp_path, changes):
    with pytest.raises(ValueError):
        plot_phase_noise.load(noise_result(tmp_path, "tt", 2.0, changes))
    assert plot_phase_noise.main([str(noise_result(tmp_path, "tt", 2.0, changes)),
                                  "--out", str(tmp_path / "plot.png")]) == 1


def test_plot_needs_a_result():
    with pytest.raises(ValueError):
        plot_phase_noise.worst([])
