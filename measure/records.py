"""Long records on the model and the transistors: the falling trip at every code, and power-up ramps on the model."""

import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model, trip
from .spice import SimulationError, simulate
from .waves import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
RAMPS = (1e-3, 10e-3, 100e-3)
WORKERS = 2  # ngspice runs at once

# Each code's supply is released well above its rising trip, then approaches the trip that the model
# predicts from 30 mV above and falls at 2 mV/ms to 30 mV below it.
HELD_AT = 1e-3
RELEASE = (1.5e-3, 1.6e-3, 1.8e-3)  # start and end of the step up, end of the hold
FALL_FROM = 2.0e-3
FALL_RATE = 2.0  # V/s
WINDOW = 0.03
RELEASE_MARGIN = 0.09
TRIP_SUPPLY = 1.62  # supply at which the prediction takes the reference's line change
STIMULUS = """
* SUPPLY AND CHIP SIDE
vsupply vdd 0 pwl(0 0 10u {vdd} {release_start} {vdd} {release_end} {release} {hold_end} {release}
+ {approach_end} {start} {fall_from} {start} {fall_end} {stop})
rclk clk 0 1k
ven en_src 0 {vdd}
ren en_src en 10k
vcal cal_src 0 0.54
rcal cal_src vcal 10k

* MONITOR
.include {dut}
"""


class RecordError(Exception):
    """A record's input is missing or garbled."""


def predicted_trip(parameters, code):
    """The model's static falling trip at a held code, from its parameters."""
    reference = parameters[f"vref_{code}"] + parameters["line"] * (TRIP_SUPPLY - parameters["vref_supply"])
    return 3 * (reference + parameters["offset_monitor"] - parameters["tap_error"])


def window(predicted, vdd):
    """Release level, start and end of the slow fall, and the run's end."""
    fall_end = FALL_FROM + 2 * WINDOW / FALL_RATE
    return max(vdd, predicted + RELEASE_MARGIN), predicted + WINDOW, predicted - WINDOW, fall_end


def stimulus(predicted, vdd):
    release, start, stop, fall_end = window(predicted, vdd)
    places = {"{release_start}": RELEASE[0], "{release_end}": RELEASE[1], "{hold_end}": RELEASE[2],
              "{approach_end}": RELEASE[2] + 0.1e-3, "{fall_from}": FALL_FROM, "{fall_end}": fall_end,
              "{release}": release, "{start}": start, "{stop}": stop}
    text = STIMULUS.replace("{dut}", str(ROOT / "benches/dut.spice"))
    for mark, value in places.items():
        text = text.replace(mark, f"{value:.6g}")
    return text, fall_end


def code_deck(code, predicted, vdd, header=None, netlist=None, card=None):
    """A held-code deck on the transistors (header and netlist) or on the model (card)."""
    text, fall_end = stimulus(predicted, vdd)
    control = f"option method=gear\ntran 0.1u {fall_end:.6g} 0 50u\nset wr_singlescale\nset wr_vecnames\n"
    control += f"wrdata code{code}.data v(vdd) v(rst_n)\n"
    held = ROOT / "logic/irotrip_logic_held.spice"
    params = f".param held_code={code} held_at={HELD_AT:g}"
    if card is None:
        lines = [f"* record: transistors, code {code} held", f".include {header}", f".include {netlist}",
                 f".include {ROOT / 'top/irotrip.spice'}", f".include {held}", f".param vdd={vdd}", params, text]
        pre = []
    else:
        lines = [f"* record: model, code {code} held", f".include {model.MODEL_TOP}", f".include {held}", card,
                 f".param vdd={vdd}", params, text]
        pre = [f"pre_osdi {model.OSDI}"]
    return "\n".join(lines + [".save v(vdd) v(rst_n)", ".control", *pre, control, ".endc", ".end", ""])


def run_code(folder, code, deck):
    """Edges and falling trip of one held-code deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"code{code}.sp"
    path.write_text(deck)
    simulate(path, f"the deck of code {code} in {folder.name}")
    return trip.falling_trip(read(folder / f"code{code}.data", ["time", "v(vdd)", "v(rst_n)"]), FALL_FROM)


def worst_error_mv(rows):
    """Largest |model - transistors| over the codes where both gave one edge, and how many codes did not."""
    errors, missing = [], 0
    for row in rows:
        if row["model_edges"] == 1 and row["transistor_edges"] == 1:
            errors.append(abs(row["model_fall_v"] - row["transistor_fall_v"]) * 1e3)
        else:
            missing += 1
    return (max(errors) if errors else math.nan), missing


def write_rows(path, rows, names):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path, names):
    """Rows of a record's CSV, every named column a number (nan allowed for a trip that was not taken)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in names):
            raise RecordError(f"{path} lacks one of the columns {names}")
        rows = []
        for line in reader:
            try:
                rows.append({name: float(line[name]) for name in names})
            except (TypeError, ValueError):
                raise RecordError(f"{path}: row {line} is not numbers") from None
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


CODE_COLUMNS = ["code", "predicted_v", "transistor_edges", "transistor_fall_v", "model_edges", "model_fall_v", "difference_mv"]
RAMP_COLUMNS = ["tramp_ms", "calibrated", "cal_done_ms", "search_code", "reset_peak_ratio", "fall_edges", "trip_fall_v", "cpu_s"]


def codes_main(folder, header, netlist, vdd):
    parameters = model.block_parameters(folder, header, netlist)
    card = model.model_card(parameters)
    (folder / "model.card").write_text(card + "\n")
    predictions = [predicted_trip(parameters, code) for code in range(CODES)]

    def transistors(code):
        return run_code(folder / "transistors", code, code_deck(code, predictions[code], vdd, header, netlist))

    def on_model(code):
        return run_code(folder / "model", code, code_deck(code, predictions[code], vdd, card=card))

    with ThreadPoolExecutor(WORKERS) as pool:
        measured = list(pool.map(transistors, range(CODES)))
        modelled = list(pool.map(on_model, range(CODES)))
    rows = []
    for code in range(CODES):
        (transistor_edges, transistor_fall), (model_edges, model_fall) = measured[code], modelled[code]
        rows.append({"code": code, "predicted_v": round(predictions[code], 6), "transistor_edges": transistor_edges,
                     "transistor_fall_v": round(transistor_fall, 6), "model_edges": model_edges, "model_fall_v": round(model_fall, 6),
                     "difference_mv": round((model_fall - transistor_fall) * 1e3, 4)})
    write_rows(folder / "codes.csv", rows, CODE_COLUMNS)
    worst, missing = worst_error_mv(rows)
    print(f"worst_error_mv = {worst:.4g}")
    print(f"codes_without_one_edge = {missing}")


def ramps_main(folder, header, netlist, vdd):
    card = model.model_card(model.block_parameters(folder, header, netlist))
    rows = []
    for tramp in RAMPS:
        before = os.times()
        found = model.model_ramp(folder, card, vdd, tramp, name=f"ramp_{tramp * 1e3:g}ms")
        after = os.times()
        cpu = after.children_user + after.children_system - before.children_user - before.children_system
        row = {"tramp_ms": tramp * 1e3, "cpu_s": round(cpu, 2)}
        row.update({column: found.get(column, math.nan) for column in RAMP_COLUMNS[1:-1]})
        rows.append(row)
        for name in ("calibrated", "search_code", "fall_edges", "trip_fall_v", "cpu_s"):
            print(f"{name}_{tramp * 1e3:g}ms = {row[name]:.6g}")
    write_rows(folder / "ramps.csv", rows, RAMP_COLUMNS)


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not model.OSDI.is_file():
        raise RecordError(f"{model.OSDI} is missing: run make model")
    if arguments == ["codes"]:
        codes_main(folder, header, netlist, vdd)
    elif arguments == ["ramps"]:
        ramps_main(folder, header, netlist, vdd)
    else:
        raise RecordError(f"give codes or ramps, not {arguments}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, model.BenchError, MeasureError, SimulationError, KeyError, ValueError) as error:
        sys.exit(f"records: {error}")
