"""The model bench: block simulations set the Verilog-A model's parameters, and its falling trip is set against the transistors'."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import trip
from .spice import SimulationError, simulate, with_control
from .waves import MeasureError, code_of, crossings, read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/irotrip.osdi"
MODEL_TOP = ROOT / "model/irotrip_model.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = 32

FIT_TOLERANCE = 0.1  # largest relative error of a fitted decision time
RESET_FROM_V = 0.9  # reset must be low from this supply up


# One error and one reader of printed figures with the trip bench, whose decks this bench runs too.
BenchError = trip.BenchError
printed = trip.values


# BLOCK DECKS
# Each control block in model/ runs on the circuit of a block bench, in place of that bench's own.
BLOCKS = {
    "reference": ("benches/blocks/vref_dc.sp", "model/reference.control"),
    "divider": ("benches/blocks/divider_dc.sp", "model/divider.control"),
    "comparator": ("benches/blocks/comparator_tran.sp", "model/comparator.control"),
}


def block_deck(name, header, netlist):
    """A block bench's circuit with its title, the corner's header and netlist, and the model's control block."""
    bench, control = BLOCKS[name]
    title, _, body = (ROOT / bench).read_text().partition("\n")
    return "\n".join([f"{title} (model parameters)", f".include {header}", f".include {netlist}",
                       with_control(body, (ROOT / control).read_text())])


def run_block(folder, name, header, netlist):
    path = folder / f"{name}.sp"
    path.write_text(block_deck(name, header, netlist))
    return simulate(path, f"the {name} deck")


# REFERENCE AND DIVIDER
def reference_parameters(text):
    names = [f"vref_code_{code}" for code in range(CODES)] + ["vref_supply", "vref_half_step", "vref_line"]
    found = printed(text, names, "the reference deck")
    table = [found[f"vref_code_{code}"] for code in range(CODES)]
    if any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise BenchError("the reference's code table does not rise at every code")
    parameters = {f"vref_{code}": value for code, value in enumerate(table)}
    parameters.update(vref_supply=found["vref_supply"], half_step=found["vref_half_step"], line=found["vref_line"])
    return parameters


def divider_parameters(text):
    return {"tap_error": printed(text, ["tap_error"], "the divider deck")["tap_error"]}


# COMPARATOR
def decision_time(gain, scale, tau, overdrive):
    """Time for the model's comparator to reach its threshold from the opposite rail after a step of overdrive.

    The lag's state starts at -1 and heads for gain * scale * tanh(overdrive / scale); it crosses 0 after
    tau * ln(1 + 1 / target).
    """
    target = gain * scale * math.tanh(abs(overdrive) / scale)
    return tau * math.log1p(1 / target)


def fit_search(overdrives, times):
    """Gain, saturation scale and time constant of the search mode from decision times at three overdrives."""
    if len(overdrives) != 3 or len(times) != 3 or min(times) <= 0 or min(overdrives) <= 0:
        raise BenchError(f"the search fit needs three positive overdrives and times, not {overdrives} and {times}")

    def residuals(point):
        gain, scale = math.exp(point[0]), math.exp(point[1])
        shapes = [decision_time(gain, scale, 1.0, overdrive) for overdrive in overdrives]
        tau = math.exp(sum(math.log(time / shape) for time, shape in zip(times, shapes)) / 3)
        return [math.log(tau * shape / time) for shape, time in zip(shapes, times)]

    start = [math.log(1 / overdrives[1]), math.log(overdrives[2])]
    result = least_squares(residuals, start, bounds=([math.log(1.0), math.log(1e-4)], [math.log(1e7), math.log(1.0)]))
    gain, scale = math.exp(result.x[0]), math.exp(result.x[1])
    shapes = [decision_time(gain, scale, 1.0, overdrive) for overdrive in overdrives]
    tau = math.exp(sum(math.log(time / shape) for time, shape in zip(times, shapes)) / 3)
    worst = max(abs(tau * shape / time - 1) for shape, time in zip(shapes, times))
    if worst > FIT_TOLERANCE:
        raise BenchError(f"the search decision times {times} fit the model only within {worst:.0%}")
    return gain, scale, tau


def fit_monitor(overdrive, time, gain, scale):
    """Time constant of monitor mode from one decision time, with the search's gain stage."""
    if time <= 0:
        raise BenchError(f"the monitor decision time is {time}, not positive")
    return time / decision_time(gain, scale, 1.0, overdrive)


SIZES = ("small", "large", "full")


def comparator_parameters(found):
    """The comparator's parameters from the figures of its deck (volts, volts per second and microseconds)."""
    overdrives = [found[f"search_{size}_v"] for size in SIZES]
    times = [(found[f"search_{size}_rise_us"] + found[f"search_{size}_fall_us"]) / 2 * 1e-6 for size in SIZES]
    gain, scale, tau_search = fit_search(overdrives, times)
    monitor_time = (found["monitor_rise_us"] + found["monitor_fall_us"]) / 2 * 1e-6
    tau_monitor = fit_monitor(found["monitor_step_v"], monitor_time, gain, scale)

    # A first-order lag in its linear range trails a ramp by its time constant, so the slow trips lie that
    # far beyond the static ones. The model adds its own lag on the same ramp, so it is taken out here.
    lag = found["monitor_rate_v_per_s"] * tau_monitor
    falling, rising = found["monitor_fall_v"] + lag, found["monitor_rise_v"] - lag
    if rising <= falling:
        raise BenchError(f"the monitor-mode rising trip {rising} V does not lie above the falling trip {falling} V")
    return {"offset_search": (found["search_rise_v"] + found["search_fall_v"]) / 2, "offset_monitor": falling,
            "hysteresis": rising - falling, "gain": gain, "gain_scale": scale, "tau_search": tau_search,
            "tau_monitor": tau_monitor}


COMPARATOR_FIGURES = ["search_rise_v", "search_fall_v", "monitor_fall_v", "monitor_rise_v", "monitor_rise_us", "monitor_fall_us",
                      "monitor_step_v", "monitor_rate_v_per_s"] + [f"search_{size}_v" for size in SIZES] + [
    f"search_{size}_{edge}_us" for size in SIZES for edge in ("rise", "fall")]


# MODEL DECKS
def model_card(parameters):
    """The .model line of the Verilog-A core, one parameter a continuation line."""
    lines = [".model irotrip_core irotrip_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines)


def model_deck(title, card, logic, vdd, control, params=""):
    """The trip bench's stimulus around the model's top level, with the logic wrapper given."""
    saved = ".save v(vdd) v(rst_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.good)"
    return "\n".join([title, f".include {MODEL_TOP}", f".include {logic}", card, f".param vdd={vdd}", params, trip.stimulus(), saved,
                      ".control", f"pre_osdi {OSDI}", control, ".endc", ".end", ""])


def model_calibration(folder, card, vdd):
    """The code that the model's own search keeps, with the logic in d_cosim."""
    moment = f"{trip.CALIBRATION_END - 10e-6:g}"
    control = f"tran 0.1u {trip.CALIBRATION_END:g} 0 {trip.SIGNATURE_STEP}\n"
    control += f"meas tran supply find v(vdd) at={moment}\nmeas tran done find v(cal_done) at={moment}\n"
    control += "".join(f"meas tran bit{bit} find v(trim{bit}) at={moment}\n" for bit in range(5))
    path = folder / "model_calibration.sp"
    path.write_text(model_deck("* model: calibration", card, trip.cosim_wrapper(folder), vdd, control))
    found = printed(simulate(path, "the model's calibration deck"), ["supply", "done"] + [f"bit{bit}" for bit in range(5)],
                    "the model's calibration deck")
    if found["done"] < found["supply"] / 2:
        return None
    return code_of([found[f"bit{bit}"] for bit in range(5)], found["supply"])


def model_hold(folder, card, vdd, code, name="model_hold"):
    """Edges and falling trip of the model with the code held, on the trip bench's slow fall."""
    control = f"option method=gear\ntran 0.1u {trip.RUN_END:g} 0 50u\n"
    control += f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.data v(vdd) v(rst_n)\n"
    path = folder / f"{name}.sp"
    path.write_text(model_deck(f"* model: code {code} held", card, ROOT / "logic/irotrip_logic_held.spice", vdd, control,
                               f".param held_code={code} held_at={trip.START:g}"))
    simulate(path, "the model's hold deck")
    return trip.falling_trip(read(folder / f"{name}.data", ["time", "v(vdd)", "v(rst_n)"]), trip.FALL_FROM)


# The supply falls through the falling trip and rises through the rising one at the trip bench's 2 mV/ms, with
# code 16 held in monitor mode. This deck keeps the model's default reference table, so the trips lie near
# 1.62 and 1.65 V at every corner and only the comparator's parameters move them.
SWEEP = "pwl(0 0 10u {vdd} 100u {vdd} 200u 1.70 75.2m 1.55 175.2m 1.75)"
SWEEP_FALL = (200e-6, 75.2e-3)
SWEEP_RISE = (75.2e-3, 175.2e-3)


def comparator_deck(card, vdd):
    """The model's core alone, code 16 held, in monitor mode on a slow supply sweep."""
    return "\n".join([
        "* model: comparator trips on a slow supply sweep", card, f".param vdd={vdd}",
        f"vsupply vdd 0 {SWEEP}",
        "vtrim4 trim4 0 {vdd}", "vhigh high 0 {vdd}",
        "ncore vdd 0 vcal high high 0 0 0 0 trim4 0 high 0 por_n bias_ok good rst_n tap vref inp inm irotrip_core",
        "vcal vcal 0 0.54", ".save v(vdd) v(good)", ".control", f"pre_osdi {OSDI}",
        "tran 10u 175.2m 0 20u", "set wr_singlescale", "set wr_vecnames", "wrdata sweep.data v(vdd) v(good)", ".endc", ".end", ""])


def sweep_trips(columns):
    """Supply at the falling and at the rising edge of good on the sweep; each half must hold exactly that one edge."""
    time, vdd, good = columns["time"], columns["v(vdd)"], columns["v(good)"]
    trips = []
    for (start, stop), edge in ((SWEEP_FALL, "fall"), (SWEEP_RISE, "rise")):
        edges = crossings(time, good - vdd / 2, 0, "either", start, stop)
        if len(edges) != 1 or crossings(time, good - vdd / 2, 0, edge, start, stop) != edges:
            raise MeasureError(f"good made {len(edges)} edges from {start:g} s to {stop:g} s, not one {edge}")
        trips.append(float(np.interp(edges[0], time, vdd)))
    return tuple(trips)


def model_comparator(folder, card, vdd):
    path = folder / "model_comparator.sp"
    path.write_text(comparator_deck(card, vdd))
    simulate(path, "the model's comparator deck")
    return sweep_trips(read(folder / "sweep.data", ["time", "v(vdd)", "v(good)"]))


# POWER-UP RAMP
# The supply rises from 0 V in the ramp's time with EN tied to it, as in the ramp bench, and the clock runs
# until 1 ms after the ramp. The supply then steps to 1.69 V and falls at 2 mV/ms to 1.55 V.
RAMP_HOLD = 1e-3
RAMP_FALL = (1.69, 1.55)
RAMP_STIMULUS = """
* SUPPLY AND CHIP SIDE
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {hold_end} {vdd} {fall_from} {fall_high} {fall_end} {fall_low})
ren vdd en 100k
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n 4.98u 10u {cycles})
rclk clk_src clk 1k
vcal cal_src 0 0.54
rcal cal_src vcal 10k

* MONITOR
.include {dut}
"""


def ramp_times(tramp):
    """End of the clocked hold, start and end of the slow fall."""
    hold_end = tramp + RAMP_HOLD
    fall_from = hold_end + 100e-6
    return hold_end, fall_from, fall_from + (RAMP_FALL[0] - RAMP_FALL[1]) / 2.0


def ramp_deck(card, logic, vdd, tramp):
    hold_end, fall_from, fall_end = ramp_times(tramp)
    places = {"{tramp}": f"{tramp:g}", "{hold_end}": f"{hold_end:g}", "{fall_from}": f"{fall_from:g}", "{fall_end}": f"{fall_end:g}",
              "{fall_high}": f"{RAMP_FALL[0]:g}", "{fall_low}": f"{RAMP_FALL[1]:g}", "{cycles}": f"{round(hold_end / 10e-6)}",
              "{dut}": str(ROOT / "benches/dut.spice")}
    stimulus = RAMP_STIMULUS
    for mark, value in places.items():
        stimulus = stimulus.replace(mark, value)
    control = f"option method=gear\ntran 0.1u {fall_end:g} 0 50u\nset wr_singlescale\nset wr_vecnames\n"
    control += "wrdata ramp.data v(vdd) v(rst_n) v(cal_done) v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)\n"
    saved = ".save v(vdd) v(rst_n) v(cal_done) v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)"
    return "\n".join([f"* model: power-up in {tramp:g} s", f".include {MODEL_TOP}", f".include {logic}", card, f".param vdd={vdd}",
                       stimulus, saved, ".control", f"pre_osdi {OSDI}", control, ".endc", ".end", ""])


def ramp_figures(columns, tramp):
    """Search code, cycles from the supply passing 1.2 V to CAL_DONE, reset level before CAL_DONE, and the falling trip."""
    time, vdd = columns["time"], columns["v(vdd)"]
    found = {}
    done = crossings(time, columns["v(cal_done)"] - vdd / 2, 0, "rise")
    hold_end, fall_from, _ = ramp_times(tramp)
    if not done or done[0] > hold_end:
        return {"calibrated": 0}
    found["calibrated"] = 1
    found["cal_done_ms"] = done[0] * 1e3
    found["search_code"] = code_of([np.interp(done[0] + 5e-6, time, columns[f"v(trim{bit})"]) for bit in range(5)],
                                   float(np.interp(done[0] + 5e-6, time, vdd)))
    window = (vdd >= RESET_FROM_V) & (time <= done[0])
    found["reset_peak_ratio"] = float(np.max(columns["v(rst_n)"][window] / vdd[window])) if window.any() else 0.0
    found["fall_edges"], found["trip_fall_v"] = trip.falling_trip(columns, fall_from)
    return found


def model_ramp(folder, card, vdd, tramp, name="ramp"):
    path = folder / f"{name}.sp"
    path.write_text(ramp_deck(card, trip.cosim_wrapper(folder), vdd, tramp).replace("wrdata ramp.data", f"wrdata {name}.data"))
    simulate(path, f"the model's {tramp:g} s ramp deck")
    names = ["time", "v(vdd)", "v(rst_n)", "v(cal_done)"] + [f"v(trim{bit})" for bit in range(5)]
    return ramp_figures(read(folder / f"{name}.data", names), tramp)


def block_parameters(folder, header, netlist, parts=("reference", "divider", "comparator")):
    parameters = {}
    if "reference" in parts:
        parameters.update(reference_parameters(run_block(folder, "reference", header, netlist)))
    if "divider" in parts:
        parameters.update(divider_parameters(run_block(folder, "divider", header, netlist)))
    if "comparator" in parts:
        text = run_block(folder, "comparator", header, netlist)
        parameters.update(comparator_parameters(printed(text, COMPARATOR_FIGURES, "the comparator deck")))
    return parameters


def print_parameters(parameters):
    scales = {"offset_search": ("offset_search_mv", 1e3), "offset_monitor": ("offset_monitor_mv", 1e3),
              "hysteresis": ("hysteresis_mv", 1e3), "gain": ("gain_per_v", 1), "gain_scale": ("gain_scale_mv", 1e3),
              "tau_search": ("tau_search_us", 1e6), "tau_monitor": ("tau_monitor_us", 1e6), "tap_error": ("tap_error_mv", 1e3),
              "half_step": ("half_step_mv", 1e3), "line": ("line_mv_per_v", 1e3)}
    for key, (name, scale) in scales.items():
        if key in parameters:
            print(f"{name} = {parameters[key] * scale:.6g}")


def comparator_main(folder, header, netlist, vdd):
    parameters = block_parameters(folder, header, netlist, ("comparator",))
    print_parameters(parameters)
    falling, rising = model_comparator(folder, model_card(parameters), vdd)
    print(f"model_fall_v = {falling:.6g}")
    print(f"model_rise_v = {rising:.6g}")
    print(f"model_hysteresis_mv = {(rising - falling) / 3 * 1e3:.4g}")


def ramp_main(folder, header, netlist, vdd, tramp=100e-3):
    card = model_card(block_parameters(folder, header, netlist))
    found = model_ramp(folder, card, vdd, tramp)
    for name in ("calibrated", "cal_done_ms", "search_code", "reset_peak_ratio", "fall_edges", "trip_fall_v"):
        print(f"{name} = {found.get(name, math.nan):.6g}")


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    if arguments == ["comparator"]:
        return comparator_main(folder, header, netlist, vdd)
    if arguments == ["ramp"]:
        return ramp_main(folder, header, netlist, vdd)
    if arguments:
        raise BenchError(f"unknown arguments {arguments}")

    # TRANSISTORS, AS THE TRIP BENCH
    _, kept, _, edges, transistor_fall = trip.calibrate_and_hold(folder, header, netlist, vdd, temperature)
    if kept is None:
        print("model: the transistor search never raised CAL_DONE, so no code is held")
        print("trip_error_mv = nan")
        return
    print(f"kept_code = {kept}")
    print(f"transistor_edges = {edges}")
    print(f"transistor_fall_v = {transistor_fall:.6g}")

    # MODEL
    parameters = block_parameters(folder, header, netlist)
    print_parameters(parameters)
    card = model_card(parameters)
    (folder / "model.card").write_text(card + "\n")
    search = model_calibration(folder, card, vdd)
    print(f"search_code = {'nan' if search is None else search}")
    model_edges, model_fall = model_hold(folder, card, vdd, kept)
    print(f"model_edges = {model_edges}")
    print(f"model_fall_v = {model_fall:.6g}")
    # The locked row bounds the error from above only, so the bench prints its size and its sign apart.
    print(f"trip_difference_mv = {(model_fall - transistor_fall) * 1e3:.4g}")
    print(f"trip_error_mv = {abs(model_fall - transistor_fall) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, SimulationError, trip.BenchError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
