from pathlib import Path

import pytest

from boorza import trim

STANDIN = """* stand-in residue offset deck
.include {ladder}
vdd vdd 0 1.2
r1 vdd 0 1k
.control
op
let off = 4.5
echo "residue_offset_mv = $&off"
.endc
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ladder A B\nr1 A B 1k\n.ends ladder\n")
    work = tmp_path / "work"
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = tmp_path / "offset.sp"
    deck.write_text(STANDIN.format(ladder=trim.ROOT / "ip" / "ladder.spice"))
    return work, header, netlist, deck


# trim code

def test_bits_are_twos_complement():
    assert trim.bits(0) == [0, 0, 0, 0]
    assert trim.bits(-1) == [1, 1, 1, 1]
    assert trim.bits(-8) == [1, 0, 0, 0]
    assert trim.bits(7) == [0, 1, 1, 1]
    assert trim.bits(3) == [0, 0, 1, 1]
    with pytest.raises(trim.BenchError):
        trim.bits(8)


# environment

def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(trim.BenchError):
        trim.environment("anything.sp")


def test_missing_offset_deck_fails(bench):
    with pytest.raises(trim.BenchError, match="does not exist"):
        trim.environment(bench[0].parent / "absent.sp")


def test_missing_netlist_fails(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bench[0].parent / "none.spice"))
    with pytest.raises(trim.BenchError):
        trim.environment(bench[3])


# offset deck

def test_offset_deck_takes_header_and_netlist(bench):
    work, header, netlist, deck = bench
    text = trim.deck_text(deck, header, netlist)
    lines = text.splitlines()
    assert lines[0] == "* stand-in residue offset deck"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert "ip/ladder.spice" not in text


def test_offset_deck_runs(bench, ngspice):
    work, header, netlist, deck = bench
    work.mkdir()
    assert trim.measure_offset(work, deck, header, netlist) == pytest.approx(4.5)


def test_offset_deck_without_figure_fails(bench, ngspice):
    work, header, netlist, deck = bench
    work.mkdir()
    deck.write_text(deck.read_text().replace('echo "residue_offset_mv = $&off"', "echo nothing"))
    with pytest.raises(trim.BenchError):
        trim.measure_offset(work, deck, header, netlist)


def test_failing_simulation_fails(bench, ngspice):
    work, header, netlist, deck = bench
    work.mkdir()
    deck.write_text("* broken\nxa a b nokit_cell\n.end\n")
    with pytest.raises(trim.BenchError):
        trim.measure_offset(work, deck, header, netlist)


# search results

def test_results_are_read():
    output = "result high_0 0.1032\nresult low_m2 -0.0871\n"
    assert trim.results(output, ["high_0", "low_m2"], "deck") == {"high_0": 0.1032, "low_m2": -0.0871}


def test_missing_result_fails():
    with pytest.raises(trim.BenchError):
        trim.results("result high_0 0.1\n", ["high_0", "low_0"], "deck")


def test_garbled_result_fails():
    with pytest.raises(trim.BenchError):
        trim.results("result high_0 0.1x\n", ["high_0"], "deck")


def test_failed_measure_fails():
    with pytest.raises(trim.BenchError):
        trim.results("measure_failed\nresult high_0 0.1\n", ["high_0"], "deck")


def test_search_direction_follows_flag_polarity():
    above = trim.search("high_0", "vin", "dh", True, 0.1, 0.08, 9, [], 1e-9)
    below = trim.search("low_0", "vin", "dl", False, -0.1, 0.08, 9, [], 1e-9)
    assert "if flag > vdd / 2" in above and "if flag < vdd / 2" in below
    assert "let lo = 0.02" in above and "let hi = 0.18" in above


# sub-ADC deck

def test_sub_adc_deck_drives_strobe_phi1_phi2_and_preset():
    text = trim.sub_adc_deck(Path("header.spice"), Path("netlist.spice"), [])
    assert "xsub inp inn t3 t5 strobe1 phi1 phi2 preset " in text
    assert " dh dl dz vdd 0 sub_adc" in text
    # PHI1 falls before STROBE1 rises, PRESET lies inside PHI2 and ends 0.7 ns after STROBE1, and
    # the code captured as PRESET falls is read at 0.95 of 1.3 ns
    assert "pulse({vdd} 0 0.25n" in text
    assert "vstrobe strobe1 0 pulse(0 {vdd} 0.3n" in text
    assert "vphi2 phi2 0 pulse(0 {vdd} 0.4n 50p 50p 5n" in text
    assert "vpreset preset 0 pulse(0 {vdd} 0.55n 50p 50p 0.4n" in text


# code steps

def linear_thresholds(step_mv, centre_error_mv):
    def fake(work, header, netlist, wanted, name, span_mv, steps):
        table = {}
        for side, code, _ in wanted:
            sign = 1.0 if side == "high" else -1.0
            table[(side, code)] = sign * (100.0 + centre_error_mv + step_mv * code)
        return table
    return fake


def test_code_names():
    assert [trim.code_name(code) for code in trim.STEP_CODES] == ["m8", "m1", "0", "1", "7"]


def test_steps_known_answer(monkeypatch):
    monkeypatch.setattr(trim, "measure_sub_adc", linear_thresholds(8.0, 3.0))
    figures = dict(trim.trim_steps(None, None, None))
    assert figures["threshold_high_code_m8_mv"] == pytest.approx(39.0)
    assert figures["threshold_low_code_7_mv"] == pytest.approx(-159.0)
    assert figures["step_high_mv"] == pytest.approx(8.0)
    assert figures["step_low_mv"] == pytest.approx(8.0)
    assert figures["centre_error_high_mv"] == pytest.approx(3.0)
    assert figures["centre_error_low_mv"] == pytest.approx(-3.0)


def test_steps_catch_a_halved_step(monkeypatch):
    monkeypatch.setattr(trim, "measure_sub_adc", linear_thresholds(4.0, 0.0))
    figures = dict(trim.trim_steps(None, None, None))
    assert figures["step_high_mv"] == pytest.approx(4.0)


def test_steps_ask_for_each_code_on_both_sides(monkeypatch):
    asked = []

    def record(work, header, netlist, wanted, name, span_mv, steps):
        asked.extend(wanted)
        return linear_thresholds(8.0, 0.0)(work, header, netlist, wanted, name, span_mv, steps)

    monkeypatch.setattr(trim, "measure_sub_adc", record)
    trim.trim_steps(None, None, None)
    assert ("high", -8, 36.0) in asked and ("low", -8, -36.0) in asked
    assert ("high", 7, 156.0) in asked and ("low", 7, -156.0) in asked


# range thresholds

def test_shift_names():
    assert [trim.shift_name(shift) for shift in trim.RANGE_SHIFTS_MV] == ["m30", "p0", "p30"]


def fake_ranges(offsets):
    def fake(work, header, netlist, shift_mv=0.0, name="range.sp"):
        return {key: centre * 1e3 + offsets.get((key, shift_mv), 0.0)
                for key, (centre, _) in trim.RANGE_NOMINAL.items()}
    return fake


@pytest.mark.parametrize("first,second", [(4.0, -7.5), (-7.5, 4.0)])
def test_range_sweep_takes_the_worst_error(monkeypatch, first, second):
    monkeypatch.setattr(trim, "measure_range", fake_ranges({("fh", -30): first, ("rl", 30): second}))
    figures = dict(trim.range_sweep(None, None, None))
    assert figures["range_error_mv"] == pytest.approx(7.5)
    assert figures["fh_cm_m30_mv"] == pytest.approx(200.0 + first)
    assert figures["rl_cm_p30_error_mv"] == pytest.approx(second)
    assert figures["rh_cm_p0_error_mv"] == pytest.approx(0.0)


def test_range_deck_releases_out_before_the_strobe():
    text = trim.range_deck(Path("header.spice"), Path("netlist.spice"), [])
    assert "xrange outp outn t2 t3 t5 t6 strobe2 phi1 rh rl fh fl vdd 0 range_detector" in text
    # PHI2 has fallen 50 ps before STROBE2 rises, and both repeat every 8.3 ns
    assert "vphi2 phi2 0 pulse({vdd} 0 0.15n 1n 50p 5.4n 8.3n)" in text
    assert "vstrobe strobe2 0 pulse(0 {vdd} 1.2n 50p 50p 5.25n 8.3n)" in text
    assert "{vdd/2 + shift + res/2}" in text and "{vdd/2 + shift - res/2}" in text


def test_range_search_sets_the_common_mode():
    text = trim.search("fh", "res", "fh", True, 0.2, 0.048, 7, [("shift", -0.03)], 12.65e-9, step="50p")
    assert "alterparam shift = -0.03" in text
    assert "tran 50p 1.265e-08" in text


# modes

def test_steps_mode_needs_no_offset_deck(bench):
    work, header, netlist, _ = bench
    assert trim.environment(with_offset=False) == (work.resolve(), header.resolve(), netlist.resolve(), None)


def test_unknown_option_fails():
    with pytest.raises(SystemExit):
        trim.main(["--sweep"])


def test_modes_exclude_each_other():
    with pytest.raises(SystemExit):
        trim.main(["--steps", "--range"])


def test_probe_reads_out_before_the_comparators_fire():
    text = trim.search("rh", "res", "rh", True, 0.1, 0.048, 7, [], 12.65e-9, step="50p",
                       probe=(("outp", "outn"), 10e-9))
    assert "meas tran upper find v(outp) at=1e-08" in text
    assert "meas tran lower find v(outn) at=1e-08" in text
    assert "let moved = upper - lower - mid" in text
    assert text.rstrip().endswith("echo result rh_moved $&moved")


def test_range_threshold_adds_the_release_step(monkeypatch, tmp_path):
    lines = []
    for key, (centre, _) in trim.RANGE_NOMINAL.items():
        lines += [f"result {key} {centre}", f"result {key}_moved 0.004"]
    monkeypatch.setattr(trim, "run", lambda work, name, text: "\n".join(lines) + "\n")
    found = trim.measure_range(tmp_path, Path("h"), Path("n"))
    assert found["fh"] == pytest.approx(204.0)
    assert found["rl"] == pytest.approx(-96.0)


def test_range_threshold_asks_only_for_its_keys(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "run", lambda work, name, text: "result fh 0.2\nresult fh_moved -0.001\n"
                        "result fl -0.2\nresult fl_moved 0.001\n")
    found = trim.measure_range(tmp_path, Path("h"), Path("n"), keys=("fh", "fl"))
    assert found == pytest.approx({"fh": 199.0, "fl": -199.0})


def test_range_threshold_without_release_step_fails(monkeypatch, tmp_path):
    lines = [f"result {key} {centre}" for key, (centre, _) in trim.RANGE_NOMINAL.items()]
    monkeypatch.setattr(trim, "run", lambda work, name, text: "\n".join(lines) + "\n")
    with pytest.raises(trim.BenchError):
        trim.measure_range(tmp_path, Path("h"), Path("n"))


# threshold error

@pytest.mark.parametrize("high, low", [(104.0, -98.5), (101.5, -96.0)])
def test_threshold_error_takes_the_worse_side(high, low):
    assert trim.threshold_error(high, low, 0.0) == pytest.approx(4.0)


# A residue offset of +6 mV acts like thresholds 3 mV higher, so thresholds 3 mV low are right.
@pytest.mark.parametrize("high, low, offset, error", [
    (97.0, -103.0, 6.0, 0.0),
    (103.0, -97.0, 6.0, 6.0),
    (103.0, -97.0, -6.0, 0.0),
    (100.0, -100.0, 6.0, 3.0),
])
def test_threshold_error_offset_sign(high, low, offset, error):
    assert trim.threshold_error(high, low, offset) == pytest.approx(error)


def fake_calibration(monkeypatch, offset_mv, high_error_mv, low_error_mv):
    """Stand-ins for the three measurements, with the untrimmed thresholds off by the errors given."""
    used = {}

    def offset(work, deck, header, netlist):
        used["deck"] = deck
        return offset_mv

    def thresholds(work, header, netlist, wanted, name, span_mv, steps):
        high = 100.0 - offset_mv / 2 + high_error_mv
        low = -100.0 - offset_mv / 2 + low_error_mv
        return {(side, code): high + 8.0 * code if side == "high" else low - 8.0 * code
                for side, code, _ in wanted}

    monkeypatch.setattr(trim, "measure_offset", offset)
    monkeypatch.setattr(trim, "measure_range", lambda *args, **kwargs: {"fh": 200.0, "fl": -200.0})
    monkeypatch.setattr(trim, "measure_sub_adc", thresholds)
    return used


# The walk ends at the code whose threshold, seen through the offset, is nearest +-100 mV.
@pytest.mark.parametrize("high_error, low_error, code_high, code_low", [
    (2.0, -5.0, 0, -1),
    (5.0, -2.0, -1, 0),
])
def test_trim_bench_known_answer(bench, monkeypatch, capsys, high_error, low_error, code_high, code_low):
    work, header, netlist, deck = bench
    used = fake_calibration(monkeypatch, 6.0, high_error, low_error)
    assert trim.main([str(deck)]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert used["deck"] == deck
    assert printed["threshold_error_mv"] == pytest.approx(3.0)
    assert printed["untrimmed_error_mv"] == pytest.approx(5.0)
    assert (printed["code_high"], printed["code_low"]) == (code_high, code_low)
    assert printed["residue_offset_mv"] == pytest.approx(6.0)


def test_trim_bench_without_its_deck_argument_takes_the_project_deck(bench, monkeypatch):
    used = fake_calibration(monkeypatch, 0.0, 0.0, 0.0)
    assert trim.main([]) == 0
    assert used["deck"] == trim.ROOT / "benches" / "offset.sp"

