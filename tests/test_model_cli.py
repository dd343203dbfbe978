import pathlib

import numpy as np
import pytest

from model import __main__ as command

TYPICAL = pathlib.Path(__file__).parent / "cases" / "model_typical.json"


def figures_printed(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("#"):
            break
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


def transient_printed(text):
    lines = text.splitlines()
    start = lines.index("# period  time_ns  error_ps") + 1
    rows = [[float(field) for field in line.split()] for line in lines[start:]]
    return np.array(rows)


def test_lock_transient_follows_the_step(capsys):
    assert command.main(["--params", str(TYPICAL), "--mode", "ds", "--n", "12"]) == 0
    rows = transient_printed(capsys.readouterr().out)
    # one row a whole 200 MHz period from the first R0 after the step at 200 ns to the end, four R Cz
    # (204.6 ns) and a 40 ns hold later
    assert rows.shape == (48, 3)
    assert np.allclose(np.diff(rows[:, 1]), 5.0, atol=0.01)
    assert 200 <= rows[0, 1] < 205
    # the reference comes 500 ps late, so V leads at first and the error then settles
    assert -500 < rows[0, 2] < -300
    assert abs(rows[-1, 2]) < 2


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
