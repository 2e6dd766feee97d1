# ------------------------------------------------------------------------------
# plot_channel.py  plot of vsh, held and flag from the channel bench
# ------------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

from measure import rawfile


def main(raw, png):
    data = rawfile.read(raw)
    time = data["time"] * 1e6
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[3, 1])
    upper.plot(time, data["v(xdut.vsh)"], label="vsh", linewidth=0.8)
    upper.plot(time, data["v(held)"], label="held", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(loc="upper left")
    upper.grid(alpha=0.3)
    lower.plot(time, data["v(flag)"], label="flag", linewidth=0.8, color="tab:red")
    lower.plot(time, data["v(cal_done)"], label="cal_done", linewidth=0.8, color="tab:green")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="upper left")
    lower.grid(alpha=0.3)
    upper.set_title("Channel at tt, extracted CSA core: 0.25, 1, 2, 4 and 1 fC after calibration", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m measure.plot_channel RAW PNG")
    main(*sys.argv[1:])
