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
# The range flags settle 100 ps after E2 falls and clear when PHI2 rises again,
# which the run shows once more after its last conversion. The reference at
# the pins sits below the nominal VREF and dips once a period while PHI2 is
# high, as C_S charges.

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
# CODEB falls this long after PHI2 rises (both edges 50 ps), latest at conversion 6
CODE_NS = [0.20, 0.22, 0.25, 0.21, 0.20, 0.23, 0.31, 0.20, 0.22, 0.24, 0.20, 0.21, 0.22]
STARTUP_CODE_NS = 0.20
# RH of conversion 7 is clear 21 mV above its threshold, an error. FL of
# conversion 1 is clear 1.4 mV beyond its threshold, which is allowed.
WRONG_FLAG = (7, "rh")
CLOSE_FLAG = (1, "fl")
PSUP_BASE = 1.2e-3
PSUP_PULSE = 3.0e-3
PIN_VREF = 0.398
# triangular dip of the pin reference in each period, ns and V
DIP = (5.05, 5.30, 6.05)
DIP_DEPTH = 4e-3
SAMPLE_NS = 4.625
PHI2_FALL_NS = 9.725


def pin_mean(pin, first_period, last_period):
    """Mean of the vref vector from a period's sampling instant to a later period's PHI2 fall."""
    window = 10 * (last_period - first_period) + PHI2_FALL_NS - SAMPLE_NS
    dips = last_period - first_period + 1
    return pin - dips * DIP_DEPTH * (DIP[2] - DIP[0]) / 2 / window


def stage_vectors(periods, vin, pin, start=10, code_ns=None):
    """Vectors of 10 ns periods from start ns, each (code, held residue, EC fall, E2 fall, flags).

    vin gives the input against time. PHI2 rises once more after the last period, so the last
    conversion's flags can be read. code_ns, where given, is the time of CODEB falling after
    PHI2 rises in each period, and CODEB rises again as PHI2 falls.
    """
    signals = {name: [] for name in ("phi1e", "phi2", "e2", "ec", "dh", "dl", "vres", "psup",
                                     "rh", "rl", "fh", "fl", "vref")}
    if code_ns is not None:
        signals["codeb"] = []
    for k, (code, held, coarse, fine_end, set_flags) in enumerate(periods):
        base = start + 10 * k

        def put(name, points):
            signals[name].extend(((base + t) * NS, v) for t, v in points)

        put("phi1e", [(0.0, 0), (0.05, VDD), (4.60, VDD), (4.65, 0)])
        put("phi2", [(5.00, 0), (5.05, VDD), (9.70, VDD), (9.75, 0)])
        put("e2", [(5.00, 0), (5.05, VDD), (fine_end, VDD), (fine_end + 0.05, 0)])
        put("ec", [(5.30, 0), (5.35, VDD), (coarse, VDD), (coarse + 0.05, 0)])
        if code_ns is not None:
            put("codeb", [(5.00 + code_ns[k], VDD), (5.05 + code_ns[k], 0), (9.70, 0), (9.75, VDD)])
        put("dh", [(5.00, signals["dh"][-1][1] if signals["dh"] else 0),
                   (5.05, VDD if code == 1 else 0)])
        put("dl", [(5.00, signals["dl"][-1][1] if signals["dl"] else VDD),
                   (5.05, VDD if code == -1 else 0)])
        put("vres", [(0.0, 0), (coarse, 0), (coarse + 0.05, held), (9.75, held)])
        put("psup", [(0.0, PSUP_BASE), (5.00, PSUP_BASE), (5.05, PSUP_PULSE),
                     (5.30, PSUP_PULSE), (5.35, PSUP_BASE)])
        put("vref", [(0.0, pin), (DIP[0], pin), (DIP[1], pin - DIP_DEPTH), (DIP[2], pin)])
        for name, value in set_flags.items():
            level = VDD if value else 0
            put(name, [(5.00, 0), (fine_end + 0.10, 0), (fine_end + 0.15, level), (14.95, level)])

    tail = start + 10 * len(periods)
    signals["phi2"].extend([(tail * NS, 0), ((tail + 5.00) * NS, 0), ((tail + 5.05) * NS, VDD)])
    end = (tail + 6) * NS

    time = sorted({round(t / NS, 6) * NS for points in signals.values() for t, _ in points} | {end})
    time = np.array(time)
    columns = {"time": time, "vin": vin(time)}
    for name, points in signals.items():
        t, v = zip(*points)
        columns[name] = np.interp(time, t, v)
    return columns


def ideal_flags(residue, vref):
    return [{"rh": r > vref / 4, "rl": r < -vref / 4, "fh": r > vref / 2, "fl": r < -vref / 2}
            for r in residue]


def ramp(t):
    first_sample = (10 * FIRST_USED_PERIOD + SAMPLE_NS) * NS
    return RAMP_START + RAMP_STEP * (t - first_sample) / (10 * NS)


def stage_run():
    # Two start-up periods (sampling at 14.625 and 24.625 ns) come first.
    pin = pin_mean(PIN_VREF, 2, 2 + len(CODES) - 1)
    vin = [RAMP_START + RAMP_STEP * j for j in range(len(CODES))]
    residue = [GAIN * v - d * pin + BOW[d] * ((v - CENTRE[d]) / HALF_WIDTH[d]) ** 2
               for v, d in zip(vin, CODES)]
    shown = list(CODES)
    shown[SWAPPED] = -1

    flags = ideal_flags(residue, pin)
    for j, name in (WRONG_FLAG, CLOSE_FLAG):
        flags[j][name] = not flags[j][name]

    periods = [(-1, 0.0, 6.6, 8.4, dict.fromkeys(flags[0], False))] * 2
    for j in range(len(CODES)):
        fine_end = LATE_E2_NS if FINE_NS[j] is None else COARSE_NS[j] + FINE_NS[j]
        periods.append((shown[j], residue[j], COARSE_NS[j], fine_end, flags[j]))
    columns = stage_vectors(periods, ramp, PIN_VREF, code_ns=[STARTUP_CODE_NS] * 2 + CODE_NS)
    columns["i(vdd)"] = -columns["psup"] / VDD
    columns["v(rh)"], columns["v(rl)"] = columns["rh"], columns["rl"]

    # Mixed order and case, plus a vector the post script ignores
    order = [("time", "time"), ("VRES", "voltage"), ("phi2", "voltage"), ("Vin", "voltage"),
             ("E2", "voltage"), ("i(vdd)", "current"), ("dl", "voltage"), ("DH", "voltage"),
             ("phi1e", "voltage"), ("EC", "voltage"), ("psup", "voltage"), ("v(rh)", "voltage"),
             ("v(rl)", "voltage"), ("FH", "voltage"), ("fl", "voltage"), ("vref", "voltage"),
             ("CODEB", "voltage")]
    table = np.column_stack([columns[name.lower()] for name, _ in order])

    fitted = [j for j in range(len(CODES)) if j not in (LATE, SWAPPED)]
    error = [(GAIN - 2) / 2 * vin[j] + (residue[j] - (GAIN * vin[j] - CODES[j] * pin)) / 2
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
        "code_ns": CODE_NS,
        "code_latest_ns": max(CODE_NS),
        "e2_latest_ns": max(COARSE_NS[j] + FINE_NS[j] - 5.0 for j in found),
        "e2_margin_ns": min(9.70 - COARSE_NS[j] - FINE_NS[j] for j in found),
        "flag_errors": 1,
        "vref_pins_mv": pin * 1e3,
        "flags": {name: [int(f[name]) for f in flags] for name in flags[0]},
        "sample_ns": [10 * (FIRST_USED_PERIOD + j) + SAMPLE_NS for j in range(len(CODES))],
        "vin": vin,
        "code": shown,
        "vres": residue,
    }
    raw = binary_plot("* boorza known-answer stage run", "Transient Analysis", order, table)
    return raw, expected


# A stage of exact gain 2 whose three codes share one offset, with the reference
# at its pins 6 mV below the nominal. Five start-up periods come first, so its
# twelve conversions are those after 60 ns, as in the model's residue deck.

PINS_VREF = 0.394
PINS_OFFSET = -3e-3
PINS_LEVELS = [-0.36, -0.30, -0.24, -0.18, -0.12, -0.06, 0.0, 0.06, 0.12, 0.18, 0.24, 0.30]
PINS_STARTUP = 5


def pins_run():
    pin = pin_mean(PINS_VREF, PINS_STARTUP, PINS_STARTUP + len(PINS_LEVELS) - 1)
    code = [1 if v > 0.1 else (-1 if v < -0.1 else 0) for v in PINS_LEVELS]
    residue = [2 * v - d * pin + PINS_OFFSET for v, d in zip(PINS_LEVELS, code)]
    flags = ideal_flags(residue, pin)
    periods = [(-1, 0.0, 6.6, 8.4, dict.fromkeys(flags[0], False))] * PINS_STARTUP
    periods += [(d, r, 6.6, 8.4, f) for d, r, f in zip(code, residue, flags)]

    step = PINS_LEVELS[1] - PINS_LEVELS[0]
    first_sample = (10 + 10 * PINS_STARTUP + SAMPLE_NS) * NS

    def vin(t):
        return PINS_LEVELS[0] + step * (t - first_sample) / (10 * NS)

    columns = stage_vectors(periods, vin, PINS_VREF)
    names = ("time", "vin", "phi1e", "phi2", "e2", "ec", "dh", "dl", "vres", "psup",
             "rh", "rl", "fh", "fl", "vref")
    order = [(name, "time" if name == "time" else "voltage") for name in names]
    table = np.column_stack([columns[name] for name in names])
    expected = {"vref_pins_mv": pin * 1e3, "offset_mv": PINS_OFFSET * 1e3, "vin": PINS_LEVELS,
                "code": code, "vres": residue, "startup_ns": 10 * PINS_STARTUP + 10}
    raw = binary_plot("* boorza stage with a low reference at its pins", "Transient Analysis",
                      order, table)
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
    pins_raw, pins_expected = pins_run()
    outputs = {"stage_small.raw": raw,
               "stage_small.json": (json.dumps(expected, indent=1) + "\n").encode(),
               "stage_pins.raw": pins_raw,
               "stage_pins.json": (json.dumps(pins_expected, indent=1) + "\n").encode(),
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
