"""Builds hueds_ctrl in Icarus and runs the cocotb cases against the loop model."""

import json
import os
import pathlib
import shutil

from benches import reset_test

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOPLEVEL = "hueds_ctrl"
TEST_MODULE = "tb.test_hueds_ctrl"


class LogicBenchError(RuntimeError):
    pass


def sources():
    try:
        return reset_test.source_files()
    except reset_test.ResetTestError as error:
        raise LogicBenchError(str(error)) from None


def build(build_dir):
    """Compiles the RTL for cocotb once; every corner's run shares the build."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir, timescale=("1ps", "1fs"),
                 always=True, log_file=pathlib.Path(build_dir) / "build.log")
    return runner


def read_rows(path):
    rows = []
    if not path.is_file():
        return rows
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = json.loads(line)
        except json.JSONDecodeError as error:
            raise LogicBenchError(f"{path}:{number}: not a result row ({error})") from None
        if not isinstance(row, dict) or not {"case", "passed", "figures"} <= row.keys():
            raise LogicBenchError(f"{path}:{number}: a result row needs case, passed and figures")
        rows.append(row)
    return rows


def run(runner, build_dir, params_path, corner, workdir, test_filter=None):
    """Runs the cases (all, or those whose names match test_filter) at one corner's parameters.

    Returns one row a case: name, corner, passed, reason and figures. A case that left no row, or
    a count of failures that disagrees with the simulator's own results, raises."""
    from cocotb_tools.check_results import get_results

    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / f"cases_{corner}.jsonl"
    results.unlink(missing_ok=True)
    environment = {
        "HUEDS_PARAMS": str(pathlib.Path(params_path).resolve()),
        "HUEDS_CORNER": corner,
        "HUEDS_RESULTS": str(results),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
        # cocotb rewrites the asserts of every module by default, which breaks numba's compile of
        # np.sort in the loop model; only the cases' own module is rewritten
        "COCOTB_REWRITE_ASSERTION_FILES": "test_hueds_ctrl.py",
    }
    xml = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build_dir, test_dir=workdir,
                      extra_env=environment, results_xml=str(workdir / f"results_{corner}.xml"),
                      test_filter=test_filter, log_file=workdir / f"cocotb_{corner}.log")
    try:
        total, failed = get_results(pathlib.Path(xml))
    except RuntimeError as error:
        raise LogicBenchError(str(error)) from None
    rows = read_rows(results)
    if total == 0:
        raise LogicBenchError(f"no case ran at {corner} (filter {test_filter!r})")
    if len(rows) != total or sum(not row["passed"] for row in rows) != failed:
        raise LogicBenchError(f"{corner}: the simulator ran {total} cases with {failed} failed, "
                              f"but {len(rows)} rows were written with {sum(not row['passed'] for row in rows)} failed; "
                              f"see {workdir / f'cocotb_{corner}.log'}")
    return rows
