import argparse
import sys

from model import case
from model import parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="HUEDS loop model: preset, 500 ps reference step, settle, hold.")
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--mode", choices=["ds", "conv"], help="double-sampling or conventional (default: the file's)")
    parser.add_argument("--n", type=int, choices=list(parameters.DIVIDE_RATIOS), help="divide ratio (default: the file's)")
    args = parser.parse_args(argv)

    try:
        params = parameters.load(args.params)
        mode = None if args.mode is None else parameters.mode_code(args.mode)
        run, result = case.step_case(params, mode_code=mode, divide_ratio=args.n)
        times, errors = run.step_response(run.step_time_s)
    except ValueError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    if params.generator:
        print(f"# {params.generator}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # LOCK TRANSIENT
    print(f"# phase error after the {1e12 * run.step_s:.0f} ps reference step, mean of the four detectors "
          "of each 200 MHz period, positive with V lagging")
    print("# period  time_ns  error_ps")
    for period, (time_s, error_s) in enumerate(zip(times, errors)):
        print(f"{period:4d}  {1e9 * time_s:8.2f}  {1e12 * error_s:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
