"""The trip bench: calibrate at 27 C with the logic, then hold the kept code and take the falling trip at the row's temperature.

Both decks share one transistor netlist and differ only in the logic (Icarus through d_cosim, or held sources), so the
mismatch sample is the same. d_cosim runs one analysis a session, so each deck opens with the same 27 C transient
segment, with the logic in reset (code 0, mux on the divider, no hysteresis): the reference at the corner supply, and
the comparator's inputs where it flips during a slow sweep of the supply. The bench fails if the two signatures differ
by more than 0.1 mV.
"""

import math
import os
import re
import sys
from pathlib import Path

from .spice import SimulationError, simulate
from .waves import MeasureError, at, code_of, crossings, read

ROOT = Path(__file__).resolve().parent.parent
SIGNATURE_LIMIT_MV = 0.1
SWEEP_START = 0.6e-3
SWEEP_END = 3.4e-3
SIGNATURE_END = 3.9e-3
START = 4.0e-3  # EN rises, or the held code is applied
CALIBRATION_END = 4.46e-3  # 40 cycles after EN, and 5 more
FALL_FROM = 5.15e-3
RUN_END = 65.15e-3
# Both decks step alike up to the signature, so its steps can be long. The held signature deck copies the
# d_cosim wrapper's input bridges, whose events cut the time step, and with them the trtol of 1 that XSPICE
# sets. The fall runs in a session of its own without that copy, which holds no device: with it, the
# events broke slow decisions at the trip into 3 to 33 edges.
SIGNATURE_STEP = "10u"
SIGNATURE_TRTOL = 1
BRIDGE_SHADOW = """
* SHADOW OF THE D_COSIM INPUT BRIDGES
abridge_shadow [xdut.clk_l xdut.por_n_l xdut.bias_ok_l xdut.en_l xdut.good_l] [shadow_clk shadow_por_n
+ shadow_bias_ok shadow_en shadow_good] irotrip_shadow_in
.model irotrip_shadow_in adc_bridge in_low=0.6 in_high=0.6
vshadow_start shadow_start 0 pwl(0 1.8 1n 1.8 1.1n 0)
abridge_shadow_start [shadow_start] [shadow_start_d] irotrip_shadow_in
ashadow_por [shadow_por_n shadow_start_d] shadow_por_d irotrip_shadow_or
.model irotrip_shadow_or d_or(rise_delay=1e-12 fall_delay=1e-12)
"""
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A simulation failed, printed something unreadable, or the two decks did not simulate the same sample."""


STIMULUS = """
* SUPPLY AND CHIP SIDE
* The signature sweep runs from 1.25 to 1.60 V at 0.125 V/ms, the same in both decks, once good has
* settled after power-up, then the search or the held code. RST_N is released at 1.72 V, and the falling
* trip is approached at 2 mV/ms from 1.69 V, 30 mV above the window.
vsupply vdd 0 pwl(0 0 10u 1.25 {sweep_start} 1.25 {sweep_end} 1.60 3500u {vdd} 4700u {vdd} 4800u 1.72 5000u 1.72
+ 5050u 1.69 {fall_from} 1.69 {run_end} 1.57)
{clock}
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {start} 0 {start_edge} {vdd})
ren en_src en 10k
vcal cal_src 0 0.54
rcal cal_src vcal 10k

* MONITOR
.include {dut}
"""

# The inputs are read 5 us ahead of the flip, because the decision kicks them, and the two decks' time steps
# catch the kick differently.
SIGNATURE = """meas tran sig_flip when v(xdut.good)=0.75 rise=1 from={sweep_start} to={sweep_stop}
let sig_before = sig_flip - 5e-6
meas tran sig_inp find v(xdut.inp) at=$&sig_before
meas tran sig_inm find v(xdut.inm) at=$&sig_before
meas tran sig_vref find v(xdut.vref) at={end}
"""
SIGNATURE = SIGNATURE.replace("{end}", f"{SIGNATURE_END:g}").replace("{sweep_start}", f"{SWEEP_START:g}")
SIGNATURE = SIGNATURE.replace("{sweep_stop}", f"{SWEEP_END + 50e-6:g}")
SIGNATURE_NAMES = ["sig_vref", "sig_inp", "sig_inm"]


def cosim_wrapper(folder):
    """The d_cosim wrapper with its compiled logic linked into the run folder, since ngspice lowers the case of sim_args."""
    text = (ROOT / "logic/irotrip_logic_cosim.spice").read_text()
    paths = re.findall(r"""sim_args\s*=\s*\[\s*"([^"]+)""", text)
    if not paths:
        raise BenchError("logic/irotrip_logic_cosim.spice names no sim_args")
    for number, path in enumerate(paths):
        target = Path(path.replace("$ROOT", str(ROOT)))
        if not target.is_file():
            raise BenchError(f"{target} is missing: run make logic")
        link = folder / f"cosim{number}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(target)
        text = text.replace(f'"{path}"', f'"./{link.name}"', 1)
    wrapper = folder / "logic_cosim.spice"
    wrapper.write_text(text)
    return wrapper


CLOCK = "vclk clk_src 0 pulse(0 {vdd} {clock_start} 20n 20n 4.98u 10u 60)"
# The held code needs no clock, and CLK may stop once CAL_DONE is high. Both clocks are at 0 V until
# after the signature, so the two decks still step alike up to it.
STOPPED_CLOCK = "vclk clk_src 0 0"


def stimulus(clock=CLOCK):
    places = {"{dut}": str(ROOT / "benches/dut.spice"), "{start}": f"{START:g}", "{start_edge}": f"{START + 100e-9:g}",
              "{sweep_start}": f"{SWEEP_START:g}", "{sweep_end}": f"{SWEEP_END:g}", "{fall_from}": f"{FALL_FROM:g}", "{run_end}": f"{RUN_END:g}",
              "{clock_start}": f"{START - 50e-6:g}"}
    text = STIMULUS.replace("{clock}", clock)
    for mark, value in places.items():
        text = text.replace(mark, value)
    return text


def deck(title, header, netlist, logic, vdd, control, params="", clock=CLOCK, extra=""):
    saved = ".save v(vdd) v(rst_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.vref) v(xdut.inp) v(xdut.inm) v(xdut.good)"
    return "\n".join([
        title, f".include {header}", f".include {netlist}", f".include {ROOT / 'top/irotrip.spice'}", f".include {logic}",
        f".param vdd={vdd}", params, stimulus(clock), extra, saved, ".control", control, ".endc", ".end", ""])


def calibration_deck(header, netlist, logic, vdd, step=SIGNATURE_STEP):
    moment = f"{CALIBRATION_END - 10e-6:g}"
    control = f"tran 0.1u {CALIBRATION_END:g} 0 {step}\n" + SIGNATURE + f"meas tran supply find v(vdd) at={moment}\n"
    control += f"meas tran done find v(cal_done) at={moment}\n"
    control += "".join(f"meas tran bit{bit} find v(trim{bit}) at={moment}\n" for bit in range(5))
    return deck("* trip: calibration at 27 C", header, netlist, logic, vdd, control, ".temp 27")


def hold_deck(header, netlist, logic, vdd, temperature, code):
    """The held code's 27 C signature, in the same steps as the calibration deck."""
    control = f"option temp=27\noption trtol={SIGNATURE_TRTOL}\ntran 0.1u {SIGNATURE_END + 50e-6:g} 0 {SIGNATURE_STEP}\n" + SIGNATURE
    return deck(f"* trip: code {code} held, signature at 27 C", header, netlist, logic, vdd, control,
                f".param held_code={code} held_at={START:g}", STOPPED_CLOCK, BRIDGE_SHADOW)


def fall_deck(header, netlist, logic, vdd, temperature, code):
    """The held code's falling trip at the row's temperature; the netlist is the signature deck's less the bridge copy."""
    # Gear: at a slow decision with 50 us steps, trapezoidal integration rang on the reset output from one
    # step to the next, and one such spike counted as two more edges.
    control = f"option temp={temperature:g}\noption method=gear\ntran 0.1u {RUN_END:g} 0 50u\n"
    control += "set wr_singlescale\nset wr_vecnames\nwrdata hold.data v(vdd) v(rst_n)\n"
    return deck(f"* trip: code {code} held at {temperature:g} C", header, netlist, logic, vdd, control,
                f".param held_code={code} held_at={START:g}", STOPPED_CLOCK)


def held_runs(folder, header, netlist, vdd, temperature, code):
    """Run the held signature and fall decks; return the signature, and leave the fall in hold.data."""
    logic = ROOT / "logic/irotrip_logic_held.spice"
    hold = folder / "hold.sp"
    hold.write_text(hold_deck(header, netlist, logic, vdd, temperature, code))
    second = values(simulate(hold, "the hold deck"), SIGNATURE_NAMES, "the hold deck")
    fall = folder / "fall.sp"
    fall.write_text(fall_deck(header, netlist, logic, vdd, temperature, code))
    simulate(fall, "the fall deck")
    return second


def values(text, names, what):
    """The named 'name = number' lines of an ngspice log; every one must be there and be a finite number."""
    found = {}
    for name in names:
        match = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{what} printed no {name}")
        if not re.fullmatch(NUMBER, match[-1]) or not math.isfinite(float(match[-1])):
            raise BenchError(f"{what} printed {name} = {match[-1]}, which is no finite number")
        found[name] = float(match[-1])
    return found


def falling_trip(columns, start):
    """RST_N edges on the slow fall after start, and the supply at the one edge; the trip is nan unless it is one fall."""
    time, vdd, rst_n = columns["time"], columns["v(vdd)"], columns["v(rst_n)"]
    edges = crossings(time, rst_n - vdd / 2, 0, "either", start)
    falls = crossings(time, rst_n - vdd / 2, 0, "fall", start)
    if len(edges) != 1 or len(falls) != 1:
        return len(edges), float("nan")
    return 1, at(time, vdd, falls[0])


def signature_difference_mv(first, second):
    """The largest difference, in mV, between the two signatures (reference, and both comparator inputs at its flip)."""
    return max(abs(first[name] - second[name]) for name in SIGNATURE_NAMES) * 1e3


def calibrate_and_hold(folder, header, netlist, vdd, temperature):
    """Calibrate at 27 C, check the held decks' signature and take their fall.

    Returns the calibration deck's figures, the kept code (None if CAL_DONE never rose), the signature
    difference in mV, and the fall's edges and trip.
    """
    calibration = folder / "calibration.sp"
    calibration.write_text(calibration_deck(header, netlist, cosim_wrapper(folder), vdd))
    text = simulate(calibration, "the calibration deck")
    first = values(text, [*SIGNATURE_NAMES, "supply", "done", *(f"bit{bit}" for bit in range(5))], "the calibration deck")
    if first["done"] < first["supply"] / 2:
        return first, None, float("nan"), 0, float("nan")
    code = code_of([first[f"bit{bit}"] for bit in range(5)], first["supply"])
    second = held_runs(folder, header, netlist, vdd, temperature, code)
    difference = signature_difference_mv(first, second)
    if difference > SIGNATURE_LIMIT_MV:
        raise BenchError(f"the two decks' 27 C signatures differ by {difference:.4f} mV, so they did not simulate one sample")
    edges, fall = falling_trip(read(folder / "hold.data", ["time", "v(vdd)", "v(rst_n)"]), FALL_FROM)
    return first, code, difference, edges, fall


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    first, code, difference, edges, fall = calibrate_and_hold(folder, header, netlist, vdd, temperature)
    print(f"signature_vref_mv = {first['sig_vref'] * 1e3:.4f}")
    print(f"signature_offset_mv = {(first['sig_inp'] - first['sig_inm']) * 1e3:.4f}")
    if code is None:
        print("trip: the search never raised CAL_DONE, so no code is held")
        print("fall_edges = nan")
        print("fall_v = nan")
        return
    print(f"kept_code = {code}")
    print(f"signature_difference_mv = {difference:.4f}")
    print(f"fall_edges = {edges}")
    print(f"fall_v = {fall:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, KeyError, ValueError) as error:
        sys.exit(f"trip: {error}")
