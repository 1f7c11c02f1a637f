"""Plot of the monitor bench: supply, RST_N and CAL_DONE."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .waves import read  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="monitor.data written by the monitor bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="irotrip monitor bench, tt, divider and comparator extracted")
    args = parser.parse_args()
    columns = read(args.data, ["time", "v(vdd)", "v(rst_n)", "v(cal_done)"])
    time = columns["time"] * 1e3

    figure, (early, late) = plt.subplots(2, 1, figsize=(8, 6), constrained_layout=True)
    for axes, stop in ((early, 1.3), (late, time[-1])):
        window = time <= stop
        axes.plot(time[window], columns["v(vdd)"][window], label="VDD")
        axes.plot(time[window], columns["v(rst_n)"][window], label="RST_N")
        axes.plot(time[window], columns["v(cal_done)"][window], label="CAL_DONE", linestyle="--")
        axes.set_xlabel("time (ms)")
        axes.set_ylabel("V")
        axes.grid(True, alpha=0.3)
    early.set_title(args.title + ": power-up, search, EN toggle and supply step")
    late.set_title("slow rise and fall through the trips (2 mV/ms)")
    early.legend(loc="lower right")
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
