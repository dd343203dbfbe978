import pathlib

import pytest

from model import __main__ as command

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"


def figures_printed(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(value)
    return values


@pytest.mark.parametrize("mode, ratio", [("ds", "12"), ("conv", "8")])
def test_typical_case_locks(capsys, mode, ratio):
    assert command.main(["--params", str(TYPICAL), "--mode", mode, "--n", ratio]) == 0
    values = figures_printed(capsys.readouterr().out)
    assert {"locked", "spe_ps", "bw_mhz", "pm_deg"} <= set(values)
    assert values["locked"] == 1 and values["missing_cycles"] == 0 and values["overlap_pulses"] == 0
    assert values["spe_ps"] < 2
    assert 10 <= values["bw_mhz"] <= 20 and values["pm_deg"] >= 50


def test_missing_parameter_file(capsys, tmp_path):
    assert command.main(["--params", str(tmp_path / "absent.json")]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_garbled_parameter_file(capsys, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPICAL.read_text().replace('"filter_r_ohm": 9300.0', '"filter_r_ohm": "9.3k"'))
    assert command.main(["--params", str(path)]) == 1
    assert "filter_r_ohm" in capsys.readouterr().err


def test_unknown_mode(tmp_path):
    with pytest.raises(SystemExit):
        command.main(["--params", str(TYPICAL), "--mode", "fast"])
