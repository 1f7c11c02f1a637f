"""Runs the long records at the typical corner and writes doc/records.rst and doc/records_codes.png."""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import CODE_COLUMNS, RAMP_COLUMNS, RecordError, read_rows  # noqa: E402

CONFIG = "records/records.toml"
BENCHES = ("record_codes", "record_ramps")


def run(out, cores):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt", "--samples", "0", "--out", out, "-j", str(cores)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    return " ".join(command), done.returncode, lines


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = [row["code"] for row in rows]
    figure, (trips, differences) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    trips.plot(codes, [row["transistor_fall_v"] for row in rows], "o", markersize=4, label="transistors (extracted core)")
    trips.plot(codes, [row["model_fall_v"] for row in rows], "x", markersize=5, label="Verilog-A model")
    trips.set_ylabel("falling trip (V)")
    trips.legend(loc="upper left", fontsize=8)
    trips.grid(alpha=0.3)
    differences.plot(codes, [row["difference_mv"] for row in rows], "s-", markersize=3)
    differences.set_ylabel("model less\ntransistors (mV)")
    differences.set_xlabel("held code")
    differences.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def number(value, form):
    return "nan" if value != value else format(value, form)


def report(command, code, lines, codes, ramps, picture):
    text = ["Long records", "============", "",
            f"Written by ``make records`` (records/run.py) on {datetime.date.today().isoformat()} from one run of "
            f"``{command}``, which exited with {code} (1 for a missed row or a failed run). The transistor figures come "
            "from the schematic cells with the divider and the comparator extracted from their layout. The model figures "
            "come from the Verilog-A model, whose parameters that same run took from the reference, divider and comparator "
            "block decks at the typical corner.", "",
            "Falling trip at every code", "--------------------------", "",
            "Each code is held on the transistors and on the model, and the supply falls at 2 mV/ms from 30 mV above the "
            "trip that the model predicts to 30 mV below it.", ""]
    rows = [[int(row["code"]), number(row["transistor_fall_v"], ".5f"), number(row["model_fall_v"], ".5f"),
             number(row["difference_mv"], ".2f"), f"{int(row['transistor_edges'])} / {int(row['model_edges'])}"] for row in codes]
    text += table(["Code", "Transistors (V)", "Model (V)", "Model less transistors (mV)", "Edges"], rows)
    text += ["", f".. image:: {picture.name}", "", "Power-up ramps on the model", "---------------------------", "",
             "The supply rises from 0 V with EN tied to it and the clock running until 1 ms after the ramp, then steps to "
             "1.69 V and falls at 2 mV/ms. The model searches with the logic in d_cosim (Icarus).", ""]
    rows = [[f"{row['tramp_ms']:g}", "yes" if row["calibrated"] == 1 else "no", number(row["cal_done_ms"], ".3f"),
             number(row["search_code"], ".0f"), number(row["reset_peak_ratio"], ".2g"), number(row["trip_fall_v"], ".5f"),
             f"{row['cpu_s']:.1f}"] for row in ramps]
    text += table(["Ramp (ms)", "Calibrated", "CAL_DONE (ms)", "Code", "RST_N/VDD before CAL_DONE", "Falling trip (V)", "CPU (s)"], rows)
    text += ["", "The CPU time is that of ngspice with Icarus for each ramp deck alone.", "",
             "Rows as judged", "--------------", "", "::", ""] + [f"   {line}" for line in lines]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()

    command, code, lines = run(args.out, args.cores)
    spec = ROOT / args.out / "spec"
    try:
        codes = read_rows(spec / "record_codes/tt/codes.csv", CODE_COLUMNS)
        ramps = read_rows(spec / "record_ramps/tt/ramps.csv", RAMP_COLUMNS)
    except RecordError as error:
        print("\n".join(lines))
        sys.exit(f"records: the runs did not finish ({error})")
    picture = ROOT / args.doc / "records_codes.png"
    plot(codes, picture)
    (ROOT / args.doc / "records.rst").write_text(report(command, code, lines, codes, ramps, picture))
    print(f"wrote {args.doc}/records.rst and {picture.name}")


if __name__ == "__main__":
    main()
