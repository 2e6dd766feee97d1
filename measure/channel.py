# ------------------------------------------------------------------------------
# channel.py  whole-channel checks, calibration time and power
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import rawfile

GAIN_MV_FC = 75.0
GAIN_TOLERANCE = 0.15
EMPTY_RESET_MV = 1.0
UNDERSHOOT_SHARE = 0.01
CLOCK_PERIOD = 100e-9
VTH_ABOVE_BASELINE_FC = 0.4

# schedule of tb/channel.sp: release of the empty reset, then each charge with
# its pulse time and the time its held level is read (2 us after the peak)
EMPTY_RELEASE = 36e-6
EMPTY_READ = 37e-6
CHARGES = [  # (fC, pulse, read, end of window)
    (0.25, 37.0e-6, 39.5e-6, 40.0e-6),
    (1.0, 41.5e-6, 44.0e-6, 44.5e-6),
    (2.0, 46.0e-6, 48.5e-6, 49.0e-6),
    (4.0, 50.5e-6, 53.0e-6, 54.0e-6),
    (1.0, 55.5e-6, 58.0e-6, 59.0e-6),
]
CALIBRATED_BY = 31e-6
FLAG_LEAD = 0.2e-6
IDLE = (57.9e-6, 59.9e-6)

# The baseline that the search nulls must hold from its first decision until
# the first charge; the window stops short of that pulse. The baseline is vsh
# averaged over one peaking time, so kicks of a few nanoseconds from the
# reference mux and the trim switches, which no pulse sees, are left out.
DRIFT_END = CHARGES[0][1] - 0.05e-6
BASELINE_AVERAGE = 0.5e-6
BASELINE_STEP = 5e-9


def running_baseline(time, wave, start, stop):
    """Times and trailing averages of the waveform over BASELINE_AVERAGE."""
    grid = np.arange(start - BASELINE_AVERAGE, stop + BASELINE_STEP / 2, BASELINE_STEP)
    rawfile.window(time, wave, grid[0], grid[-1])
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    area = np.interp(grid, time, cumulative)
    count = int(round(BASELINE_AVERAGE / BASELINE_STEP))
    return grid[count:], (area[count:] - area[:-count]) / BASELINE_AVERAGE


def code(data, time, vdd):
    bits = [rawfile.value_at(data["time"], data[f"v(trim{bit})"], time) > vdd / 2 for bit in range(5)]
    return sum(bit << n for n, bit in enumerate(bits))


def evaluate(data):
    """Return (figures, failed checks) of one channel run."""
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    vsh, held, flag = data["v(xdut.vsh)"], data["v(held)"], data["v(flag)"]
    failed = []

    # calibration
    t90 = rawfile.rising_edges(time, data["v(vdd)"], 0.9 * vdd, time[0], time[-1])
    done = rawfile.rising_edges(time, data["v(cal_done)"], vdd / 2, time[0], time[-1])
    if not t90:
        raise rawfile.RawFileError("the supply never reaches 90 %")
    if done:
        cal_cycles = (done[0] - t90[0]) / CLOCK_PERIOD
    else:
        cal_cycles = (time[-1] - t90[0]) / CLOCK_PERIOD
        failed.append(f"cal_done never rose (run length {cal_cycles:.0f} cycles printed)")
    if not done or done[0] > CALIBRATED_BY:
        failed.append("calibration not done before the first peak reset")
    trim = code(data, CALIBRATED_BY, vdd)
    if trim in (0, 31):
        failed.append(f"trim at end code {trim:05b}")

    # baseline drift after the first decision, which sets trim bit 3
    first = rawfile.rising_edges(time, data["v(trim3)"], vdd / 2, t90[0], DRIFT_END)
    if first:
        _, level = running_baseline(time, vsh, first[0], DRIFT_END)
        drift_mv = 1e3 * float(np.max(np.abs(level - level[0])))
    else:
        drift_mv = float("nan")
        failed.append("no search decision before the first charge")

    # empty reset
    rest = rawfile.value_at(time, vsh, EMPTY_READ)
    empty = rawfile.value_at(time, held, EMPTY_READ)
    if abs(empty - rest) > EMPTY_RESET_MV * 1e-3:
        failed.append(f"held {1e3 * (empty - rest):+.2f} mV from the vsh rest after the empty reset")

    # charges
    amplitudes = []
    for charge, pulse, read, end in CHARGES:
        baseline = rawfile.value_at(time, vsh, pulse - 0.05e-6)
        amplitude = rawfile.value_at(time, held, read) - empty
        amplitudes.append(amplitude)
        expected = GAIN_MV_FC * 1e-3 * charge
        if abs(amplitude - expected) > GAIN_TOLERANCE * expected:
            failed.append(f"{charge} fC at {pulse * 1e6:.1f} us: held {1e3 * amplitude:.1f} mV, expected {1e3 * expected:.1f} mV")
        edges = rawfile.rising_edges(time, flag, vdd / 2, pulse - FLAG_LEAD, end)
        wanted = 1 if charge > VTH_ABOVE_BASELINE_FC else 0
        if len(edges) != wanted:
            failed.append(f"{charge} fC at {pulse * 1e6:.1f} us: {len(edges)} flags, expected {wanted}")
        _, after = rawfile.window(time, vsh, pulse + 0.5e-6, end)
        peak = float(np.max(rawfile.window(time, vsh, pulse, pulse + 1.5e-6)[1])) - baseline
        if peak > 0 and baseline - float(np.min(after)) > UNDERSHOOT_SHARE * peak:
            failed.append(f"{charge} fC at {pulse * 1e6:.1f} us: undershoot {1e3 * (baseline - np.min(after)):.2f} mV")

    # flags with no charge
    # The count starts half a clock before cal_done, because the flag buffer can
    # cross mid-supply a little ahead of the cal_done buffer on a shared edge.
    if done:
        start = done[0] - CLOCK_PERIOD / 2
        if rawfile.value_at(time, flag, start) > vdd / 2:
            failed.append(f"flag already high at {start * 1e6:.4f} us, before cal_done")
        windows = [(pulse - FLAG_LEAD, end) for _, pulse, _, end in CHARGES]
        for edge in rawfile.rising_edges(time, flag, vdd / 2, start, time[-1]):
            if not any(opens <= edge <= closes for opens, closes in windows):
                failed.append(f"flag at {edge * 1e6:.4f} us with no charge")

    # idle power
    # The supply current is averaged over time, because the steps crowd at the
    # clock edges, where the buffer draws its spikes.
    power_mw = rawfile.time_average(time, -data["i(vdd)"], *IDLE) * vdd * 1e3
    figures = {"errors": len(failed), "cal_cycles": cal_cycles, "power_mw": power_mw, "trim_code": trim,
               "empty_offset_mv": 1e3 * (empty - rest), "baseline_drift_mv": drift_mv}
    for (charge, pulse, *_), amplitude in zip(CHARGES, amplitudes):
        figures[f"held_{pulse * 1e6:.0f}us_mv"] = 1e3 * amplitude
    return figures, failed


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures, failed = evaluate(rawfile.read(os.path.join(folder, "channel.raw")))
    for line in failed:
        print(f"failed check: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rawfile.RawFileError as error:
        sys.exit(f"channel: {error}")
