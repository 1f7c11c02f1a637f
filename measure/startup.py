"""Start-up times from a power-up waveform of the ramp bench: CAL_DONE and the release of RST_N, from the start of the ramp."""

import sys
from pathlib import Path

from .waves import MeasureError, crossings, read

NAMES = ["time", "v(vdd)", "v(rst_n)", "v(cal_done)"]


def startup_times(columns):
    """(CAL_DONE rise, RST_N release) in ms, each the first crossing of half the supply; RST_N must not rise before CAL_DONE."""
    time, vdd = columns["time"], columns["v(vdd)"]
    done = crossings(time, columns["v(cal_done)"] - vdd / 2, 0, "rise")
    release = crossings(time, columns["v(rst_n)"] - vdd / 2, 0, "rise")
    if not done:
        raise MeasureError("CAL_DONE never rises")
    if not release:
        raise MeasureError("RST_N is never released")
    if release[0] < done[0]:
        raise MeasureError(f"RST_N rises at {release[0] * 1e3:.3f} ms, before CAL_DONE at {done[0] * 1e3:.3f} ms")
    return done[0] * 1e3, release[0] * 1e3


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m measure.startup RAMP_TRAN_DATA")
    done, release = startup_times(read(Path(sys.argv[1]), NAMES))
    print(f"cal_done_ms = {done:.6g}")
    print(f"released_ms = {release:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
