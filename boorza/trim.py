"""Trim bench (sub-ADC and range thresholds of one mismatch sample, then the calibration rule), and the trim-step and range-threshold benches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from boorza import calibration

ROOT = Path(__file__).resolve().parent.parent
STEP_MV = 8.0
KIT_LIBRARIES = {"sg13g2_stdcell.spice"}
BITS_HIGH = ("th3", "th2", "th1", "th0")
BITS_LOW = ("tl3", "tl2", "tl1", "tl0")


class BenchError(Exception):
    pass


def bits(code):
    if not calibration.CODE_MIN <= code <= calibration.CODE_MAX:
        raise BenchError(f"trim code {code} out of range")
    word = code & 15
    return [(word >> k) & 1 for k in (3, 2, 1, 0)]


def environment(offset_deck=None, with_offset=True):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"cannot read {path}")
    netlist.read_text()
    work.mkdir(parents=True, exist_ok=True)
    if not with_offset:
        return work, header, netlist, None
    if offset_deck is None:
        offset_deck = ROOT / "benches" / "offset.sp"
    offset_deck = Path(offset_deck)
    if not offset_deck.is_file():
        raise BenchError(f"residue offset deck {offset_deck} does not exist yet, "
                         "so the threshold error cannot be formed")
    return work, header, netlist, offset_deck


def run(work, name, text):
    deck = work / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                            capture_output=True, text=True)
    (work / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode})")
    if re.search(r"(?i)timestep too small|singular matrix|simulation\(s\) aborted", result.stdout + result.stderr):
        raise BenchError(f"simulation failed in {name}")
    return result.stdout


def results(output, keys, name):
    found = {}
    for match in re.finditer(r"^result (\S+) (\S+)\s*$", output, re.M):
        found[match.group(1)] = match.group(2)
    if "measure_failed" in output:
        raise BenchError(f"a measure failed in {name}")
    values = {}
    for key in keys:
        if key not in found:
            raise BenchError(f"no result {key} from {name}")
        try:
            values[key] = float(found[key])
        except ValueError:
            raise BenchError(f"garbled result {key} = {found[key]} from {name}") from None
    return values


def head(title, header, netlist):
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            ".options method=gear reltol=1e-4\n")


# Each search is a bisection on the differential input in one ngspice session.
# The flag is read after a single strobe, and a measure that fails leaves flag
# at -1, which stops the search.
def search(key, source, flag, above, centre, span, steps, settings, stop, step="20p", probe=None):
    lines = [f"* {key}"]
    lines += [f"alterparam {name} = {value}" for name, value in settings]
    lines += [
        f"let lo = {centre - span}",
        f"let hi = {centre + span}",
        "let n = 0",
        f"while n < {steps}",
        "  let mid = (lo + hi) / 2",
        f"  alterparam {source} = $&mid",
        "  reset",
        f"  tran {step} {stop}",
        "  let flag = -1",
        f"  meas tran flag find v({flag}) at={stop * 0.95:.4g}",
        "  if flag < -0.5",
        "    echo measure_failed",
        "    quit 1",
        "  end",
    ]
    if probe:
        (positive, negative), at = probe
        lines += [
            "  let upper = -1",
            "  let lower = -1",
            f"  meas tran upper find v({positive}) at={at:.4g}",
            f"  meas tran lower find v({negative}) at={at:.4g}",
            "  if upper < -0.5 or lower < -0.5",
            "    echo measure_failed",
            "    quit 1",
            "  end",
            "  let moved = upper - lower - mid",
        ]
    lines += [
        "  if flag > vdd / 2" if above else "  if flag < vdd / 2",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let n = n + 1",
        "end",
        "let edge = abs(mid - lo - hi + mid)",
        f"if abs(mid - {centre}) > {span} - 2 * edge",
        "  echo measure_failed",
        "  quit 1",
        "end",
        f"echo result {key} $&mid",
    ]
    if probe:
        lines.append(f"echo result {key}_moved $&moved")
    return "\n".join(lines)


def sub_adc_deck(header, netlist, searches):
    body = head("sub-ADC thresholds", header, netlist) + f"""\
.include {ROOT / 'ip' / 'sub_adc.spice'}
.param vin=0 th3=0 th2=0 th1=0 th0=0 tl3=0 tl2=0 tl1=0 tl0=0
vdd vdd 0 {{vdd}}
vrefp refp 0 {{vcm + vref/2}}
vrefn refn 0 {{vcm - vref/2}}
xladder refp refn t1 t2 t3 t4 t5 t6 t7 vcmx 0 ladder
vsp sp 0 {{vcm + vin/2}}
vsn sn 0 {{vcm - vin/2}}
rsp sp inp {{rsource}}
rsn sn inn {{rsource}}
vphi1 phi1 0 pulse({{vdd}} 0 0.25n 50p 50p 5n 10n)
vstrobe strobe1 0 pulse(0 {{vdd}} 0.3n 50p 50p 5n 10n)
vphi2 phi2 0 pulse(0 {{vdd}} 0.4n 50p 50p 5n 10n)
vpreset preset 0 pulse(0 {{vdd}} 0.55n 50p 50p 0.4n 10n)
"""
    for name in BITS_HIGH + BITS_LOW:
        body += f"v{name} {name} 0 {{{name}*vdd}}\n"
    body += ("xsub inp inn t3 t5 strobe1 phi1 phi2 preset th3 th2 th1 th0 tl3 tl2 tl1 tl0 dh dl dz vdd 0 sub_adc\n"
             ".control\nsave v(dh) v(dl)\n")
    body += "\n".join(searches) + "\nquit 0\n.endc\n.end\n"
    return body


def range_deck(header, netlist, searches):
    body = head("range thresholds", header, netlist) + f"""\
.include {ROOT / 'ip' / 'range_detector.spice'}
.param res=0 shift=0
.options rshunt=1e9
vdd vdd 0 {{vdd}}
vrefp refp 0 {{vcm + vref/2}}
vrefn refn 0 {{vcm - vref/2}}
xladder refp refn t1 t2 t3 t4 t5 t6 t7 vcmx 0 ladder
vop sp 0 {{vdd/2 + shift + res/2}}
von sn 0 {{vdd/2 + shift - res/2}}
rop sp dp {{rsource}}
ron sn dn {{rsource}}
vphi2 phi2 0 pulse({{vdd}} 0 0.15n 1n 50p 5.4n 8.3n)
vphi2b phi2b 0 pulse(0 {{vdd}} 0.15n 1n 50p 5.4n 8.3n)
xnp dp phi2 outp 0 sg13_lv_nmos w=20u l=0.13u ng=4
xpp dp phi2b outp vdd sg13_lv_pmos w=40u l=0.13u ng=8
xnn dn phi2 outn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xpn dn phi2b outn vdd sg13_lv_pmos w=40u l=0.13u ng=8
cop outp 0 100f
con outn 0 100f
vstrobe strobe2 0 pulse(0 {{vdd}} 1.2n 50p 50p 5.25n 8.3n)
vphi1 phi1 0 pulse(0 {{vdd}} 1.15n 50p 50p 5.25n 8.3n)
xrange outp outn t2 t3 t5 t6 strobe2 phi1 rh rl fh fl vdd 0 range_detector
.control
save v(rh) v(rl) v(fh) v(fl) v(outp) v(outn)
"""
    body += "\n".join(searches) + "\nquit 0\n.endc\n.end\n"
    return body


RANGE_NOMINAL = {"rh": (0.1, True), "rl": (-0.1, False), "fh": (0.2, True), "fl": (-0.2, False)}
RANGE_SHIFTS_MV = (-30, 0, 30)


# The residue is driven onto OUT through a switch like the C_A output switch while PHI2 is
# high and left on 100 fF while STROBE2 is high, as in the stage. PHI2 falls over 1 ns, so
# most of the switch's channel charge drains to the source. The rest still moves OUT by a few
# percent, so each search also reads OUT just before the comparators fire, and the threshold
# is given as that OUT difference. The flag is read 2.5 ns after the second STROBE2 edge,
# after one full reset of the detector, while PHI1 holds the flag latches open.
#
# A 1 Gohm shunt on every node lets the operating point converge with the latches reset.
def measure_range(work, header, netlist, shift_mv=0.0, name="range.sp", keys=tuple(RANGE_NOMINAL),
                  span=0.048, steps=7):
    """Thresholds in mV of OUTP - OUTN as the detector sees it, 0.5 ns after STROBE2 rises."""
    probe = (("outp", "outn"), 10.0e-9)
    searches = [search(key, "res", key, RANGE_NOMINAL[key][1], RANGE_NOMINAL[key][0], span, steps,
                       [("shift", shift_mv / 1e3)], 12.65e-9, step="50p", probe=probe)
                for key in keys]
    output = run(work, name, range_deck(header, netlist, searches))
    values = results(output, list(keys) + [key + "_moved" for key in keys], name)
    return {key: (values[key] + values[key + "_moved"]) * 1e3 for key in keys}


def shift_name(shift_mv):
    return f"m{-shift_mv:g}" if shift_mv < 0 else f"p{shift_mv:g}"


def range_sweep(work, header, netlist):
    """The four range thresholds and their errors at three residue common modes around VDD/2."""
    figures, worst = [], 0.0
    for shift in RANGE_SHIFTS_MV:
        found = measure_range(work, header, netlist, shift, f"range_{shift_name(shift)}.sp")
        for key, (centre, _) in RANGE_NOMINAL.items():
            error = found[key] - centre * 1e3
            worst = max(worst, abs(error))
            figures.append((f"{key}_cm_{shift_name(shift)}_mv", found[key]))
            figures.append((f"{key}_cm_{shift_name(shift)}_error_mv", error))
    figures.append(("range_error_mv", worst))
    return figures


def measure_sub_adc(work, header, netlist, wanted, name, span_mv, steps):
    """wanted: list of (side, code, centre_mv). Returns {(side, code): mV}."""
    searches, keys = [], []
    for side, code, centre in wanted:
        names = BITS_HIGH if side == "high" else BITS_LOW
        key = f"{side}_{code}".replace("-", "m")
        settings = list(zip(names, bits(code)))
        flag, above = ("dh", True) if side == "high" else ("dl", False)
        searches.append(search(key, "vin", flag, above, centre / 1e3, span_mv / 1e3,
                               steps, settings, 1.3e-9))
        keys.append(key)
    output = run(work, name, sub_adc_deck(header, netlist, searches))
    values = results(output, keys, name)
    return {(side, code): values[key] * 1e3 for (side, code, _), key in zip(wanted, keys)}


def header_parameters(header):
    return set(re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", Path(header).read_text()))


def deck_text(deck, header, netlist):
    """A bench deck on the corner's header and netlist instead of its own models and cells.

    Relative includes are made absolute. A .param line that sets only corner parameters is
    dropped, because ngspice keeps the last value and the deck's would hide the corner's.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"deck {deck} does not exist")
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))
    corner = header_parameters(header)
    if not corner:
        raise BenchError(f"{header} sets no corner parameters")

    kept, dropping = [], False
    for line in lines[1:]:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = False
        stripped = line.strip()
        if re.match(r"(?i)\.lib\b", stripped):
            dropping = True
            continue
        include = re.match(r"(?i)\.include\s+\"?([^\s\"]+)\"?", stripped)
        if include:
            target = Path(include.group(1))
            if target.stem in cells or target.name in KIT_LIBRARIES:
                continue
            if not target.is_absolute():
                target = (deck.parent / target).resolve()
            if not target.is_file():
                raise BenchError(f"{deck.name} includes {include.group(1)}, which does not exist")
            kept.append(f".include {target}")
            continue
        parameter = re.match(r"(?i)\.param\s+(.*)", stripped)
        if parameter:
            names = set(re.findall(r"(\w+)\s*=", parameter.group(1)))
            if names and names <= corner:
                dropping = True
                continue
            if names & corner:
                raise BenchError(f"{deck.name} sets corner parameters among others: {stripped}")
        kept.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + kept) + "\n"


def measure_offset(work, deck, header, netlist):
    output = run(work, "offset.sp", deck_text(deck, header, netlist))
    matches = re.findall(r"^\s*residue_offset_mv\s*=\s*(\S+)", output, re.M)
    if len(matches) != 1:
        raise BenchError("offset deck printed no single residue_offset_mv")
    try:
        return float(matches[0])
    except ValueError:
        raise BenchError(f"garbled residue_offset_mv {matches[0]}") from None


def nominal_step(side):
    # the lower comparator has its inputs swapped, so its threshold falls as the code rises
    return STEP_MV if side == "high" else -STEP_MV


STEP_CODES = (-8, -1, 0, 1, 7)


def code_name(code):
    return f"m{-code}" if code < 0 else str(code)


def trim_steps(work, header, netlist):
    """Both comparators' thresholds at a few codes, with the step and the centring error."""
    wanted = [(side, code, calibration.ideal_threshold(side) + nominal_step(side) * code)
              for side in ("high", "low") for code in STEP_CODES]
    thresholds = measure_sub_adc(work, header, netlist, wanted, "sub_adc_steps.sp", 40.0, 8)
    figures = []
    for side in ("high", "low"):
        for code in STEP_CODES:
            figures.append((f"threshold_{side}_code_{code_name(code)}_mv", thresholds[(side, code)]))
    for side in ("high", "low"):
        span = thresholds[(side, 7)] - thresholds[(side, -8)]
        figures.append((f"step_{side}_mv", abs(span) / 15.0))
        centre = thresholds[(side, 0)] - calibration.ideal_threshold(side)
        figures.append((f"centre_error_{side}_mv", centre))
    return figures


def threshold_error(high_mv, low_mv, offset_mv):
    """Larger distance (mV) of the two thresholds from +-Vref/4 as the residue sees them."""
    return max(abs(calibration.effective(side_mv, offset_mv) - calibration.ideal_threshold(side))
               for side, side_mv in (("high", high_mv), ("low", low_mv)))


def calibrated(work, header, netlist, deck):

    # only FH and FL steer the calibration, and 2.3 mV steps are plenty for it; the search reaches
    # 150 mV either side, because the switch's charge moves OUT by about 50 mV, so the residue
    # that trips a comparator sits about 50 mV beyond its nominal level before any mismatch
    offset = measure_offset(work, deck, header, netlist)
    ranges = measure_range(work, header, netlist, keys=("fh", "fl"), span=0.15, steps=7)

    untrimmed = measure_sub_adc(work, header, netlist,
                                [("high", 0, 100.0), ("low", 0, -100.0)],
                                "sub_adc_code0.sp", 80.0, 9)
    thresholds = dict(untrimmed)

    # predicted walk, then every code on it and one beyond, measured in one session
    reached = {}
    for attempt in range(3):
        wanted = []
        for side in ("high", "low"):
            base = thresholds[(side, 0)]

            def guess(code, side=side, base=base):
                return thresholds.get((side, code), base + nominal_step(side) * code)

            visited, final = calibration.settle(side, guess, ranges["fh"], ranges["fl"], offset)
            reached[side] = (visited, final)
            for code in set(visited) | {calibration.clamp(final - 1), calibration.clamp(final + 1)}:
                if (side, code) not in thresholds:
                    wanted.append((side, code, base + nominal_step(side) * code))
        if not wanted:
            break
        thresholds.update(measure_sub_adc(work, header, netlist, wanted,
                                          f"sub_adc_codes{attempt}.sp", 24.0, 7))
    else:
        raise BenchError("calibration walk still asks for unmeasured codes")

    code_high, code_low = reached["high"][1], reached["low"][1]
    high0, low0 = thresholds[("high", 0)], thresholds[("low", 0)]
    high, low = thresholds[("high", code_high)], thresholds[("low", code_low)]

    figures = [
        ("threshold_error_mv", threshold_error(high, low, offset)),
        ("untrimmed_error_mv", threshold_error(high0, low0, offset)),
        ("threshold_high_mv", high0),
        ("threshold_low_mv", low0),
        ("threshold_high_trimmed_mv", high),
        ("threshold_low_trimmed_mv", low),
        ("code_high", code_high),
        ("code_low", code_low),
        ("fh_mv", ranges["fh"]),
        ("fl_mv", ranges["fl"]),
        ("residue_offset_mv", offset),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boorza.trim")
    parser.add_argument("offset_deck", nargs="?")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--steps", action="store_true", help="thresholds at codes -8, -1, 0, +1 and +7")
    mode.add_argument("--range", action="store_true", help="range thresholds at three residue common modes")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)

    if options.steps or options.range:
        work, header, netlist, _ = environment(with_offset=False)
        figures = trim_steps(work, header, netlist) if options.steps else range_sweep(work, header, netlist)
    else:
        figures = calibrated(*environment(options.offset_deck))

    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
