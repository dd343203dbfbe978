import pytest

from model import linear

# The model's known answers were worked for the first-cut trim constant (code 33 at 3 GHz/V and
# N = 10) with the parameters of tests/cases/model_typical.json, so those modules keep it.
FIRST_CUT_MODULES = {"test_model_loop", "test_model_linear", "test_model_cli", "test_model_bench", "test_model_noise"}


@pytest.fixture(scope="module", autouse=True)
def first_cut_trim(request):
    if request.module.__name__.rsplit(".", 1)[-1] not in FIRST_CUT_MODULES:
        yield
        return
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(linear, "CODE_NOMINAL", 33)
        patch.setattr(linear, "KVCO_NOMINAL", 3e9)
        yield
