"""Decks of the datasheet's command benches: the monitor after calibration, with the code held at the supply's level."""

import os
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "datasheet/irotrip_logic_held_supply.spice"

# Monitor mode: EN follows VDD through 100 kOhm, the clock is stopped low and VCAL is removed.
CHIP_SIDE = """
* CHIP SIDE
ren vdd en 100k
vclk clk_src 0 0
rclk clk_src clk 1k
vcal cal_src 0 0
rcal cal_src vcal 10k
"""


def environment():
    """The run folder, header, netlist and held code that signoff passes to a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        code = float(os.environ["SIGNOFF_HELD_CODE"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run the bench with --at held_code=N") from None
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"held_code is {code:g}, not a code from 0 to 31")
    return folder, header, netlist, int(code)


def parameter(name):
    """A parameter that the run sets with --at, as a number."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set; run the bench with --at {name}=VALUE")
    return float(text)


def pwl(points):
    """A PWL list from (time, level) pairs, whose times must rise."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("PWL times must rise")
    pairs = [f"{time:.9g} {level:.6g}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def deck(title, header, netlist, supply, control, saves, held_at, extra=""):
    """A whole-monitor deck whose logic holds the run's code from held_at (negative: from the operating point).

    supply holds the lines of the supply source, which drives node vdd.
    """
    return "\n".join([
        f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'top/irotrip.spice'}", f".include {LOGIC}",
        f".param held_at={held_at:g}", "", "* SUPPLY", supply, CHIP_SIDE, extra,
        "* MONITOR", f".include {ROOT / 'benches/dut.spice'}", "", f".save {saves}", ".control", control.strip(), ".endc", ".end", ""])
