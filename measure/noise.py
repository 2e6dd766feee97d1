# ------------------------------------------------------------------------------
# noise.py  ENC shares of the main noise sources
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from measure import rawfile

# device totals in the noise1 plot of ngspice; the parts of a device carry a
# suffix after its model name and are left out
TOTAL = re.compile(r"^onoise_[nr]\.(?P<path>.+)\.(?P<leaf>nsg13_lv_pmos|nsg13_lv_nmos|nr1|r1|rshot|rs)$")

GROUPS = [
    ("leakage", re.compile(r"^xdet\.rshot$")),
    ("mf", re.compile(r"^xcsa\.xcore\.xmf\.")),
    ("rf1", re.compile(r"^xshaper\.xrf1\.")),
    ("csa_pair", re.compile(r"^xcsa\.xcore\.xm[12]\.")),
    ("filter_resistors", re.compile(r"^xshaper\.xr(1|2|3|a|b)\.")),
    ("bias", re.compile(r"^xbias\.")),
]

# numpy 2 renamed trapz
TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz

# the device sum must repeat the integrated total of ngspice
SUM_TOLERANCE = 0.05


def integrated_squares(data):
    """Return {device path: integrated output noise in V^2} of a noise1 plot."""
    if "frequency" not in data:
        raise rawfile.RawFileError("no frequency vector in the noise spectra")
    frequency = data["frequency"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise rawfile.RawFileError("the noise frequency grid is not rising")
    squares = {}
    for name, density in data.items():
        match = TOTAL.match(name)
        if match:
            key = f"{match['path']}.{match['leaf']}"
            squares[key] = float(TRAPEZOID(density ** 2, frequency))
    if not squares:
        raise rawfile.RawFileError("no device noise vectors in the noise spectra")
    return squares


def shares(squares, volts_per_electron):
    """Return {group: ENC in electrons} with 'other' for what no group holds."""
    if volts_per_electron <= 0:
        raise rawfile.RawFileError("the charge gain is not positive")
    totals = {name: 0.0 for name, _ in GROUPS}
    totals["other"] = 0.0
    for device, square in squares.items():
        group = next((name for name, pattern in GROUPS if pattern.match(device)), "other")
        totals[group] += square
    return {name: np.sqrt(square) / volts_per_electron for name, square in totals.items()}


def printed_value(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not found:
        raise rawfile.RawFileError(f"no figure {name} in the run log")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        log = open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise rawfile.RawFileError(str(error)) from None
    volts_per_electron = printed_value(log, "uv_per_e") * 1e-6
    enc = printed_value(log, "enc_e")
    squares = integrated_squares(rawfile.read(os.path.join(folder, "noise_spectra.raw")))
    enc_sum = np.sqrt(sum(squares.values())) / volts_per_electron
    if abs(enc_sum / enc - 1) > SUM_TOLERANCE:
        raise rawfile.RawFileError(f"device noise sums to {enc_sum:.1f} e- against a total of {enc:.1f} e-")
    for name, value in shares(squares, volts_per_electron).items():
        print(f"enc_{name}_e = {value:.6g}")
    print(f"enc_sum_e = {enc_sum:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rawfile.RawFileError as error:
        sys.exit(f"noise: {error}")
