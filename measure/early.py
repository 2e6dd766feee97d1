# ------------------------------------------------------------------------------
# early.py  held gain and INL soon after calibration
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import linearity, rawfile

# schedule of tb/channel_early.sp: a peak reset from 2.8 to 1.8 us before each
# charge, the held level read just before the charge and 2.5 us after it
CHARGES = [0.25, 0.5, 1.0, 2.0, 3.0, 4.0]
FIRST_PULSE = 28e-6
SPACING = 8e-6
RESET_LEAD = 2.8e-6
BEFORE = 0.05e-6
AFTER = 2.5e-6
PULSES = [FIRST_PULSE + n * SPACING for n in range(len(CHARGES))]
FIRST_RESET = PULSES[0] - RESET_LEAD


def vector(data, name):
    if name not in data:
        raise rawfile.RawFileError(f"no vector {name} in the raw file")
    return data[name]


def calibrated_at(data):
    """Time at which cal_done rises; fails unless that is before the first peak reset."""
    time = vector(data, "time")
    vdd = float(np.max(vector(data, "v(vdd)")))
    done = rawfile.rising_edges(time, vector(data, "v(cal_done)"), vdd / 2, time[0], time[-1])
    if not done or done[0] >= FIRST_RESET:
        raise rawfile.RawFileError(f"cal_done has not risen before the first peak reset at {FIRST_RESET * 1e6:.1f} us")
    return done[0]


def steps(data):
    """Held step above the held level just before each charge, in volts."""
    time, held = vector(data, "time"), vector(data, "v(held)")
    return [rawfile.value_at(time, held, pulse + AFTER) - rawfile.value_at(time, held, pulse - BEFORE)
            for pulse in PULSES]


def evaluate(data):
    done = calibrated_at(data)
    figures = linearity.figures(CHARGES, steps(data))
    figures["cal_done_us"] = 1e6 * done
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = evaluate(rawfile.read(os.path.join(folder, "channel_early.raw")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, ValueError) as error:
        sys.exit(f"early: {error}")
