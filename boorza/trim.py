"""Trim bench: sub-ADC and range thresholds of one mismatch sample, then the calibration rule."""

import os
import re
import subprocess
import sys
from pathlib import Path

from boorza import calibration

ROOT = Path(__file__).resolve().parent.parent
STEP_MV = 8.0
BITS_HIGH = ("th3", "th2", "th1", "th0")
BITS_LOW = ("tl3", "tl2", "tl1", "tl0")


class BenchError(Exception):
    pass


def bits(code):
    if not calibration.CODE_MIN <= code <= calibration.CODE_MAX:
        raise BenchError(f"trim code {code} out of range")
    word = code & 15
    return [(word >> k) & 1 for k in (3, 2, 1, 0)]


def environment(offset_deck=None):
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
def search(key, source, flag, above, centre, span, steps, settings, stop):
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
        f"  tran 20p {stop}",
        "  let flag = -1",
        f"  meas tran flag find v({flag}) at={stop * 0.95:.4g}",
        "  if flag < -0.5",
        "    echo measure_failed",
        "    quit 1",
        "  end",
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
vstrobe strobe1 0 pulse(0 {{vdd}} 0.4n 50p 50p 5n 10n)
vpreset preset 0 pulse(0 {{vdd}} 0.7n 50p 50p 0.35n 10n)
"""
    for name in BITS_HIGH + BITS_LOW:
        body += f"v{name} {name} 0 {{{name}*vdd}}\n"
    body += ("xsub inp inn t3 t5 strobe1 phi1 preset th3 th2 th1 th0 tl3 tl2 tl1 tl0 dh dl vdd 0 sub_adc\n"
             ".control\nsave v(dh) v(dl)\n")
    body += "\n".join(searches) + "\nquit 0\n.endc\n.end\n"
    return body


def range_deck(header, netlist, searches):
    body = head("range thresholds", header, netlist) + f"""\
.include {ROOT / 'ip' / 'range_detector.spice'}
.param res=0
vdd vdd 0 {{vdd}}
vrefp refp 0 {{vcm + vref/2}}
vrefn refn 0 {{vcm - vref/2}}
xladder refp refn t1 t2 t3 t4 t5 t6 t7 vcmx 0 ladder
vop sp 0 {{vdd/2 + res/2}}
von sn 0 {{vdd/2 - res/2}}
rop sp outp {{rsource}}
ron sn outn {{rsource}}
cop outp 0 0.75p
con outn 0 0.75p
vstrobe strobe2 0 pulse(0 {{vdd}} 0.2n 50p 50p 5n 10n)
xrange outp outn t2 t3 t5 t6 strobe2 rh rl fh fl vdd 0 range_detector
.control
save v(rh) v(rl) v(fh) v(fl)
"""
    body += "\n".join(searches) + "\nquit 0\n.endc\n.end\n"
    return body


def measure_range(work, header, netlist):
    nominal = {"rh": (0.1, True), "rl": (-0.1, False), "fh": (0.2, True), "fl": (-0.2, False)}
    searches = [search(key, "res", key, above, centre, 0.048, 7, [], 3.6e-9)
                for key, (centre, above) in nominal.items()]
    output = run(work, "range.sp", range_deck(header, netlist, searches))
    return {key: value * 1e3 for key, value in results(output, list(nominal), "range.sp").items()}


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


def offset_deck_text(deck, header, netlist):
    """The residue offset deck with the sign-off header and netlist in place of direct includes."""
    netlist_cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text()))
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    kept = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+\"?([^\s\"]+)\"?", line)
        if match:
            target = Path(match.group(1))
            if target.suffix == ".spice" and target.stem in netlist_cells:
                continue
            if not target.is_absolute():
                line = f".include {(deck.parent / target).resolve()}"
        kept.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + kept) + "\n"


def measure_offset(work, deck, header, netlist):
    output = run(work, "offset.sp", offset_deck_text(deck, header, netlist))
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    offset_deck = argv[0] if argv else os.environ.get("BOORZA_TRIM_OFFSET_DECK_FOR_TESTS")
    work, header, netlist, deck = environment(offset_deck)

    offset = measure_offset(work, deck, header, netlist)
    ranges = measure_range(work, header, netlist)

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

    def error(upper, lower):
        return max(abs(calibration.effective(upper, offset) - 100.0),
                   abs(calibration.effective(lower, offset) + 100.0))

    figures = [
        ("threshold_error_mv", error(high, low)),
        ("untrimmed_error_mv", error(high0, low0)),
        ("threshold_high_mv", high0),
        ("threshold_low_mv", low0),
        ("threshold_high_trimmed_mv", high),
        ("threshold_low_trimmed_mv", low),
        ("code_high", code_high),
        ("code_low", code_low),
        ("rh_mv", ranges["rh"]),
        ("rl_mv", ranges["rl"]),
        ("fh_mv", ranges["fh"]),
        ("fl_mv", ranges["fl"]),
        ("residue_offset_mv", offset),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
