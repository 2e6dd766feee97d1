# ------------------------------------------------------------------------------
# rawfile.py  reader for ngspice ASCII raw files
# ------------------------------------------------------------------------------
import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of an ASCII raw file."""
    try:
        lines = open(path, encoding="ascii").read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise RawFileError(f"{path}: {error}") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(words[1].lower())
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise RawFileError(f"{path}: no Values section")

    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise RawFileError(f"{path}: {len(numbers)} words of data, expected {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RawFileError(f"{path}: data that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point indices out of order")
    data = {name: table[:, column + 1] for column, name in enumerate(names)}
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data that is not finite")
    if "time" in data and np.any(np.diff(data["time"]) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return data


def value_at(time, wave, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if not time[0] <= when <= time[-1]:
        raise RawFileError(f"time {when:g} s lies outside the run")
    return float(np.interp(when, time, wave))


def window(time, wave, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise RawFileError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    return time[inside], wave[inside]


def time_average(time, wave, start, stop):
    """Mean of a waveform over a window, each point weighted by its share of time."""
    times, values = window(time, wave, start, stop)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0]))


def rising_edges(time, wave, level, start, stop):
    """Times at which the waveform crosses the level upwards inside the window."""
    times, values = window(time, wave, start, stop)
    above = values > level
    crossing = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(np.interp(level, values[i:i + 2], times[i:i + 2])) for i in crossing]


def write(path, vectors, title="test vectors"):
    """Write vectors (time first) as an ASCII raw file, as ngspice does."""
    names = list(vectors)
    points = len(vectors[names[0]])
    out = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real",
           f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    out += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    out.append("Values:")
    for point in range(points):
        out.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        out += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        out.append("")
    open(path, "w", encoding="ascii").write("\n".join(out) + "\n")
