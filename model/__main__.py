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
        _, result = case.step_case(params, mode_code=mode, divide_ratio=args.n)
    except ValueError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
