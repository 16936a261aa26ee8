import shutil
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
    text = trim.offset_deck_text(deck, header, netlist)
    lines = text.splitlines()
    assert lines[0] == "* stand-in residue offset deck"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert "ip/ladder.spice" not in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_offset_deck_runs(bench):
    work, header, netlist, deck = bench
    work.mkdir()
    assert trim.measure_offset(work, deck, header, netlist) == pytest.approx(4.5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_offset_deck_without_figure_fails(bench):
    work, header, netlist, deck = bench
    work.mkdir()
    deck.write_text(deck.read_text().replace('echo "residue_offset_mv = $&off"', "echo nothing"))
    with pytest.raises(trim.BenchError):
        trim.measure_offset(work, deck, header, netlist)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_failing_simulation_fails(bench):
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

def test_sub_adc_deck_drives_strobe_phi1_and_preset():
    text = trim.sub_adc_deck(Path("header.spice"), Path("netlist.spice"), [])
    assert "xsub inp inn t3 t5 strobe1 phi1 preset " in text
    assert "phi2" not in text
    # PHI1 falls before STROBE1 rises, and PRESET falls before the flag is read at 0.95 of 1.3 ns
    assert "pulse({vdd} 0 0.25n" in text
    assert "vpreset preset 0 pulse(0 {vdd} 0.7n 50p 50p 0.35n" in text
