"""Plots of the datasheet, from doc/datasheet_figures.csv and the power-up waveforms under build/datasheet (make datasheet)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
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
LABELS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.70 V, 0 C", "ff_hot": "ff, 1.95 V, 70 C"}
PROCESS_LABELS = {"tt": "tt, 27 C", "ss_cold": "ss, 0 C, high R and C", "ff_hot": "ff, 70 C, low R and C"}
CORNER_TEMPERATURE = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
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


def finish(figure, axes, note, path):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_trips(rows, path):
    figure, axes = plt.subplots(figsize=SIZE, constrained_layout=False)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.17)
    axes.axhspan(1.58, 1.66, color="0.93", zorder=0, label="falling trip limits")
    for corner in corners(rows, "trips"):
        for sample in samples(rows, "trips", corner):
            for kind in ("fall_v", "rise_v"):
                levels = [value(rows, "trips", corner, f"{kind}_{temperature}c", sample) for temperature in TEMPERATURES]
                axes.plot(TEMPERATURES, levels, color=COLOURS[corner], alpha=0.35, linewidth=0.8,
                          linestyle="-" if kind == "fall_v" else "--")
        for kind in ("fall_v", "rise_v"):
            levels = [value(rows, "trips", corner, f"{kind}_{temperature}c") for temperature in TEMPERATURES]
            axes.plot(TEMPERATURES, levels, color=COLOURS[corner], marker="o", linewidth=1.8, linestyle="-" if kind == "fall_v" else "--",
                      label=f"{LABELS[corner]}, {'falling' if kind == 'fall_v' else 'rising'}")
    mismatch = [corner for corner in corners(rows, "trips") if samples(rows, "trips", corner)]
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VDD at the trip (V)")
    axes.set_xticks(TEMPERATURES)
    axes.set_title("Trips against temperature, code kept by the search at 27 C", fontsize=10)
    axes.legend(fontsize=7, loc="center right", ncol=1)
    note = (f"{SOURCE}. Thick: nominal; thin: 8 mismatch samples at {', '.join(mismatch) or 'no corner'}. "
            "2 mV/ms ramps. Runs: build/datasheet/trips_*")
    finish(figure, axes, note, path)


def plot_supply(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.17)
    for corner in corners(rows, "supply_current"):
        currents = [value(rows, "supply_current", corner, f"idd_na_{level:.2f}".replace(".", "v")) for level in LEVELS]
        axes.plot(LEVELS, currents, color=COLOURS[corner], marker="o", markersize=3, label=PROCESS_LABELS[corner])
    axes.set_yscale("log")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("supply current (nA)")
    axes.set_title("Supply current in monitor mode, clock stopped, VCAL removed", fontsize=10)
    axes.legend(fontsize=8)
    note = f"{SOURCE}. Code held by a stand-in for the logic, supply stepped down from 1.95 V. Runs: build/datasheet/supply_current_*"
    finish(figure, axes, note, path)


def plot_delay(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.17)
    for corner in corners(rows, "delay"):
        delays = [value(rows, "delay", corner, f"delay_us_{overdrive}mv") for overdrive in OVERDRIVES_MV]
        axes.plot(OVERDRIVES_MV, delays, color=COLOURS[corner], marker="o", label=LABELS[corner])
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("step below the falling trip (mV)")
    axes.set_ylabel("reset delay (us)")
    axes.set_title("Reset delay: supply crossing the falling trip to RST_N low", fontsize=10)
    axes.legend(fontsize=8)
    note = f"{SOURCE}. Steps from 1.70 V with 1 us edges, code held. Runs: build/datasheet/delay_*"
    finish(figure, axes, note, path)


def plot_glitch(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.17)
    for corner in corners(rows, "glitch"):
        name = lambda bottom: f"{bottom:.2f}".replace(".", "v")
        shortest = np.array([value(rows, "glitch", corner, f"shortest_us_{name(bottom)}") for bottom in BOTTOMS_V])
        clear = np.array([value(rows, "glitch", corner, f"longest_clear_us_{name(bottom)}") for bottom in BOTTOMS_V])
        axes.plot(BOTTOMS_V, shortest, color=COLOURS[corner], marker="o", label=f"{LABELS[corner]}: shortest that asserts")
        axes.plot(BOTTOMS_V, clear, color=COLOURS[corner], marker="x", linestyle=":", label=f"{LABELS[corner]}: longest that does not")
        fall = value(rows, "trips", corner, f"fall_v_{CORNER_TEMPERATURE[corner]}c")
        axes.axvline(fall, color=COLOURS[corner], linewidth=0.8, alpha=0.6)
    axes.set_yscale("log")
    axes.set_xlabel("glitch bottom (V); vertical lines: falling trip")
    axes.set_ylabel("time at the bottom (us)")
    axes.set_title("Supply glitches from 1.70 V: shortest that asserts reset", fontsize=10)
    axes.legend(fontsize=7)
    note = f"{SOURCE}. 1 us edges, code held, widths on a grid from 0.1 to 80 us. Runs: build/datasheet/glitch_*"
    finish(figure, axes, note, path)


def plot_powerup(folder, path):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=0.2, wspace=0.08)
    for axes, (tramp, label) in zip(panels, (("1e-05", "10 us ramp"), ("0.001", "1 ms ramp"))):
        data = folder / f"tt_tramp_{tramp}" / "ramp_tran.data"
        columns = read(data, ["time", "v(vdd)", "v(rst_n)", "v(cal_done)"])
        time = columns["time"] * 1e3
        axes.plot(time, columns["v(vdd)"], label="VDD")
        axes.plot(time, columns["v(rst_n)"], label="RST_N")
        axes.plot(time, columns["v(cal_done)"], label="CAL_DONE", linestyle="--")
        axes.set_title(f"tt, {label}", fontsize=10)
        axes.set_xlabel("time (ms)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("V")
    panels[0].legend(fontsize=8, loc="center right")
    figure.text(0.01, 0.01, f"{SOURCE}, search logic in Icarus through d_cosim. EN tied to VDD, 100 kHz clock, VCAL present.\n"
                f"Runs: {folder.relative_to(ROOT).as_posix()}/tt_tramp_*", fontsize=7, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", default=str(ROOT / "doc/datasheet_figures.csv"))
    parser.add_argument("--ramps", default=str(ROOT / "build/datasheet/ramp/spec/ramp"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    rows = load(args.figures)
    out = Path(args.out)
    plot_trips(rows, out / "datasheet_trips.png")
    plot_supply(rows, out / "datasheet_supply_current.png")
    plot_delay(rows, out / "datasheet_reset_delay.png")
    plot_glitch(rows, out / "datasheet_glitch.png")
    plot_powerup(Path(args.ramps).resolve(), out / "datasheet_powerup.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasureError, OSError) as error:
        sys.exit(f"datasheet plots: {error}")
