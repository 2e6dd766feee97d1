# ------------------------------------------------------------------------------
# trim.py  discriminator threshold error before and after trim
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import rawfile

THRESHOLD_ABOVE_BASELINE = 0.030

# schedule of tb/trim.sp: the untrimmed ramp with the logic in reset, the
# search, then the trimmed ramp
UNTRIMMED = (15.0e-6, 21.0e-6)
TRIMMED = (37.0e-6, 43.0e-6)
CODE_READ = 36.8e-6

# The bench's clock stops after the search, so a search that has not ended by
# then would leave the trimmed ramp on the calibration reference.
CLOCK_END = 36.5e-6


def threshold_error(data, ramp):
    """Signed distance of the trip point from baseline + 30 mV, in volts."""
    time, vsh, comp = data["time"], data["v(vsh)"], data["v(comp)"]
    vdd = float(np.max(data["v(vdd)"]))
    baseline = rawfile.value_at(time, vsh, ramp[0] - 0.1e-6)
    if rawfile.value_at(time, comp, ramp[0]) > vdd / 2:
        raise rawfile.RawFileError(f"comp is already high at the start of the ramp at {ramp[0] * 1e6:g} us")
    edges = rawfile.rising_edges(time, comp, vdd / 2, *ramp)
    if not edges:
        raise rawfile.RawFileError(f"comp never rose during the ramp from {ramp[0] * 1e6:g} us")
    trip = rawfile.value_at(time, vsh, edges[0])
    return trip - baseline - THRESHOLD_ABOVE_BASELINE


def check_done(data):
    """Raise unless cal_done rose while the clock still ran."""
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    done = rawfile.rising_edges(time, data["v(cal_done)"], vdd / 2, time[0], CODE_READ)
    if not done or done[0] > CLOCK_END:
        raise rawfile.RawFileError(f"cal_done not high before the clock stops at {CLOCK_END * 1e6:g} us")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = rawfile.read(os.path.join(folder, "trim.raw"))
    vdd = float(np.max(data["v(vdd)"]))
    check_done(data)
    untrimmed = threshold_error(data, UNTRIMMED)
    trimmed = threshold_error(data, TRIMMED)
    code = sum((rawfile.value_at(data["time"], data[f"v(trim{bit})"], CODE_READ) > vdd / 2) << bit for bit in range(5))
    done = rawfile.value_at(data["time"], data["v(cal_done)"], CODE_READ) > vdd / 2
    print(f"untrimmed_signed_mv = {1e3 * untrimmed:.6g}")
    print(f"trimmed_signed_mv = {1e3 * trimmed:.6g}")
    print(f"untrimmed_mv = {1e3 * abs(untrimmed):.6g}")
    print(f"error_mv = {1e3 * abs(trimmed):.6g}")
    print(f"trim_code = {code}")
    print(f"end_code = {int(code in (0, 31))}")
    print(f"cal_done = {int(done)}")


if __name__ == "__main__":
    try:
        main()
    except rawfile.RawFileError as error:
        sys.exit(f"trim: {error}")
