# ------------------------------------------------------------------------------
# linearity.py  charge gain and peak-amplitude INL
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure import rawfile

# schedule of tb/linearity.sp: empty reset, then one slot of 5 us for each
# charge, taken out of order so that every reset must clear a different peak
EMPTY_READ = 28.0e-6
FIRST_SLOT = 28.5e-6
SLOT = 5.0e-6
ORDER = [4.0, 0.25, 2.0, 0.5, 3.0, 1.0]
READ_AFTER = 4.0e-6


def fit(charges, amplitudes):
    """Least-squares line; returns (slope, offset, worst signed deviation / full scale)."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.size < 3 or charges.size != amplitudes.size:
        raise ValueError("a fit needs three or more charges, each with an amplitude")
    slope, offset = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + offset)
    full_scale = slope * charges.max() + offset
    if full_scale <= 0:
        raise ValueError("the fitted full scale is not positive")
    worst = deviation[np.argmax(np.abs(deviation))]
    return float(slope), float(offset), float(worst / full_scale)


def amplitudes(data):
    time, held = data["time"], data["v(held)"]
    empty = rawfile.value_at(time, held, EMPTY_READ)
    return [rawfile.value_at(time, held, FIRST_SLOT + n * SLOT + READ_AFTER) - empty for n in range(len(ORDER))]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = rawfile.read(os.path.join(folder, "linearity.raw"))
    measured = amplitudes(data)
    slope, offset, worst = fit(ORDER, measured)
    for charge, amplitude in zip(ORDER, measured):
        print(f"held_{str(charge).replace('.', 'p')}fc_mv = {1e3 * amplitude:.6g}")
    print(f"gain_mv_fc = {1e3 * slope:.6g}")
    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"inl_pct = {100 * abs(worst):.6g}")
    print(f"inl_signed_pct = {100 * worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, ValueError) as error:
        sys.exit(f"linearity: {error}")
