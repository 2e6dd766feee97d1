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


def figures(charges, measured):
    """Figures of one run, as printed: held amplitudes, gain, offset and INL."""
    slope, offset, worst = fit(charges, measured)
    out = {f"held_{str(charge).replace('.', 'p')}fc_mv": 1e3 * amplitude
           for charge, amplitude in zip(charges, measured)}
    out.update(gain_mv_fc=1e3 * slope, offset_mv=1e3 * offset,
               inl_pct=100 * abs(worst), inl_signed_pct=100 * worst)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = rawfile.read(os.path.join(folder, "linearity.raw"))
    for name, value in figures(ORDER, amplitudes(data)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, ValueError) as error:
        sys.exit(f"linearity: {error}")
