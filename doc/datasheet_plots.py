"""Plots of the datasheet, from doc/datasheet_figures.csv and the power-up waveforms under build/datasheet (make datasheet)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.delay import OVERDRIVES_MV  # noqa: E402
from measure.glitch import BOTTOMS_V  # noqa: E402
from measure.supply_current import LEVELS  # noqa: E402
from measure.waves import MeasureError, read  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
PROCESS_LABELS = {"tt": "tt, 27 C", "ss_cold": "ss, 0 C, high R and C", "ff_hot": "ff, 70 C, low R and C"}
CORNER_TEMPERATURE = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
PROCESS_ONLY = {"tt": "tt", "ss_cold": "ss, high R and C", "ff_hot": "ff, low R and C"}
SOURCE = "ngspice, divider and comparator extracted, other cells schematic"
TEMPERATURES = (0, 27, 70)


class PlotError(Exception):
    """A figure that a plot needs is missing."""


def load(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path} holds no figures")
    return rows


def value(rows, bench, corner, figure, sample=0):
    found = [float(row["value"]) for row in rows
             if row["bench"] == bench and row["corner"] == corner and int(row["sample"]) == sample and row["figure"] == figure]
    if len(found) != 1:
        raise PlotError(f"{bench}.{figure} at {corner}, sample {sample}: {len(found)} values")
    return found[0]


def samples(rows, bench, corner):
    return sorted({int(row["sample"]) for row in rows if row["bench"] == bench and row["corner"] == corner and int(row["sample"]) > 0})


def corners(rows, bench):
    return [corner for corner in COLOURS if any(row["bench"] == bench and row["corner"] == corner for row in rows)]


def plain(axis, ticks):
    """Log axis labelled with plain numbers at the given ticks."""
    axis.set_major_locator(matplotlib.ticker.FixedLocator(ticks))
    axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def finish(figure, axes, note, path):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_trips(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.2)
    for limit in (1.58, 1.66):
        axes.axhline(limit, color="0.3", linestyle=":", linewidth=1)
    axes.text(35, 1.5815, "falling trip limits", fontsize=7, color="0.3")
    for corner in corners(rows, "trips"):
        for sample in samples(rows, "trips", corner):
            for kind, style in (("fall_v", "-"), ("rise_v", "--")):
                levels = [value(rows, "trips", corner, f"{kind}_{temperature}c", sample) for temperature in TEMPERATURES]
                axes.plot(TEMPERATURES, levels, color=COLOURS[corner], alpha=0.35, linewidth=0.8, linestyle=style)
        for kind, style in (("fall_v", "-"), ("rise_v", "--")):
            levels = [value(rows, "trips", corner, f"{kind}_{temperature}c") for temperature in TEMPERATURES]
            axes.plot(TEMPERATURES, levels, color=COLOURS[corner], marker="o", linewidth=1.8, linestyle=style,
                      label=PROCESS_ONLY[corner] if kind == "fall_v" else None)
    axes.text(2, 1.655, "rising (dashed)", fontsize=8)
    axes.text(2, 1.612, "falling (solid)", fontsize=8)
    mismatch = [f"{len(samples(rows, 'trips', corner))} at {corner}" for corner in corners(rows, "trips") if samples(rows, "trips", corner)]
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VDD at the trip (V)")
    axes.set_xticks(TEMPERATURES)
    axes.set_title("Trips against temperature, code kept by the search at 27 C", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    note = (f"{SOURCE}.\nThick: nominal; thin: mismatch samples, {', '.join(mismatch) or 'none'}. "
            "Ramps of 2 mV/ms. Runs: build/datasheet/trips_*")
    finish(figure, axes, note, path)


def plot_supply(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.2)
    for corner in corners(rows, "supply_current"):
        currents = [value(rows, "supply_current", corner, f"idd_na_{level:.2f}".replace(".", "v")) for level in LEVELS]
        axes.plot(LEVELS, currents, color=COLOURS[corner], marker="o", markersize=3, label=PROCESS_LABELS[corner])
    axes.set_yscale("log")
    plain(axes.yaxis, [40, 60, 100, 200, 300, 400, 600])
    axes.axvspan(1.2, 1.62, color="0.92", zorder=0)
    axes.text(1.21, 110, "RST_N low", fontsize=8, color="0.3")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("supply current (nA)")
    axes.set_title("Supply current in monitor mode, clock stopped, VCAL removed", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    note = (f"{SOURCE}. VDD stepped down from 1.95 V.\nCode held by a stand-in for the logic (kit-cell leakage left out). "
            "Runs: build/datasheet/supply_current_*")
    finish(figure, axes, note, path)


def plot_delay(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.2)
    for corner in corners(rows, "delay"):
        delays = [value(rows, "delay", corner, f"delay_us_{overdrive}mv") for overdrive in OVERDRIVES_MV]
        axes.plot(OVERDRIVES_MV, delays, color=COLOURS[corner], marker="o", label=PROCESS_LABELS[corner])
    axes.set_xscale("log")
    axes.set_yscale("log")
    plain(axes.xaxis, OVERDRIVES_MV)
    plain(axes.yaxis, [1, 2, 3, 5, 10, 20, 30, 50])
    axes.set_xlabel("step below the falling trip (mV)")
    axes.set_ylabel("reset delay (us)")
    axes.set_title("Reset delay: supply crossing the falling trip to RST_N low", fontsize=10)
    axes.legend(fontsize=8)
    note = f"{SOURCE}.\nSteps from 1.70 V with 1 us edges, code held. Runs: build/datasheet/delay_*"
    finish(figure, axes, note, path)


def plot_glitch(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.23)
    floor = 0.05
    for corner in corners(rows, "glitch"):
        shortest = np.array([value(rows, "glitch", corner, f"shortest_us_{name(bottom)}") for bottom in BOTTOMS_V])
        clear = np.array([value(rows, "glitch", corner, f"longest_clear_us_{name(bottom)}") for bottom in BOTTOMS_V])
        axes.fill_between(BOTTOMS_V, np.where(np.isnan(clear), floor, clear), shortest, color=COLOURS[corner], alpha=0.25, linewidth=0)
        axes.plot(BOTTOMS_V, shortest, color=COLOURS[corner], marker="o", label=f"{PROCESS_LABELS[corner]}")
        fall = value(rows, "trips", corner, f"fall_v_{CORNER_TEMPERATURE[corner]}c")
        axes.axvline(fall, color=COLOURS[corner], linewidth=0.8, alpha=0.6)
    axes.set_yscale("log")
    axes.set_ylim(floor, 100)
    plain(axes.yaxis, [0.1, 0.3, 1, 3, 10, 30, 100])
    axes.set_xlabel("glitch bottom (V); vertical line: falling trip")
    axes.set_ylabel("time at the bottom (us)")
    axes.set_title("Shortest glitch from 1.70 V that asserts reset", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    note = (f"{SOURCE}.\nDots: shortest width on the grid (0.1 to 80 us) that asserted; band: down to the longest that did not. "
            "1 us edges, code held.\nRuns: build/datasheet/glitch_*")
    finish(figure, axes, note, path)


def name(level):
    return f"{level:.2f}".replace(".", "v")


def plot_powerup(folder, path):
    figure, panels = plt.subplots(3, 2, figsize=SIZE, sharex="col", sharey=True)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.23, wspace=0.08, hspace=0.15)
    signals = (("v(vdd)", "VDD"), ("v(rst_n)", "RST_N"), ("v(cal_done)", "CAL_DONE"))
    for column, (tramp, label) in enumerate((("1e-05", "10 us ramp"), ("0.001", "1 ms ramp"))):
        columns = read(ROOT / folder / f"tt_tramp_{tramp}" / "ramp_tran.data", ["time", *(name for name, _ in signals)])
        time = columns["time"] * 1e3
        for row, (name, title) in enumerate(signals):
            axes = panels[row][column]
            axes.plot(time, columns[name], color=("tab:blue", "tab:red", "tab:green")[row], linewidth=1.2)
            axes.grid(True, alpha=0.3)
            axes.set_yticks([0, 0.9, 1.8])
            if column == 0:
                axes.set_ylabel(f"{title} (V)", fontsize=8)
        panels[0][column].set_title(f"tt, {label} from 0 V", fontsize=10)
        panels[2][column].set_xlabel("time (ms)")
    figure.text(0.01, 0.01, f"{SOURCE}, logic as routed kit cells.\nEN tied to VDD, 100 kHz clock stopped after the search, "
                "VCAL present, then a fall to 0 V in 10 us and a return in the ramp's time. "
                f"Runs: {folder.as_posix()}/tt_tramp_*", fontsize=7, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", default=str(ROOT / "doc/datasheet_figures.csv"))
    parser.add_argument("--ramps", default="build/datasheet/ramp/spec/ramp", help="relative to the project's root")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    rows = load(args.figures)
    out = Path(args.out)
    plot_trips(rows, out / "datasheet_trips.png")
    plot_supply(rows, out / "datasheet_supply_current.png")
    plot_delay(rows, out / "datasheet_reset_delay.png")
    plot_glitch(rows, out / "datasheet_glitch.png")
    plot_powerup(Path(args.ramps), out / "datasheet_powerup.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasureError, OSError) as error:
        sys.exit(f"datasheet plots: {error}")
