import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wattsense import MeasurementError  # noqa: E402
from wattsense.measure import GAIN  # noqa: E402
from wattsense.post import staircase_result  # noqa: E402


def staircase(run_dir, output):
    cycles, errors = staircase_result(Path(run_dir))
    numbers = range(len(cycles))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                         height_ratios=[2, 1])
    top.plot(numbers, [GAIN * cycle.vin * 1e3 for cycle in cycles], label="input x4")
    top.plot(numbers, [cycle.sample * 1e3 for cycle in cycles], ".", label="ADC sample")
    top.set_ylabel("mV")
    top.legend(loc="best")
    top.grid(True, alpha=0.3)

    bottom.plot(numbers, errors, ".-")
    bottom.set_xlabel("cycle")
    bottom.set_ylabel("error (% FS)")
    bottom.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


PLOTS = {"staircase": staircase}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wattsense.plot")
    parser.add_argument("plot", choices=list(PLOTS))
    parser.add_argument("run_dir")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        PLOTS[options.plot](options.run_dir, options.output)
    except MeasurementError as error:
        print(f"plot {options.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
