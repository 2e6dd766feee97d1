# ------------------------------------------------------------------------------
# slowramp.py  calibration time and threshold after a slow ramp
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import rawfile, trim

CLOCK_PERIOD = 100e-9

# schedule of tb/slowramp.sp: end of the supply ramp, the trimmed ramp
RAMP_END = 1.0e-3
TRIMMED = (1.020e-3, 1.026e-3)
CODE_READ = 1.0198e-3


def evaluate(data):
    """Return the figures of one slow-ramp run as a dict."""
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    done = rawfile.rising_edges(time, data["v(cal_done)"], vdd / 2, RAMP_END, time[-1])
    if not done:
        raise rawfile.RawFileError("cal_done never rose after the end of the ramp")
    if done[0] > CODE_READ:
        raise rawfile.RawFileError(f"cal_done rose at {done[0] * 1e6:.2f} us, after the trimmed ramp began")
    ready = rawfile.rising_edges(time, data["v(bias_ok)"], vdd / 2, time[0], time[-1])
    code = sum((rawfile.value_at(time, data[f"v(trim{bit})"], CODE_READ) > vdd / 2) << bit for bit in range(5))
    error = trim.threshold_error(data, TRIMMED)
    return {
        "cal_cycles": (done[0] - RAMP_END) / CLOCK_PERIOD,
        "bias_ok_us": ready[0] * 1e6 if ready else float("nan"),
        "trimmed_signed_mv": 1e3 * error,
        "error_mv": 1e3 * abs(error),
        "trim_code": code,
        "end_code": int(code in (0, 31)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = evaluate(rawfile.read(os.path.join(folder, "slowramp.raw")))
    if not np.isfinite(figures["bias_ok_us"]):
        raise rawfile.RawFileError("bias_ok never rose")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rawfile.RawFileError as error:
        sys.exit(f"slowramp: {error}")
