# ------------------------------------------------------------------------------
# make_raw_cases.py  synthetic channel and early raw files for the tests
# ------------------------------------------------------------------------------
import atexit
import pathlib
import shutil
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from measure import channel, early, rawfile

GENERATOR = "tests/cases/make_raw_cases.py"
VDD = 1.2
SUPPLY_RAMP = 1e-6
IDLE_CURRENT = 0.2e-3
REST = 0.15
GAIN = channel.GAIN_MV_FC * 1e-3
CAL_DONE = 24.5e-6

# channel run
CHANNEL_STOP_US = 60.0
EDGE = 1e-9
TRIM_CODES = [(0.0, 0b10000), (11.05e-6, 0b11000), (11.85e-6, 0b10000), (CAL_DONE, 0b10110)]
PEAKING = 0.5e-6
VSH_END = 1.5e-6
FLAG_RISE = 0.3e-6
FLAG_FALL = 0.8e-6

# early run
CAL_DONE_EDGE = 10e-9
RESTS = [0.15, 0.152, 0.149, 0.151, 0.148, 0.15]
BOW = {2.0: 2e-3}
RESET_FALL = 0.2e-6
RESET_LENGTH = 1e-6
STEP_RISE = 0.3e-6
HOLD_END = 3e-6


def wave(time, table):
    """Piecewise linear waveform through (time, value) breakpoints."""
    return np.interp(time, [point for point, _ in table], [value for _, value in table])


def steps(changes, edge=EDGE):
    """Breakpoints of a logic level set at each (time, level), with the edge ending there."""
    table = [(0.0, changes[0][1])]
    for (_, before), (when, after) in zip(changes, changes[1:]):
        table += [(when - edge, before), (when, after)]
    return table


def union(tables, grid=()):
    return np.union1d(grid, [point for table in tables for point, _ in table])


def channel_case():
    supply = [(0.0, 0.0), (SUPPLY_RAMP, VDD)]
    cal_done = steps([(0.0, 0.0), (CAL_DONE, VDD)])
    trims = [steps([(when, VDD * (code >> bit & 1)) for when, code in TRIM_CODES]) for bit in range(5)]

    # shapes of each charge
    vsh_shapes, held_shapes, flag = [], [], [(0.0, 0.0)]
    for charge, pulse, _, end in channel.CHARGES:
        top = GAIN * charge
        vsh_shapes.append([(pulse, 0.0), (pulse + PEAKING, top), (pulse + VSH_END, 0.0)])
        held_shapes.append([(pulse, 0.0), (pulse + PEAKING, top), (end - EDGE, top), (end, 0.0)])
        if charge > channel.VTH_ABOVE_BASELINE_FC:
            rise, fall = pulse + FLAG_RISE, pulse + FLAG_FALL
            flag += [(rise - EDGE, 0.0), (rise, VDD), (fall, VDD), (fall + EDGE, 0.0)]

    # divided rather than scaled, for the committed times to the last bit
    grid = np.arange(0.0, CHANNEL_STOP_US + 0.5, 0.5) / 1e6
    time = union([supply, cal_done, flag, *trims, *vsh_shapes, *held_shapes], grid)
    data = {"time": time, "v(vdd)": wave(time, supply), "i(vdd)": np.full_like(time, -IDLE_CURRENT),
            "v(xdut.vsh)": REST + sum(wave(time, shape) for shape in vsh_shapes),
            "v(held)": REST + sum(wave(time, shape) for shape in held_shapes),
            "v(flag)": wave(time, flag), "v(cal_done)": wave(time, cal_done)}
    data.update({f"v(trim{bit})": wave(time, table) for bit, table in enumerate(trims)})
    return data


def early_case():
    supply = [(0.0, 0.0), (SUPPLY_RAMP, VDD)]
    cal_done = steps([(0.0, 0.0), (CAL_DONE, VDD)], CAL_DONE_EDGE)

    # reset, then held step
    held, level = [(0.0, 0.0), (SUPPLY_RAMP, REST)], REST
    for charge, pulse, rest in zip(early.CHARGES, early.PULSES, RESTS):
        reset = pulse - early.RESET_LEAD
        top = rest + GAIN * charge + BOW.get(charge, 0.0)
        held += [(reset, level), (reset + RESET_FALL, rest), (reset + RESET_LENGTH, rest), (pulse, rest),
                 (pulse + STEP_RISE, top), (pulse + HOLD_END, top)]
        level = top

    time = union([supply, cal_done, held])
    return {"time": time, "v(vdd)": wave(time, supply), "v(cal_done)": wave(time, cal_done),
            "v(held)": wave(time, held)}


def write(folder):
    rawfile.write(folder / "channel_flag.raw", channel_case(),
                  f"synthetic channel run, one flag for each charge above threshold, written by {GENERATOR}")
    rawfile.write(folder / "early_gain_75.raw", early_case(),
                  f"synthetic early run, 75 mV/fC with 2 mV more at 2 fC, written by {GENERATOR}")


# The cases are written afresh for each test session, never committed.
_folder = None


def written():
    global _folder
    if _folder is None:
        _folder = pathlib.Path(tempfile.mkdtemp(prefix="lunex-raw-cases-"))
        atexit.register(shutil.rmtree, _folder, True)
        write(_folder)
    return _folder


def main():
    write(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path.cwd())


if __name__ == "__main__":
    main()
