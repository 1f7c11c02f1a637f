"""Reset level of the idle bench during its power-up and search, with the logic as kit cells."""

import os
import sys
from pathlib import Path

from .ramp import reset_peak_ratio
from .waves import MeasureError, read


def main():
    tran = read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "idle.data", ["time", "v(vdd)", "v(rst_n)", "v(cal_done)"])
    ratio, done = reset_peak_ratio(tran)
    if not done:
        print("idle: CAL_DONE never rose, so the current is not that of monitor mode")
    print(f"reset_peak_ratio = {ratio:.6g}")
    print(f"calibrated = {int(done)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"idle: {error}")
