# ------------------------------------------------------------------------------
# peak_pulses.py  shaper pulses of the peak detector testbench
# ------------------------------------------------------------------------------
# Prints the Vsh source of tb/peak_detector_tb.sp, which holds its output.
import math

PEAKING_US = 0.5
BASELINE_V = 0.15
GAIN_V_FC = 0.075
PULSES = [(3.0, 0.25), (8.0, 1.0), (13.0, 2.0), (18.0, 4.0), (24.0, 1.0), (27.0, 2.0)]  # (us, fC)
END_US = 31.0
STEP_US = 0.02


def level(time):
    total = BASELINE_V
    for start, charge in PULSES:
        x = (time - start) / PEAKING_US
        if x > 0:
            total += GAIN_V_FC * charge * x ** 3 * math.exp(3 * (1 - x))
    return total


def source():
    points = []
    count = int(round(END_US / STEP_US))
    for index in range(count + 1):
        time = index * STEP_US
        points.append(f"{time:.3f}u {level(time):.6f}")
    rows = ["+ " + "  ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return "Vsh     vsh_s    0        PWL(\n" + "\n".join(rows) + " )"


if __name__ == "__main__":
    print(source())
