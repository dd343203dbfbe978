import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE_LIST = ROOT / "rtl" / "files.f"
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
EXPECTED_CHECKS = 2 * 3000        # both clk_ref edges over 3000 cycles, as tb/reset_tb.sv checks

RESULT_LINE = re.compile(r"^\s*reset_unknown\s*=(.*)$", re.MULTILINE)
CHECKS_LINE = re.compile(r"^\s*reset_checks\s*=(.*)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def source_files(source_list=SOURCE_LIST, root=ROOT):
    """Paths of the RTL sources in compile order, one a line of the list, relative to root."""
    source_list = pathlib.Path(source_list)
    if not source_list.is_file():
        raise ResetTestError(f"source list {source_list} not found")
    paths = [pathlib.Path(root) / line.strip() for line in source_list.read_text().splitlines() if line.strip()]
    if not paths:
        raise ResetTestError(f"source list {source_list} names no file")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ResetTestError(f"sources not found: {', '.join(missing)}")
    return paths


def _count(pattern, name, output):
    values = pattern.findall(output)
    if len(values) != 1:
        raise ResetTestError(f"expected one {name} line in the simulation output, found {len(values)}")
    text = values[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise ResetTestError(f"garbled {name} value {text!r}")
    return int(text)


def parse_unknown(output, expected_checks=EXPECTED_CHECKS):
    """Unknown outputs counted by the testbench, after checking that it made all of its checks."""
    checks = _count(CHECKS_LINE, "reset_checks", output)
    if checks != expected_checks:
        raise ResetTestError(f"testbench made {checks} checks, expected {expected_checks}")
    return _count(RESULT_LINE, "reset_unknown", output)


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} not found on PATH")
    return path


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(workdir, source_list=SOURCE_LIST, root=ROOT, testbench=TESTBENCH):
    """Compile the RTL with the reset testbench in Icarus, run it in workdir and return reset_unknown."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    testbench = pathlib.Path(testbench)
    if not testbench.is_file():
        raise ResetTestError(f"testbench {testbench} not found")
    image = workdir / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    command = [iverilog, "-g2012", "-o", str(image), *map(str, source_files(source_list, root)), str(testbench)]
    compiled = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed ({compiled.returncode}):\n{_tail(compiled.stderr)}")

    simulated = subprocess.run([vvp, "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (workdir / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed ({simulated.returncode}):\n{_tail(simulated.stdout + simulated.stderr)}")
    return parse_unknown(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test of the control logic in Icarus")
    parser.add_argument("--workdir", required=True, help="run folder")
    args = parser.parse_args(argv)
    print(f"reset_unknown = {run(args.workdir)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResetTestError as error:
        print(f"reset_test failed: {error}", file=sys.stderr)
        sys.exit(1)
