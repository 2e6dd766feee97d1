# ------------------------------------------------------------------------------
# test_early.py  known-answer tests of the early-charge measurement
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from cases import make_raw_cases
from measure import early, rawfile

CASE = make_raw_cases.written() / "early_gain_75.raw"
ROOT = pathlib.Path(__file__).parent.parent

# The case holds steps of 75 mV/fC on a rest that moves from charge to charge,
# with 2 mV more at 2 fC. Its least-squares line has a slope of
# 75 + 2 (2 - 1.7917) / 11.052 mV/fC, and the 2 fC point lies 1.6588 mV above
# it, 0.5522 % of the 4 fC end of the line.
GAIN = 75.0377
INL = 0.5522


def case():
    return rawfile.read(CASE)


def scaled(data, factor):
    """Copy with every held step multiplied, the rest before each charge kept."""
    out = dict(data)
    time, held = data["time"], data["v(held)"].copy()
    for pulse in early.PULSES:
        rest = rawfile.value_at(time, data["v(held)"], pulse - early.BEFORE)
        after = (time > pulse) & (time < pulse + 4e-6)
        held[after] = rest + factor * (held[after] - rest)
    out["v(held)"] = held
    return out


def run_main(tmp_path, text):
    if text is not None:
        (tmp_path / "channel_early.raw").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "measure.early"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known answers

def test_gain_and_inl_of_the_case():
    figures = early.evaluate(case())
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, abs=1e-3)
    assert figures["inl_pct"] == pytest.approx(INL, abs=1e-3)
    assert figures["inl_signed_pct"] == pytest.approx(INL, abs=1e-3)
    assert figures["held_2p0fc_mv"] == pytest.approx(152.0)
    assert figures["cal_done_us"] == pytest.approx(24.495)


def test_doubled_steps_double_the_gain():
    figures = early.evaluate(scaled(case(), 2.0))
    assert figures["gain_mv_fc"] == pytest.approx(2 * GAIN, abs=2e-3)
    assert figures["inl_pct"] == pytest.approx(INL, abs=1e-3)


def test_reversed_bow_reverses_the_inl_sign():
    data = case()
    time, held = data["time"], data["v(held)"].copy()
    pulse = early.PULSES[early.CHARGES.index(2.0)]
    held[(time > pulse) & (time < pulse + 4e-6)] -= 4e-3
    data["v(held)"] = held
    figures = early.evaluate(data)
    assert figures["inl_signed_pct"] == pytest.approx(-INL, abs=2e-3)
    assert figures["gain_mv_fc"] == pytest.approx(75 - (GAIN - 75), abs=1e-3)


def test_main_prints_the_figures(tmp_path):
    result = run_main(tmp_path, CASE.read_text())
    assert result.returncode == 0
    assert "gain_mv_fc = 75.037" in result.stdout
    assert "inl_pct = 0.552" in result.stdout


# runs that must fail

def test_late_calibration_fails():
    data = case()
    data["v(cal_done)"] = np.where(data["time"] >= early.FIRST_RESET + 0.1e-6, 1.2, 0.0)
    with pytest.raises(rawfile.RawFileError, match="cal_done"):
        early.evaluate(data)


def test_no_calibration_fails():
    data = case()
    data["v(cal_done)"] = np.zeros_like(data["time"])
    with pytest.raises(rawfile.RawFileError, match="cal_done"):
        early.evaluate(data)


def test_short_run_fails():
    data = case()
    short = data["time"] <= early.PULSES[-1] + 1e-6
    with pytest.raises(rawfile.RawFileError):
        early.evaluate({name: wave[short] for name, wave in data.items()})


def test_missing_held_fails():
    data = case()
    del data["v(held)"]
    with pytest.raises(rawfile.RawFileError, match="held"):
        early.evaluate(data)


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated"])
def test_bad_raw_file_exits_without_figures(tmp_path, damage):
    text = CASE.read_text()
    if damage == "missing":
        text = None
    elif damage == "garbled":
        text = text.replace("e-01", "e-0x", 1)
    else:
        text = text[:len(text) // 2]
    result = run_main(tmp_path, text)
    assert result.returncode != 0
    assert " = " not in result.stdout
