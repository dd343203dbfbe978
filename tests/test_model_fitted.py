import pytest

from model import __main__ as command
from tests.test_model_cli import TYPICAL, figures_printed, transient_printed

# The fitted files run with the project's own trim constant, not the first-cut one of
# model_typical.json, so they sit apart from the command's other tests.


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_fitted_files_run_and_lock(capsys, corner):
    path = TYPICAL.parent / f"fitted_{corner}.json"
    assert path.read_text().splitlines()[0].startswith('{ "generator": "written by benches/model_bench.py')
    assert command.main(["--params", str(path), "--mode", "ds", "--n", "12"]) == 0
    text = capsys.readouterr().out
    assert text.startswith(f"# written by benches/model_bench.py from the block runs at corner {corner}")
    values = figures_printed(text.split("\n", 1)[1])
    assert values["locked"] == 1 and values["missing_cycles"] == 0
    assert transient_printed(text).shape[0] > 40
