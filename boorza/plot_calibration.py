"""Trim codes after each window of the calibration engine bench, from its codes.csv."""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .plot import command  # noqa: E402

CASES = ("upper +50 mV", "upper -50 mV", "lower +50 mV", "lower -50 mV")


def read_trace(path):
    traces = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["case", "window", "trim_high", "trim_low"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for row in reader:
            traces[row["case"]].append((int(row["window"]), int(row["trim_high"]),
                                        int(row["trim_low"])))
    missing = [case for case in CASES if case not in traces]
    if missing:
        raise ValueError(f"{path}: no trace for {', '.join(missing)}")
    return traces


def plot(path, output):
    traces = read_trace(path)
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axis, side, name in ((axes[0], 1, "trim_high"), (axes[1], 2, "trim_low")):
        for case in CASES:
            if case.startswith("upper") != (side == 1):
                continue
            windows = [0] + [entry[0] for entry in traces[case]]
            codes = [0] + [entry[side] for entry in traces[case]]
            axis.step(windows, codes, where="post", label=f"{case.split()[1]} forced")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("window of 256 conversions")
        axis.set_ylim(-8.5, 7.5)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("trim code")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    return command("plot_calibration", "codes.csv OUT.png", plot, argv, (OSError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
