"""Generates the test inputs into a folder (run: python3 tests/cases/make_cases.py OUTDIR); the tests call it for each session."""

import json
import sys
from pathlib import Path

import numpy as np

VDD = 1.2
VREF = 0.4
NS = 1e-9


# Raw writers

def raw_header(title, plotname, flags, names, points):
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, (name, kind) in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{kind}")
    return "\n".join(lines) + "\n"


def binary_plot(title, plotname, names, table, points=None):
    table = np.asarray(table)
    complex_data = np.iscomplexobj(table)
    points = len(table) if points is None else points
    header = raw_header(title, plotname, "complex" if complex_data else "real", names, points)
    if complex_data:
        data = np.empty((table.shape[0], 2 * table.shape[1]))
        data[:, 0::2] = table.real
        data[:, 1::2] = table.imag
    else:
        data = table.astype(float)
    return (header + "Binary:\n").encode() + data.astype("<f8").tobytes()


def ascii_plot(title, plotname, names, table):
    table = np.asarray(table)
    complex_data = np.iscomplexobj(table)
    text = raw_header(title, plotname, "complex" if complex_data else "real", names, len(table))
    text += "Values:\n"
    for i, row in enumerate(table):
        for j, value in enumerate(row):
            if complex_data:
                cell = f"{value.real:.15e},{value.imag:.15e}"
            else:
                cell = f"{value:.15e}"
            text += f" {i}\t{cell}\n" if j == 0 else f"\t{cell}\n"
        text += "\n"
    return text.encode()


# Known-answer stage run
#
# Each 10 ns period: PHI1E falls 4.60 to 4.65, PHI2 high 5.00 to 9.75, EC
# high from 5.30 until the coarse crossing, E2 high from 5.00 until the fine
# crossing. Every edge takes 50 ps, so each crossing is 25 ps after its start.

GAIN = 1.995
RAMP_START = -0.36
RAMP_STEP = 0.06
FIRST_USED_PERIOD = 3
CODES = [-1] * 5 + [0] * 3 + [1] * 5
SWAPPED = 10
LATE = 2
BOW = {-1: 1.6e-3, 0: 1.2e-3, 1: 0.8e-3}
CENTRE = {-1: -0.24, 0: 0.0, 1: 0.24}
HALF_WIDTH = {-1: 0.12, 0: 0.06, 1: 0.12}
COARSE_NS = [6.60, 6.70, 6.80, 6.55, 6.65, 6.75, 6.62, 6.58, 6.70, 6.90, 6.60, 6.66, 6.64]
FINE_NS = [1.90, 1.75, None, 1.60, 2.05, 1.40, 1.85, 1.95, 1.70, 2.10, 1.80, 1.65, 1.90]
LATE_E2_NS = 9.80
PSUP_BASE = 1.2e-3
PSUP_PULSE = 3.0e-3


def ramp(t):
    first_sample = (10 * FIRST_USED_PERIOD + 4.625) * NS
    return RAMP_START + RAMP_STEP * (t - first_sample) / (10 * NS)


def stage_run():
    vin = [RAMP_START + RAMP_STEP * j for j in range(len(CODES))]
    residue = [GAIN * v - d * VREF + BOW[d] * ((v - CENTRE[d]) / HALF_WIDTH[d]) ** 2
               for v, d in zip(vin, CODES)]
    shown = list(CODES)
    shown[SWAPPED] = -1

    # Two start-up periods (sampling at 14.625 and 24.625 ns) come first.
    periods = [(-1, 0.0, 6.6, 8.4)] * 2
    for j in range(len(CODES)):
        fine_end = LATE_E2_NS if FINE_NS[j] is None else COARSE_NS[j] + FINE_NS[j]
        periods.append((shown[j], residue[j], COARSE_NS[j], fine_end))

    signals = {name: [] for name in ("phi1e", "phi2", "e2", "ec", "dh", "dl", "vres", "psup")}
    start = 10
    for k, (code, held, coarse, fine_end) in enumerate(periods):
        base = start + 10 * k

        def put(name, points):
            signals[name].extend(((base + t) * NS, v) for t, v in points)

        put("phi1e", [(0.0, 0), (0.05, VDD), (4.60, VDD), (4.65, 0)])
        put("phi2", [(5.00, 0), (5.05, VDD), (9.70, VDD), (9.75, 0)])
        put("e2", [(5.00, 0), (5.05, VDD), (fine_end, VDD), (fine_end + 0.05, 0)])
        put("ec", [(5.30, 0), (5.35, VDD), (coarse, VDD), (coarse + 0.05, 0)])
        put("dh", [(5.00, signals["dh"][-1][1] if signals["dh"] else 0),
                   (5.05, VDD if code == 1 else 0)])
        put("dl", [(5.00, signals["dl"][-1][1] if signals["dl"] else VDD),
                   (5.05, VDD if code == -1 else 0)])
        put("vres", [(0.0, 0), (coarse, 0), (coarse + 0.05, held), (9.75, held)])
        put("psup", [(0.0, PSUP_BASE), (5.00, PSUP_BASE), (5.05, PSUP_PULSE),
                     (5.30, PSUP_PULSE), (5.35, PSUP_BASE)])
    end = (start + 10 * len(periods)) * NS

    time = sorted({round(t / NS, 6) * NS for points in signals.values() for t, _ in points} | {end})
    time = np.array(time)
    columns = {"time": time, "vin": ramp(time)}
    for name, points in signals.items():
        t, v = zip(*points)
        columns[name] = np.interp(time, t, v)
    columns["i(vdd)"] = -columns["psup"] / VDD

    # Mixed order and case, plus a vector the post script ignores
    order = [("time", "time"), ("VRES", "voltage"), ("phi2", "voltage"), ("Vin", "voltage"),
             ("E2", "voltage"), ("i(vdd)", "current"), ("dl", "voltage"), ("DH", "voltage"),
             ("phi1e", "voltage"), ("EC", "voltage"), ("psup", "voltage")]
    table = np.column_stack([columns[name.lower()] for name, _ in order])

    fitted = [j for j in range(len(CODES)) if j not in (LATE, SWAPPED)]
    error = [(GAIN - 2) / 2 * vin[j] + (residue[j] - (GAIN * vin[j] - CODES[j] * VREF)) / 2
             for j in fitted]
    found = [j for j in range(len(CODES)) if FINE_NS[j] is not None]
    # Deviation of u^2 from its own best-fit line: u in {-1, -1/2, 1/2, 1} gives
    # 3/8, u in {-1, 0, 1} gives 2/3, both exact by symmetry.
    deviation = {-1: 3 / 8 * BOW[-1], 0: 2 / 3 * BOW[0], 1: 3 / 8 * BOW[1]}
    expected = {
        "conversions": len(CODES),
        "faulty_conversions": 2,
        "faulty_index": sorted([LATE, SWAPPED]),
        "gain": GAIN,
        "inl_mv": max(deviation.values()) / 2 * 1e3,
        "power_mw": (PSUP_BASE + (PSUP_PULSE - PSUP_BASE) * 0.30 / 10) * 1e3,
        "mean_error_mv": float(np.mean(error)) * 1e3,
        "residue_peak_mv": max(abs(r) for r in residue) * 1e3,
        "fine_min_ns": min(FINE_NS[j] for j in found),
        "e2_latest_ns": max(COARSE_NS[j] + FINE_NS[j] - 5.0 for j in found),
        "sample_ns": [10 * (FIRST_USED_PERIOD + j) + 4.625 for j in range(len(CODES))],
        "vin": vin,
        "code": shown,
        "vres": residue,
    }
    raw = binary_plot("* boorza known-answer stage run", "Transient Analysis", order, table)
    return raw, expected


# Residue sweeps

def residue_sweep(gain, bow_mv, flipped=False):
    rows = []
    for code, centre, half in ((-1, -0.25, 0.15), (0, 0.0, 0.1), (1, 0.25, 0.15)):
        u = np.linspace(-1, 1, 41)
        vin = centre + 0.97 * half * u
        # Peak deviation of u^2 from its best-fit line on this symmetric grid
        bow_peak = 1 - np.mean(u ** 2)
        vres = gain * vin - code * VREF + 2 * bow_mv * 1e-3 / bow_peak * u ** 2
        if flipped:
            vres = -vres
        rows.extend(zip(vin, [code] * len(u), vres))
    text = "vin,code,vres\n" + "".join(f"{v:.12g},{c},{r:.12g}\n" for v, c, r in rows)
    return text.encode()


# Faulty raw files

def faulty_files():
    names = [("time", "time"), ("v(out)", "voltage"), ("i(v1)", "current")]
    t = np.linspace(0, 4e-9, 20)
    table = np.column_stack([t, 1 - np.exp(-t / 1e-9), -np.exp(-t / 1e-9) * 1e-3])
    good = binary_plot("* rc", "Transient Analysis", names, table)
    head = good[:good.index(b"Binary:\n") + 8]
    files = {
        "truncated.raw": good[:len(head) + 15 * 3 * 8],
        "extra_points.raw": binary_plot("* rc", "Transient Analysis", names, table, points=18),
        "garbled_header.raw": good[:60] + bytes(range(128, 256)) + good[200:],
        "random.raw": np.random.default_rng(7).integers(0, 256, 3000, dtype=np.uint8).tobytes(),
    }
    stage_names = [("time", "time"), ("vin", "voltage"), ("phi1e", "voltage"), ("phi2", "voltage"),
                   ("e2", "voltage"), ("dh", "voltage"), ("dl", "voltage"), ("vres", "voltage"),
                   ("psup", "voltage")]
    files["missing_vector.raw"] = binary_plot("* stage without ec", "Transient Analysis",
                                              stage_names, np.zeros((4, len(stage_names))))
    return files


def plot_pair():
    frequency = np.array([1e6, 1e7, 1e8])
    response = 1 / (1 + 1j * frequency / 1e8)
    ac = [("frequency", "frequency grid=3"), ("v(out)", "voltage")]
    ac_table = np.column_stack([frequency + 0j, response])
    tran = [("time", "time"), ("V(OUT)", "voltage")]
    tran_table = np.array([[0.0, 0.0], [1e-9, 0.25], [2e-9, 0.5], [3e-9, -1.5e-3]])
    binary = (binary_plot("* pair", "AC Analysis", ac, ac_table)
              + binary_plot("* pair", "Transient Analysis", tran, tran_table))
    text = (ascii_plot("* pair", "AC Analysis", ac, ac_table)
            + ascii_plot("* pair", "Transient Analysis", tran, tran_table))
    return binary, text


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw, expected = stage_run()
    outputs = {"stage_small.raw": raw,
               "stage_small.json": (json.dumps(expected, indent=1) + "\n").encode(),
               "residue_bow.csv": residue_sweep(1.995, 0.4),
               "residue_flipped.csv": residue_sweep(1.995, 0.4, flipped=True)}
    outputs["plots_binary.raw"], outputs["plots_ascii.raw"] = plot_pair()
    outputs.update(faulty_files())
    for name, data in outputs.items():
        (folder / name).write_bytes(data)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_cases.py OUTDIR")
    main(sys.argv[1])
