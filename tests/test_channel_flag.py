# ------------------------------------------------------------------------------
# test_channel_flag.py  flags with no charge in the channel measurement
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from cases import make_raw_cases
from measure import channel, rawfile

CASE = make_raw_cases.written() / "channel_flag.raw"
LOGIC_BENCH = pathlib.Path(__file__).parent / "cases" / "calib_flag_tb.sv"
ROOT = pathlib.Path(__file__).parent.parent
VDD = 1.2
CAL_DONE = 24.5e-6


def case():
    return rawfile.read(CASE)


def with_flag(data, start, stop):
    """Copy with the flag high from start to stop, on 1 ns edges."""
    edges = np.array([start - 1e-9, start, stop, stop + 1e-9])
    time = np.union1d(data["time"], edges)
    out = {name: np.interp(time, data["time"], wave) for name, wave in data.items() if name != "time"}
    out["time"] = time
    out["v(flag)"][(time >= start) & (time <= stop)] = VDD
    return out


def stray(failed):
    return [line for line in failed if "no charge" in line or "already high" in line]


# flags that are counted

def test_case_has_no_failed_check():
    figures, failed = channel.evaluate(case())
    assert failed == []
    assert figures["errors"] == 0


def test_pulse_at_cal_done_is_counted():
    figures, failed = channel.evaluate(with_flag(case(), CAL_DONE, CAL_DONE + 8e-9))
    assert len(stray(failed)) == 1
    assert figures["errors"] == 1


def test_pulse_just_ahead_of_cal_done_is_counted():
    _, failed = channel.evaluate(with_flag(case(), CAL_DONE - 2e-9, CAL_DONE + 6e-9))
    assert len(stray(failed)) == 1


@pytest.mark.parametrize("start", [26e-6, 34e-6, 45e-6, 59.5e-6])
def test_pulse_between_charges_is_counted(start):
    figures, failed = channel.evaluate(with_flag(case(), start, start + 20e-9))
    assert len(stray(failed)) == 1
    assert figures["errors"] == 1


def test_two_pulses_are_two_checks():
    data = with_flag(with_flag(case(), CAL_DONE, CAL_DONE + 8e-9), 34e-6, 34.01e-6)
    figures, failed = channel.evaluate(data)
    assert len(stray(failed)) == 2
    assert figures["errors"] == 2


def test_flag_high_before_cal_done_is_counted():
    _, failed = channel.evaluate(with_flag(case(), CAL_DONE - 1e-6, CAL_DONE + 10e-9))
    assert any("already high" in line for line in failed)


# flags that are not counted here

def test_flag_before_cal_done_is_not_counted():
    _, failed = channel.evaluate(with_flag(case(), 20e-6, 20.01e-6))
    assert stray(failed) == []


def test_falling_edge_outside_a_window_is_not_counted():
    # the 4 fC flag is stretched past the end of its window at 54 us
    _, failed = channel.evaluate(with_flag(case(), 50.8e-6, 54.5e-6))
    assert stray(failed) == []


def test_second_pulse_in_a_window_is_the_window_check():
    _, failed = channel.evaluate(with_flag(case(), 46.9e-6, 46.91e-6))
    assert stray(failed) == []
    assert any("2 flags, expected 1" in line for line in failed)


# inputs that must fail

def test_missing_flag_vector_fails():
    data = case()
    del data["v(flag)"]
    with pytest.raises((KeyError, rawfile.RawFileError)):
        channel.evaluate(data)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_raw_file_exits_without_figures(tmp_path, damage):
    if damage == "garbled":
        (tmp_path / "channel.raw").write_text(CASE.read_text().replace("e-06", "e-0x6", 1))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.channel"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# calibration logic in Icarus
# 401 offsets from -42 to +42 mV, then two restarts from bias_ok, each followed
# by one charge; the comparator model has a 2.09 mV LSB and an 8 ns delay.

def test_logic_gives_no_flag_without_a_charge(tmp_path):
    program = tmp_path / "calib_flag_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "lunex_calib.sv"), str(LOGIC_BENCH)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    assert figures["calibrations"] == 403
    assert figures["stray_flags"] == 0
    assert figures["missed_charges"] == 0
    assert figures["wrong_codes"] == 0
    assert figures["cycles_min"] == figures["cycles_max"] == 145
