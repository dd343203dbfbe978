"""Logic bench: hueds_ctrl closed around the loop model at each corner's fitted parameters, and its reset test."""

import argparse
import os
import pathlib
import sys
import time

from benches import reset_test
from tb import run as logic_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
NO_BAND_CASES = ("no_band_slow", "no_band_fast")


def params_file(corner):
    # written by `make fit CORNER=...` from the model bench's block runs at that corner
    path = ROOT / "tests" / "cases" / f"fitted_{corner}.json"
    if not path.is_file():
        raise logic_run.LogicBenchError(f"{path} is missing; `make fit CORNER={corner}` writes it")
    return path


def cal_fail_flagged(rows):
    """1 when every no-band case at every corner ran, passed and raised cal_fail_o, else 0."""
    found = [row for row in rows if row["case"] in NO_BAND_CASES]
    if len(found) != len(NO_BAND_CASES) * len({row["corner"] for row in rows}) or not found:
        return 0
    return int(all(row["passed"] and row["figures"].get("cal_fail_flagged") == 1 for row in found))


def report(rows, unknown, out=print):
    for row in rows:
        out(f"case_{row['case']}_{row['corner']} = {int(row['passed'])}")
        if not row["passed"]:
            out(f"# {row['case']} at {row['corner']} failed: {row['reason']}")
        lock_time = row["figures"].get("lock_time_us")
        if lock_time is not None:
            out(f"lock_time_us_{row['case']}_{row['corner']} = {lock_time:.4f}")
    out(f"cases = {len(rows)}")
    out(f"failures = {sum(not row['passed'] for row in rows)}")
    out(f"cal_fail_flagged = {cal_fail_flagged(rows)}")
    out(f"reset_unknown = {unknown}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/dev/logic"))
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners to run")
    parser.add_argument("--filter", help="run only the cases whose names match this regular expression")
    args = parser.parse_args(argv)
    started = time.monotonic()
    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    corners = [name for name in args.corners.split(",") if name]
    unknown_corners = set(corners) - set(CORNERS)
    if unknown_corners or not corners:
        raise logic_run.LogicBenchError(f"corners must be among {CORNERS}, got {args.corners!r}")
    unknown = reset_test.run(workdir / "reset")
    build_dir = workdir / "sim_build"
    runner = logic_run.build(build_dir)
    rows = []
    for corner in corners:
        rows += logic_run.run(runner, build_dir, params_file(corner), corner, workdir / corner, args.filter)
    report(rows, unknown)
    print(f"bench_seconds = {time.monotonic() - started:.1f}")
    return 0


def guarded(argv=None):
    try:
        return main(argv)
    except (logic_run.LogicBenchError, reset_test.ResetTestError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(guarded())
