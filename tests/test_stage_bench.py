from boorza import stage_bench


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert stage_bench.main(["--conversions", "60"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_missing_header_fails(monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ladder A B\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert stage_bench.main([]) == 1
    assert capsys.readouterr().out == ""
