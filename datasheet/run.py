"""Runs the datasheet's simulations through signoff sim and writes every figure, with its run, to doc/datasheet_figures.csv."""

import argparse
import csv
from concurrent.futures import ThreadPoolExecutor
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import brownout, delay, glitch, noise, startup, supply_current  # noqa: E402
from measure.waves import MeasureError, read  # noqa: E402
CONFIG = "datasheet/datasheet.toml"
MONITOR_CONFIG = "signoff/irotrip.toml"
OUT = Path("build/datasheet")
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMPERATURE = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
NETLIST = "divider and comparator extracted, other cells schematic"
KIT_CELL_NETLIST = NETLIST + ", logic as routed kit cells"
STAGES = ("trips", "mismatch", "supply", "delay", "glitch", "noise", "brownout", "ramp", "area")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan"
FIGURE = re.compile(rf"(?m)^([a-z][a-z0-9_.]*) = ({NUMBER})\s*$")


class RunError(Exception):
    """A run did not finish, or left a figure out."""


def figures(text):
    """Every 'name = number' line of a bench's own output; nan stays nan."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_folders(out, bench):
    """Each run's folder under out, with its corner, conditions and sample (0 for the nominal run), from signoff's folder names."""
    found = []
    for folder in sorted((out / "spec" / bench).glob("*")):
        if not folder.is_dir():
            continue
        corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if re.match(rf"{name}(_|$)", folder.name)), None)
        if corner is None:
            raise RunError(f"{folder} names no corner")
        rest = folder.name[len(corner):].lstrip("_")
        sample = re.search(r"(?:^|_)sample_(\d+)$", rest)
        conditions = rest[:sample.start()] if sample else rest
        found.append((folder, corner, conditions or "-", int(sample[1]) if sample else 0))
    if not found:
        raise RunError(f"{out} holds no run of {bench}")
    return found


def sim_command(config, bench, out, corners, samples=0, at=(), cores=2):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", str(samples), "-j", str(cores), "--out", str(out)]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    return command


def signoff_sim(command, simulate=True):
    """Runs a signoff sim command, unless the figures are only collected again; gives the command as text."""
    text = " ".join(command)
    if not simulate:
        return text
    print(text, flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    out = ROOT / command[command.index("--out") + 1]
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(done.stdout + done.stderr)
    print(done.stdout.strip(), flush=True)
    # A missed row exits with 1 too; a run that never reached its closing line is a failure.
    if "Not a sign-off." not in done.stdout + done.stderr:
        raise RunError(f"{text} did not finish: {done.stderr.strip()[-400:]}")
    return text


def collect(rows, out, bench, command, logs=("command.log",), expect=(), netlist=NETLIST, check=None):
    """Replaces the rows of earlier runs in out by the figures of this one; check may refuse a run's figures."""
    rows[:] = [row for row in rows if not row["run"].startswith(out.as_posix() + "/")]
    for folder, corner, conditions, sample in run_folders(ROOT / out, bench):
        text = "".join((folder / log).read_text() for log in logs if (folder / log).is_file())
        found = figures(text)
        missing = [name for name in expect if name not in found]
        if missing:
            raise RunError(f"{folder} printed no {', '.join(missing)}")
        if check:
            try:
                check(found)
            except MeasureError as error:
                raise RunError(f"{folder}: {error}") from None
        for name, value in found.items():
            rows.append({"run": folder.relative_to(ROOT).as_posix(), "bench": bench, "corner": corner, "conditions": conditions,
                         "sample": sample, "figure": name, "value": value, "netlist": netlist, "command": command})


def nominal(rows, bench, corner, name):
    values = [row["value"] for row in rows if row["bench"] == bench and row["corner"] == corner and row["sample"] == 0 and row["figure"] == name]
    if len(values) != 1 or values[0] != values[0]:
        raise RunError(f"no single nominal {bench}.{name} at {corner}: {values}")
    return values[0]


def read_rows(path):
    if not path.is_file():
        return []
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [dict(row, sample=int(row["sample"]), value=float(row["value"])) for row in csv.DictReader(lines)]


def write_rows(path, rows):
    with path.open("w", newline="") as handle:
        handle.write("# Written by make datasheet (datasheet/run.py) from the runs that it names.\n")
        writer = csv.DictWriter(handle, ["bench", "corner", "conditions", "sample", "figure", "value", "netlist", "run", "command"],
                                lineterminator="\n")
        writer.writeheader()
        for row in sorted(rows, key=lambda row: (row["bench"], row["corner"], row["conditions"], row["sample"], row["figure"])):
            writer.writerow({**row, "value": f"{row['value']:.6g}"})


def chosen_corners(text):
    """The corners named in a comma-separated list, in the datasheet's order; an unknown or repeated name fails."""
    names = text.split(",")
    corners = [corner for corner in CORNERS if corner in names]
    if not corners or len(corners) != len(names):
        raise RunError(f"--corners takes some of {', '.join(CORNERS)}, not {text}")
    return corners


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stages", default=",".join(STAGES), help="some of " + ", ".join(STAGES))
    parser.add_argument("--mismatch", default="tt:8,ss_cold:8,ff_hot:8", help="CORNER:SAMPLES of the trip runs with mismatch")
    parser.add_argument("--corners", default=",".join(CORNERS), help="some of " + ", ".join(CORNERS) + ", for a shorter check")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--figures", default="doc/datasheet_figures.csv")
    parser.add_argument("--collect-only", action="store_true", help="read the figures of runs already made, and simulate nothing")
    args = parser.parse_args()
    os.chdir(ROOT)
    stages = args.stages.split(",")
    unknown = [stage for stage in stages if stage not in STAGES]
    if unknown:
        sys.exit(f"datasheet: no stage {', '.join(unknown)}")
    corners = chosen_corners(args.corners)
    mismatch = [(corner, int(count)) for corner, count in (item.split(":") for item in args.mismatch.split(","))]

    # The figures of runs not repeated this time stay while their folders do, so the stages can run one at a time.
    path = ROOT / args.figures
    rows = [row for row in read_rows(path) if (ROOT / row["run"]).exists()]
    trip_names = ["kept_code"] + [f"{kind}_{temperature}c" for kind in ("fall_v", "rise_v") for temperature in (0, 27, 70)]

    failures = []

    def gather(out, bench, command, **keys):
        try:
            collect(rows, out, bench, command, **keys)
        except RunError as error:
            failures.append(str(error))

    simulate = not args.collect_only
    if "trips" in stages:
        out = OUT / "trips_nominal"
        gather(out, "trips", signoff_sim(sim_command(CONFIG, "trips", out, corners, cores=args.cores), simulate), expect=trip_names)
    if "mismatch" in stages:
        for corner, count in mismatch:
            if corner not in corners:
                continue
            out = OUT / f"trips_mismatch_{corner}"
            command = sim_command(CONFIG, "trips", out, [corner], samples=count, cores=args.cores)
            gather(out, "trips", signoff_sim(command, simulate), expect=trip_names)

    def held(corner):
        code = int(nominal(rows, "trips", corner, "kept_code"))
        fall = nominal(rows, "trips", corner, f"fall_v_{CORNER_TEMPERATURE[corner]}c")
        return [("held_code", code), ("fall_v", f"{fall:.5f}")]

    # Every figure that the plots and the table take must be there, so that a bench that stopped half-way fails here.
    plans = {"supply": ("supply_current", [f"idd_na_{level:.2f}".replace(".", "v") for level in supply_current.LEVELS]),
             "delay": ("delay", [f"delay_us_{overdrive}mv" for overdrive in delay.OVERDRIVES_MV] + ["step_delay_us"]),
             "glitch": ("glitch", [f"{kind}_us_{bottom:.2f}".replace(".", "v") for bottom in glitch.BOTTOMS_V
                                   for kind in ("shortest", "longest_clear")]),
             "noise": ("noise", [f"trip_noise_uv_from_{band}" for band in noise.BANDS])}
    # Each corner holds its own code, so each is its own signoff sim, and they run side by side on one core each.
    jobs = [(bench, OUT / f"{bench}_{corner}", sim_command(CONFIG, bench, OUT / f"{bench}_{corner}", [corner], at=held(corner), cores=1),
             {"expect": expect})
            for stage, (bench, expect) in plans.items() if stage in stages for corner in corners]
    # The power-on zone needs no held code. Its runs take longest, so they join the queue first.
    if "brownout" in stages:
        keys = {"logs": ("run.log",), "expect": brownout.expected_figures(), "netlist": KIT_CELL_NETLIST, "check": brownout.outcome}
        jobs[:0] = [("brownout_cells", OUT / f"brownout_cells_{corner}",
                     sim_command(MONITOR_CONFIG, "brownout_cells", OUT / f"brownout_cells_{corner}", [corner], cores=1), keys)
                    for corner in corners]
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        commands = list(pool.map(lambda job: signoff_sim(job[2], simulate), jobs))
    for (bench, out, _, keys), command in zip(jobs, commands):
        gather(out, bench, command, **keys)

    if "ramp" in stages:
        out = OUT / "ramp"
        command = signoff_sim(sim_command(MONITOR_CONFIG, "ramp", out, corners, cores=args.cores), simulate)
        gather(out, "ramp", command, logs=("post.log",), expect=["bias_settle_us", "reset_peak_ratio", "calibrated"],
               netlist=KIT_CELL_NETLIST)
        for folder, corner, conditions, sample in run_folders(ROOT / out, "ramp"):
            try:
                times = startup.startup_times(read(folder / "ramp_tran.data", startup.NAMES))
            except MeasureError as error:
                failures.append(f"{folder}: {error}")
                continue
            for name, moment in zip(("cal_done_ms", "released_ms"), times):
                rows.append({"run": folder.relative_to(ROOT).as_posix(), "bench": "ramp", "corner": corner, "conditions": conditions,
                             "sample": sample, "figure": name, "value": moment, "netlist": KIT_CELL_NETLIST,
                             "command": f"{command}; python3 -m measure.startup"})

    if "area" in stages:
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        command = [python, "measure/area.py", "build/layout/irotrip_divider.gds", "build/layout/irotrip_comparator.gds"]
        done = subprocess.run(command, capture_output=True, text=True)
        rows[:] = [row for row in rows if row["bench"] != "area"]
        if done.returncode != 0:
            failures.append(f"{' '.join(command)} failed: {done.stderr.strip()}")
        for name, value in figures(done.stdout).items():
            rows.append({"run": "build/layout", "bench": "area", "corner": "-", "conditions": "-", "sample": 0, "figure": name,
                         "value": value, "netlist": "drawn layout", "command": " ".join(["$PYTHON_EXE", *command[1:]])})

    write_rows(path, rows)
    print(f"wrote {args.figures}")
    if failures:
        raise RunError("\n".join(failures))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"datasheet: {error}")
