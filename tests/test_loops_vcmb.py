# ------------------------------------------------------------------------------
# test_loops_vcmb.py  tests of the opened vcmb buffer loop
# ------------------------------------------------------------------------------
import pathlib

import pytest

from measure import loops

CASES = pathlib.Path(__file__).parent / "cases"
CELLS = (CASES / "loops_vcmb_cells.spice").read_text()


def lines_of(text, first):
    return [line for line in text.split("\n") if line.split()[:1] == [first]]


# deck

def test_vcmb_deck_opens_the_feedback_gate_of_the_bias_buffer():
    text = loops.deck("header.spice", CELLS, "vcmb")
    assert "XMb1 bd1 gate_open btail vdd" in text
    assert "XMb2     bo1      vcm      btail" in text
    assert ".subckt bias_open vdd vss vcm vcmb vout_ref ir i20 vbn vbp bias_ok gate_open" in text
    assert lines_of(text, "Xbias") == ["Xbias vdd 0 vcm net_open vout_ref ir iz vbn vbp bias_ok gate_open bias_open"]


def test_vcmb_deck_keeps_the_shaper_on_the_opened_net():
    text = loops.deck("header.spice", CELLS, "vcmb")
    shaper = lines_of(text, "Xshaper")
    assert len(shaper) == 1
    assert shaper[0].split()[1:] == ["vdd", "0", "iz", "vsh", "net_open", "vbl", "vbn", "vbp", "shaper"]
    assert "Lopen   net_open gate_open 1e12" in text
    assert "let gain = -v(net_open) / v(gate_open)" in text


def test_other_loops_keep_the_bias_closed():
    text = loops.deck("header.spice", CELLS, "filter")
    assert lines_of(text, "Xbias")[0].split()[1:] == ["vdd", "0", "vcm", "vcmb", "vout_ref", "ir", "iz", "vbn", "vbp",
                                                      "bias_ok", "bias"]
    assert "bias_open" not in text


def test_vcmb_deck_without_the_bias_cell_fails():
    with pytest.raises(loops.LoopError):
        loops.deck("header.spice", CELLS.split(".subckt shaper")[0].replace("bias", "nokit"), "vcmb")


def test_vcmb_deck_with_the_gate_elsewhere_fails():
    moved = CELLS.replace("XMb1     bd1      vcmb ", "XMb1     bd1      vcm  ")
    with pytest.raises(loops.LoopError):
        loops.deck("header.spice", moved, "vcmb")


# margin

def test_vcmb_margin_of_a_tt_run():
    assert loops.margin_of((CASES / "loops_vcmb_tt.log").read_text()) == pytest.approx(24.733, abs=0.01)


def test_vcmb_margin_of_a_garbled_run_fails():
    log = (CASES / "loops_vcmb_tt.log").read_text().replace("phase_cross_deg = -155.267", "phase_cross_deg = nan")
    with pytest.raises(loops.LoopError):
        loops.margin_of(log)


# bench

def fake_runs(monkeypatch, tmp_path, logs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(loops, "spiceinit", lambda folder: None)
    monkeypatch.setattr(loops, "run", lambda folder, name, text: logs.get(name, "phase_low_deg = -1\nphase_cross_deg = -100\n"))


def test_bench_prints_the_vcmb_margin(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, {"vcmb": (CASES / "loops_vcmb_tt.log").read_text()})
    loops.main()
    printed = capsys.readouterr().out
    assert "pm_vcmb_deg = 24.73\n" in printed
    assert "pm_filter_deg = 80\n" in printed


def test_bench_without_a_vcmb_margin_prints_none(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, {"vcmb": "phase_low_deg = -1\n", "vcmb_seed": ""})
    monkeypatch.setattr(loops, "node_voltages", lambda path: {"vcmb": 0.35})
    loops.main()
    out = capsys.readouterr()
    assert "pm_vcmb_deg" not in out.out
    assert "no margin for vcmb" in out.err
