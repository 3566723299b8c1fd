import importlib
import sys

from benches.spice import SimulationError, corner


def main(argv):
    if len(argv) != 1:
        print("usage: python -m benches vco|divider|startup|dtc|monitor_fe|loop|model|logic|early_trim", file=sys.stderr)
        return 2
    module = importlib.import_module(f"benches.{argv[0]}")
    try:
        figures = module.figures(corner())
    except SimulationError as exc:
        print(f"simulation failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
