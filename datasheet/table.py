"""Draft electrical table of the datasheet (min, typ and max of each row over the runs in doc/datasheet_figures.csv) and the
power-on zone table, which also goes into doc/datasheet.md."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import brownout  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMPERATURE = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
SUPPLY_NAME = {"tt": "idd_na_1v80", "ss_cold": "idd_na_1v70", "ff_hot": "idd_na_1v95"}
LEVEL_NAMES = [f"idd_na_{level:.2f}".replace(".", "v") for level in (1.95 - 0.05 * step for step in range(16))]


class TableError(Exception):
    """A row has no value, or its typical value is missing."""


def load(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise TableError(f"{path} holds no figures")
    return [dict(row, sample=int(row["sample"]), value=float(row["value"])) for row in rows]


RAMPS = {"tramp_1e-05": "10 us ramp", "tramp_0.001": "1 ms ramp"}


def where(row):
    """The corner, the temperature of a trip, the sample and the ramp that a value comes from."""
    text = row["corner"]
    temperature = re.search(r"_(\d+)c$", row["figure"])
    if temperature:
        text += f" {temperature[1]} C"
    if row["sample"]:
        text += f" sample {row['sample']}"
    if row["bench"] == "ramp":
        text += f" {RAMPS.get(row['conditions'], row['conditions'])}"
    return text


def pick(rows, bench, figures, corners=None):
    """The rows of a bench whose figure is one of figures (and whose corner is one of corners), nan left out."""
    found = [row for row in rows if row["bench"] == bench and row["figure"] in figures
             and (corners is None or row["corner"] in corners) and row["value"] == row["value"]]
    return found


def extremes(entries):
    """The entries with the lowest and the highest value; ties keep the first."""
    if not entries:
        raise TableError("a row has no value")
    low = min(entries, key=lambda row: row["value"])
    high = max(entries, key=lambda row: row["value"])
    return low, high


def typical(rows, bench, figure, conditions=None):
    found = [row for row in rows if row["bench"] == bench and row["figure"] == figure and row["corner"] == "tt" and row["sample"] == 0
             and (conditions is None or row["conditions"] == conditions)]
    if len(found) != 1:
        raise TableError(f"no single typical {bench}.{figure}")
    return found[0]


def table_rows(rows):
    temperatures = ("0", "27", "70")
    plan = [
        ("Falling trip", "calibrated at 27 C, code held, 0 to 70 C", "V", 4, "trips", [f"fall_v_{t}c" for t in temperatures], None, ("trips", "fall_v_27c", None)),
        ("Rising trip", "same runs", "V", 4, "trips", [f"rise_v_{t}c" for t in temperatures], None, ("trips", "rise_v_27c", None)),
        ("Hysteresis", "same runs", "mV", 1, "trips", [f"hysteresis_mv_{t}c" for t in temperatures], None, ("trips", "hysteresis_mv_27c", None)),
        ("Supply current, monitor mode", "VDD 1.8 V, clock stopped, VCAL removed, code held by a stand-in for the logic", "nA", 1, "supply_current", ["idd_na_1v80"], None,
         ("supply_current", "idd_na_1v80", None)),
        ("Supply current, monitor mode", "VDD 1.2 to 1.95 V", "nA", 1, "supply_current", LEVEL_NAMES, None, ("supply_current", "idd_na_1v80", None)),
        ("Reset delay", "1.70 to 1.55 V step, 1 us edge, from the trip crossing", "us", 2, "delay", ["step_delay_us"], None,
         ("delay", "step_delay_us", None)),
        ("Reset delay", "step to 5 mV below the falling trip", "us", 1, "delay", ["delay_us_5mv"], None, ("delay", "delay_us_5mv", None)),
        ("Reset delay", "step to 100 mV below the falling trip", "us", 2, "delay", ["delay_us_100mv"], None, ("delay", "delay_us_100mv", None)),
        ("Shortest glitch that asserts reset", "1.70 V to 1.50 V, 1 us edges, time at the bottom", "us", 1, "glitch", ["shortest_us_1v50"], None,
         ("glitch", "shortest_us_1v50", None)),
        ("Trip noise at the supply, RMS (estimate from .noise)", "1 Hz to 1 MHz", "uV", 0, "noise", ["trip_noise_uv_from_1hz"], None,
         ("noise", "trip_noise_uv_from_1hz", None)),
        ("RST_N released after power-up", "EN tied to VDD, 100 kHz, 10 us ramp from 0 V", "ms", 3, "ramp", ["released_ms"], "tramp_1e-05",
         ("ramp", "released_ms", "tramp_1e-05")),
        ("RST_N released after power-up", "EN tied to VDD, 100 kHz, 1 ms ramp from 0 V", "ms", 3, "ramp", ["released_ms"], "tramp_0.001",
         ("ramp", "released_ms", "tramp_0.001")),
        ("Current reference settled", "after VDD passes 1.2 V, 10 us and 1 ms ramps", "us", 1, "ramp", ["bias_settle_us"], None,
         ("ramp", "bias_settle_us", "tramp_1e-05")),
    ]
    lines = []
    for name, conditions, unit, digits, bench, figures, condition, (typ_bench, typ_figure, typ_conditions) in plan:
        entries = [row for row in pick(rows, bench, figures) if condition is None or row["conditions"] == condition]
        low, high = extremes(entries)
        typ = typical(rows, typ_bench, typ_figure, typ_conditions)
        runs = sorted({row["run"].split("/spec/")[0] for row in entries})
        lines.append((name, conditions, f"{low['value']:.{digits}f}", f"{typ['value']:.{digits}f}", f"{high['value']:.{digits}f}", unit,
                      f"min {where(low)}, max {where(high)}", ", ".join(runs)))
    corner_entries = [row for row in rows if row["bench"] == "supply_current" and row["figure"] == SUPPLY_NAME.get(row["corner"])]
    low, high = extremes(corner_entries)
    typ = typical(rows, "supply_current", "idd_na_1v80")
    lines.insert(4, ("Supply current, monitor mode", "each corner's own supply (1.70, 1.8, 1.95 V)", f"{low['value']:.1f}",
                     f"{typ['value']:.1f}", f"{high['value']:.1f}", "nA", f"min {where(low)}, max {where(high)}",
                     ", ".join(sorted({row["run"].split("/spec/")[0] for row in corner_entries}))))
    for cell in ("irotrip_divider", "irotrip_comparator"):
        area = [row for row in rows if row["bench"] == "area" and row["figure"] == f"{cell}.area_um2"]
        width = [row for row in rows if row["bench"] == "area" and row["figure"] == f"{cell}.width_um"]
        height = [row for row in rows if row["bench"] == "area" and row["figure"] == f"{cell}.height_um"]
        if not (area and width and height):
            raise TableError(f"no area of {cell}")
        lines.append((f"Area of {cell}", f"{width[0]['value']:.2f} x {height[0]['value']:.2f} um, drawn", "", f"{area[0]['value']:.0f}", "",
                      "um2", "", "build/layout"))
    return lines


# POWER-ON ZONE
def power_on_zone(rows):
    """The corners that brownout_cells ran at, each dip's outcome there, and the runs with their netlist."""
    found = [row for row in rows if row["bench"] == "brownout_cells" and row["sample"] == 0]
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in found)]
    if not corners:
        raise TableError("no run of brownout_cells")
    outcomes = {}
    for corner in corners:
        for conditions in sorted({row["conditions"] for row in found if row["corner"] == corner}):
            entries = [row for row in found if row["corner"] == corner and row["conditions"] == conditions]
            values = {row["figure"]: row["value"] for row in entries}
            try:
                dip = brownout.dip_of(conditions)
                if len(values) != len(entries):
                    raise MeasureError("more than one run")
                outcomes[corner, dip] = brownout.outcome(values)
            except MeasureError as error:
                raise TableError(f"brownout_cells at {corner} {conditions}: {error}") from None
    missing = [f"{corner} {bottom:.2f} V {edge} us" for corner in corners for bottom, edge in brownout.DIPS if (corner, (bottom, edge)) not in outcomes]
    if missing:
        raise TableError(f"brownout_cells has no run at {', '.join(missing)}")
    lines = [(f"{bottom:.2f}", f"{edge}", *(outcomes[corner, (bottom, edge)] for corner in corners)) for bottom, edge in brownout.DIPS]
    runs = sorted({(row["run"].split("/spec/")[0], row["netlist"]) for row in found})
    return corners, lines, runs


def power_on_markdown(corners, lines, runs):
    text = ["| Dip bottom (V) | Edges (us) | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    text += ["", "Runs: " + "; ".join(f"{run} ({netlist})" for run, netlist in runs) + "."]
    return "\n".join(text) + "\n"


def fill(text, name, block):
    """text with the lines between the BEGIN and END markers of name replaced by block; each marker must be there once."""
    begin, end = f"<!-- BEGIN {name}, written by datasheet/table.py -->", f"<!-- END {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"no single {name} block between its markers")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return f"{head}{begin}\n{block.strip()}\n{end}{tail}"


def markdown(lines, power_on):
    text = ["<!-- Written by datasheet/table.py from doc/datasheet_figures.csv. -->", "",
            "| Parameter | Conditions | Min | Typ | Max | Unit | Where | Runs |", "|---|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n\n" + power_on


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", default=str(ROOT / "doc/datasheet_figures.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_table.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.md"), help="the power-on zone table is filled in here")
    args = parser.parse_args()
    rows = load(args.figures)
    power_on = power_on_markdown(*power_on_zone(rows))
    datasheet = Path(args.datasheet)
    filled = fill(datasheet.read_text(), "power-on zone", power_on)
    Path(args.out).write_text(markdown(table_rows(rows), power_on))
    datasheet.write_text(filled)
    print(f"wrote {args.out} and the power-on zone table of {args.datasheet}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"datasheet table: {error}")
