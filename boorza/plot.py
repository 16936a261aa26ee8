"""Held residue and reconstruction error against the sampled input."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_table(path):
    table = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    if table.size == 0:
        raise ValueError(f"{path}: no conversions")
    return np.atleast_1d(table)


def plot(folder, output):
    table = read_table(Path(folder) / "conversions.csv")
    figure, residue_axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    good = table["faulty"] == 0
    for code, label, colour in ((-1, "D = -1", "tab:blue"), (0, "D = 0", "tab:green"),
                                (1, "D = +1", "tab:orange")):
        chosen = good & (table["code"] == code)
        residue_axis.plot(table["vin"][chosen], table["vres"][chosen], ".", ms=3, color=colour,
                          label=label)
    if np.any(~good):
        residue_axis.plot(table["vin"][~good], table["vres"][~good], "x", ms=4, color="tab:red",
                          label="faulty")
    residue_axis.set_xlabel("sampled input (V, differential)")
    residue_axis.set_ylabel("held residue (V)")
    residue_axis.grid(True, alpha=0.3)
    residue_axis.legend(loc="upper left", fontsize=8)

    error_axis = residue_axis.twinx()
    # Faulty conversions are left off the error trace to keep its scale readable.
    error_axis.plot(table["vin"][good], table["error_mv"][good], "-", lw=0.8, color="0.4")
    error_axis.set_ylabel("reconstruction error (mV), good conversions")

    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def command(name, arguments, draw, argv=None, errors=(OSError, ValueError)):
    """Command line of a plot module: its two arguments, and exit 1 with the reason on a bad input."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python3 -m boorza.{name} {arguments}", file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1])
    except errors as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command("plot", "DIR OUT.png", plot, argv)


if __name__ == "__main__":
    sys.exit(main())
