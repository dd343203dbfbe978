import json
import pathlib

import numpy as np
import pytest

from model import parameters

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"


def typical_dict():
    return json.loads(TYPICAL.read_text())


def write(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_typical_file_reads():
    params = parameters.load(TYPICAL)
    assert params.divide_ratio == 12 and params.mode_code == 2
    assert params.filter_r_ohm == pytest.approx(9.3e3)
    assert params.filter_cz_f == pytest.approx(5.5e-12)
    assert params.filter_cp_f == pytest.approx(0.29e-12)
    assert params.pfd_reset_delay_s == pytest.approx(38e-12)
    assert params.pump1_up_current_a[17] == pytest.approx(17 * 0.5e-6)
    assert len(params.band_frequencies_hz) == 16


def test_round_trip(tmp_path):
    params = parameters.load(TYPICAL)
    changed = params.replace(vctrl_leakage_a=-0.3e-6, reference_quad_spacings_s=[1.26e-9, 1.24e-9, 1.25e-9, 1.25e-9])
    path = tmp_path / "out.json"
    parameters.save(changed, path)
    assert parameters.load(path) == changed
    assert parameters.load(path) != params


def test_integer_fields_accept_whole_floats(tmp_path):
    data = typical_dict()
    data["divide_ratio"] = 10.0
    assert parameters.load(write(tmp_path, data)).divide_ratio == 10


@pytest.mark.parametrize("name", ["filter_r_ohm", "band_frequencies_hz", "pump2_dn_current_a", "mode_code",
                                  "pump1_pulse_gain"])
def test_missing_field(tmp_path, name):
    data = typical_dict()
    del data[name]
    with pytest.raises(parameters.ParameterError, match=name):
        parameters.load(write(tmp_path, data))


def test_extra_field(tmp_path):
    data = typical_dict()
    data["filter_r"] = 9300.0
    with pytest.raises(parameters.ParameterError, match="filter_r"):
        parameters.load(write(tmp_path, data))


def test_generator_is_optional_and_kept(tmp_path):
    data = typical_dict()
    assert "generator" not in data
    data["generator"] = "written by a bench"
    params = parameters.load(write(tmp_path, data))
    assert params.generator == "written by a bench"
    parameters.save(params, tmp_path / "out.json")
    lines = (tmp_path / "out.json").read_text().splitlines()
    assert lines[0] == '{ "generator": "written by a bench",'
    assert parameters.load(tmp_path / "out.json") == params


@pytest.mark.parametrize("value", [3, None, ["bench"]])
def test_generator_must_be_text(tmp_path, value):
    data = typical_dict()
    data["generator"] = value
    with pytest.raises(parameters.ParameterError, match="generator"):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("name, value", [
    ("filter_cz_f", "5.5p"),
    ("filter_cp_f", None),
    ("pfd_reset_delay_s", True),
    ("supply_v", [0.7]),
    ("pump1_up_current_a", "none"),
    ("band_control_points_v", [0.2, "0.3", 0.4, 0.5, 0.6]),
    ("reference_quad_spacings_s", [1.25e-9, 1.25e-9, None, 1.25e-9]),
], ids=["text", "null", "bool", "list for scalar", "text for list", "text in list", "null in list"])
def test_non_numeric_field(tmp_path, name, value):
    data = typical_dict()
    data[name] = value
    with pytest.raises(parameters.ParameterError, match=name):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("name, value", [
    ("divide_ratio", 9),
    ("divide_ratio", 12.5),
    ("mode_code", 4),
    ("filter_r_ohm", 0.0),
    ("filter_cp_f", -1e-13),
    ("pfd_reset_delay_s", -1e-12),
    ("pump1_up_current_a", [1e-6] * 63),
    ("feedback_quad_spacings_s", [1.25e-9] * 3),
    ("feedback_quad_spacings_s", [1.25e-9, 0.0, 1.25e-9, 1.25e-9]),
    ("band_control_points_v", [0.175, 0.35, 0.245, 0.455, 0.525]),
    ("band_frequencies_hz", [[4.8e9, 4.7e9, 4.9e9, 5.0e9, 5.1e9]]),
    ("band_frequencies_hz", [[4.8e9, 4.9e9, 5.0e9]]),
    ("band_frequencies_hz", []),
], ids=["odd ratio", "fraction", "mode", "zero R", "negative Cp", "negative delay", "63 codes",
        "three spacings", "zero spacing", "points out of order", "falling band", "short band", "no band"])
def test_out_of_range_field(tmp_path, name, value):
    data = typical_dict()
    data[name] = value
    with pytest.raises(parameters.ParameterError, match=name):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("text", ["", "{", '{"filter_r_ohm": 9300,}', "[1, 2, 3]", "null", '"params"'],
                         ids=["empty", "open brace", "trailing comma", "list", "null", "string"])
def test_garbled_file(tmp_path, text):
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, text))


def test_non_finite_value(tmp_path):
    text = TYPICAL.read_text().replace('"vctrl_leakage_a": 0.0', '"vctrl_leakage_a": NaN')
    assert "NaN" in text
    with pytest.raises(parameters.ParameterError, match="vctrl_leakage_a"):
        parameters.load(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "absent.json")


def test_mode_names():
    assert parameters.mode_code("ds") == 2
    assert parameters.mode_code("conv") == 1
    with pytest.raises(parameters.ParameterError):
        parameters.mode_code("double")


# PULSE GAIN ROWS

def test_pulse_rows_read_sorted(tmp_path):
    data = typical_dict()
    data["pump1_pulse_gain"] = [[40, 1, 0.36, 0.7], [40, 0, 0.36, 0.85], [33, 0, 0.36, 0.9]]
    params = parameters.load(write(tmp_path, data))
    assert params.pump1_pulse_gain == [[33, 0, 0.36, 0.9], [40, 0, 0.36, 0.85], [40, 1, 0.36, 0.7]]
    path = tmp_path / "out.json"
    parameters.save(params, path)
    assert parameters.load(path) == params


@pytest.mark.parametrize("rows, match", [
    ([[33, 0, 0.36]], "expected 4 values"),
    ([[33, 0, 0.36, "0.9"]], "not a number"),
    ([[33, 0, 0.36, -0.9]], "ratio"),
    ([[33, 0, 0.36, 0.0]], "ratio"),
    ([[33, 0, 0.36, 2.5]], "ratio"),
    ([[33.5, 0, 0.36, 0.9]], "code"),
    ([[64, 0, 0.36, 0.9]], "code"),
    ([[33, 2, 0.36, 0.9]], "x2"),
    ([[33, 0, -0.36, 0.9]], "hold_v"),
    ([[33, 0, 0.36, 0.9], [33, 0, 0.40, 0.8]], "twice"),
    ({"33": 0.9}, "list"),
])
def test_garbled_pulse_rows(tmp_path, rows, match):
    data = typical_dict()
    data["pump1_pulse_gain"] = rows
    with pytest.raises(parameters.ParameterError, match=match):
        parameters.load(write(tmp_path, data))


# BANDS NOT MEASURED

def partial(params, kept):
    return params.replace(band_frequencies_hz=[row if band in kept else None
                                               for band, row in enumerate(params.band_frequencies_hz)])


def test_a_band_not_measured_reads_back_as_none(tmp_path):
    params = partial(parameters.load(TYPICAL), {0, 4, 5, 6, 8})
    path = tmp_path / "partial.json"
    parameters.save(params, path)
    again = parameters.load(path)
    assert again == params and again.band_frequencies_hz[1] is None
    assert parameters.measured_bands(again) == [0, 4, 5, 6, 8]
    data = typical_dict()
    data["band_frequencies_hz"] = [None] * 16
    with pytest.raises(parameters.ParameterError, match="no band was measured"):
        parameters.from_dict(data)


def test_a_band_not_measured_is_never_used():
    from model import linear, loop, plant

    full = parameters.load(TYPICAL)
    target = 12 * full.reference_frequency_hz
    chosen = linear.choose_band(full, target)
    kept = {0, chosen - 1, chosen, chosen + 1}
    params = partial(full, kept)
    # the choice among the measured bands is the whole table's, and every other band refuses
    assert linear.choose_band(params, target) == chosen
    assert linear.band_step_hz(params, chosen) == pytest.approx(linear.band_step_hz(full, chosen))
    missing = max(kept) + 1
    for call in (lambda: linear.lock_voltage_v(params, missing, target),
                 lambda: linear.gain_fit_hz_per_v(params, missing),
                 lambda: linear.band_step_hz(params, missing - 1),
                 lambda: loop.simulate(params, missing, 30, 1e-9, 0.35)):
        with pytest.raises(ValueError, match=f"band {missing} was not measured"):
            call()
    pins = plant.Pins(band=missing, pump_code=30, pump_x2=0, pump2_en=1, pfd_en=(1, 1, 1, 1), n_sel=2,
                      fb_reset=0, preset_en=0, preset_sel=0)
    with pytest.raises(ValueError, match="not measured"):
        plant.check_pins(params, pins)
    assert np.isnan(loop.band_frequency_hz(params, missing, 0.35))
