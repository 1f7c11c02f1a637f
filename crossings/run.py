"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst."""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CROSSINGS = {
    "ss_cold_high_supply": "slow devices and passives, 0 C, 1.95 V",
    "ff_hot_low_supply": "fast devices and passives, 70 C, 1.62 V",
    "ss_low_passives": "slow devices with low resistors and capacitors, 0 C, 1.70 V",
    "ff_high_passives": "fast devices with high resistors and capacitors, 70 C, 1.95 V",
}
BENCHES = {
    "irotrip_bias": "bias_dc",
    "irotrip_por": "por_levels",
    "irotrip_divider": "divider_dc",
    "irotrip_preset": "preset",
    "irotrip_vref": "vref_dc",
    "irotrip_comparator": "comparator_tran",
    "irotrip_mux": "mux_dc",
    "irotrip_reset": "reset_levels",
    "irotrip_logic (kit cells)": "logic_cells",
}


def run(bench, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CROSSINGS), "--samples", "0",
               "--out", f"build/crossings/{bench}", "-j", str(cores)]
    done = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    return " ".join(command), done.returncode, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", default="doc/crossings.rst")
    args = parser.parse_args()

    text = ["Corner crossings", "================", "",
            "Written by ``make crossings`` (crossings/run.py) from simulations of the schematic cells with the divider and the comparator extracted, "
            f"{datetime.date.today().isoformat()}. Each block's shortest bench runs at the crossings below, and every "
            "row of its block is printed as signoff judged it there, missed rows too. The specification's own corners "
            "are not repeated here.", ""]
    text += [f"- ``{name}``: {about}" for name, about in CROSSINGS.items()]
    failed = []
    for block, bench in BENCHES.items():
        command, code, lines = run(bench, args.cores)
        # signoff sim exits with 1 for a missed row too, which is a result to record; only a run that never
        # reached its closing line is a failure of this target.
        if not any(line.startswith("Not a sign-off.") for line in lines):
            failed.append(bench)
        title = f"{block}, bench ``{bench}``"
        text += ["", title, "-" * len(title), "", f"``{command}`` exited with {code} (1 for a missed row or a failed run).", "", "::", ""]
        text += [f"   {line}" for line in lines]
    Path(args.out).write_text("\n".join(text) + "\n")
    print(f"wrote {args.out}")
    if failed:
        sys.exit(f"crossings: signoff sim did not finish for {', '.join(failed)}")


if __name__ == "__main__":
    main()
