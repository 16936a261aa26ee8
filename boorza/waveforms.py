"""Stage waveforms of one conversion in each sub-range."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import BoorzaError  # noqa: E402
from .conversions import find_conversions, supply_levels  # noqa: E402
from .raw import read_raw, require  # noqa: E402

VECTORS = ("time", "vin", "phi1e", "phi2", "e2", "ec", "dh", "dl", "vres", "psup", "outp", "outn", "xp", "xn")


def pick(conversions):
    """The conversion nearest the middle of each code's run, in code order."""
    chosen = []
    for code in (-1, 0, 1):
        found = np.flatnonzero((conversions.code == code) & conversions.crossing)
        if len(found) == 0:
            raise BoorzaError(f"no conversion with code {code:+d} found its crossing")
        chosen.append(int(found[len(found) // 2]))
    return chosen


def plot(raw_path, output, startup_ns):
    vdd, _ = supply_levels()
    vectors = require(read_raw(raw_path, "transient"), VECTORS, raw_path)
    conversions = find_conversions(vectors, vdd, startup_ns * 1e-9)
    time = vectors["time"]
    figure, axes = plt.subplots(2, 3, figsize=(9.0, 4.8), dpi=100, sharex="col", sharey="row")
    for column, index in enumerate(pick(conversions)):
        start = conversions.sample_time[index]
        window = (time >= start - 0.5e-9) & (time <= start + 5.5e-9)
        t = (time[window] - start) * 1e9
        top, bottom = axes[0][column], axes[1][column]
        top.plot(t, (vectors["xp"] - vectors["xn"])[window] * 1e3, color="tab:blue", lw=1)
        top.axhline(0, color="0.5", lw=0.6)
        top.set_ylim(-150, 350)
        top.set_title(f"D = {int(conversions.code[index]):+d}, vin = {conversions.vin[index] * 1e3:.0f} mV",
                      fontsize=9)
        bottom.plot(t, (vectors["outp"] - vectors["outn"])[window], color="tab:green", lw=1, label="OUT")
        bottom.plot(t, vectors["phi2"][window] / vdd - 1.6, color="0.3", lw=0.8, label="PHI2")
        bottom.plot(t, vectors["ec"][window] / vdd - 2.9, color="tab:red", lw=0.8, label="EC")
        bottom.plot(t, vectors["e2"][window] / vdd - 4.2, color="tab:purple", lw=0.8, label="E2")
        bottom.set_xlabel("time after sampling (ns)")
        top.grid(True, alpha=0.3)
        bottom.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("XP - XN (mV)")
    axes[1][0].set_ylabel("OUTP - OUTN (V)\nand phases")
    axes[1][0].legend(loc="lower left", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 3:
        print("usage: python3 -m boorza.waveforms STAGE.RAW OUT.png STARTUP_NS", file=sys.stderr)
        return 2
    try:
        plot(Path(argv[0]), argv[1], float(argv[2]))
    except (BoorzaError, OSError, ValueError) as error:
        print(f"waveforms: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
