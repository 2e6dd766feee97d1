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

# The CSA devices are found by their terminals, since the extracted core
# names its devices by number and splits each finger into a device.
CSA = "xcsa.xcore"
CSA_CELL = "csa_core"
CSA_DEVICES = {
    "mf": lambda drain, gate, source: gate == "vgf" and "in" in (drain, source),
    "csa_pair": lambda drain, gate, source: gate in ("in", "vcm") and "tail" in (drain, source),
}

GROUPS = [
    ("leakage", re.compile(r"^xdet\.rshot$")),
    ("mf", None),
    ("rf1", re.compile(r"^xshaper\.xrf1\.")),
    ("csa_pair", None),
    ("filter_resistors", re.compile(r"^xshaper\.xr(1|2|3|a|b)\.")),
    ("bias", re.compile(r"^xbias\.")),
]


def csa_groups(netlist):
    """Return {group: device names} of the CSA core in a netlist's text."""
    found = re.search(rf"^\.subckt\s+{CSA_CELL}\s.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise rawfile.RawFileError(f"no subcircuit {CSA_CELL} in the netlist")
    groups = {name: set() for name in CSA_DEVICES}
    for line in found.group(0).split("\n")[1:]:
        words = line.lower().split()
        if len(words) > 5 and words[5].startswith("sg13_lv_"):
            for name, test in CSA_DEVICES.items():
                if test(words[1], words[2], words[3]):
                    groups[name].add(words[0])
    for name, devices in groups.items():
        if not devices:
            raise rawfile.RawFileError(f"no CSA device of the {name} group in the netlist")
    return groups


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


def group_of(device, csa):
    for name, pattern in GROUPS:
        if pattern is None:
            prefix, _, rest = device.rpartition(".")
            owner, _, leaf = prefix.rpartition(".")
            if owner == CSA and leaf in csa[name]:
                return name
        elif pattern.match(device):
            return name
    return "other"


def shares(squares, volts_per_electron, csa):
    """Return {group: ENC in electrons} with 'other' for what no group holds."""
    if volts_per_electron <= 0:
        raise rawfile.RawFileError("the charge gain is not positive")
    totals = {name: 0.0 for name, _ in GROUPS}
    totals["other"] = 0.0
    for device, square in squares.items():
        totals[group_of(device, csa)] += square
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
    try:
        csa = csa_groups(open(os.path.join(folder, "cells.spice"), encoding="utf-8").read())
    except OSError as error:
        raise rawfile.RawFileError(str(error)) from None
    volts_per_electron = printed_value(log, "uv_per_e") * 1e-6
    enc = printed_value(log, "enc_e")
    squares = integrated_squares(rawfile.read(os.path.join(folder, "noise_spectra.raw")))
    enc_sum = np.sqrt(sum(squares.values())) / volts_per_electron
    if abs(enc_sum / enc - 1) > SUM_TOLERANCE:
        raise rawfile.RawFileError(f"device noise sums to {enc_sum:.1f} e- against a total of {enc:.1f} e-")
    for name, value in shares(squares, volts_per_electron, csa).items():
        print(f"enc_{name}_e = {value:.6g}")
    print(f"enc_sum_e = {enc_sum:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rawfile.RawFileError as error:
        sys.exit(f"noise: {error}")
