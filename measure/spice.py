"""Running ngspice from the measurement scripts, and failing on any error that it prints."""

import re
import subprocess

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|unable to open input file|"
                    r"no such command|mismatched|^too (few|many) parameters|has already run")


class SimulationError(Exception):
    """ngspice exited badly or printed an error."""


def simulate(path, what):
    """Run a deck in its own folder; return its output, which is also written beside it as a .log."""
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    bad = ERRORS.search(text)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{what} failed ({reason}); see {path.with_suffix('.log')}")
    return text


def with_control(deck, control):
    """The deck with its .control block replaced."""
    blocks = re.findall(r"(?ims)^\.control\b.*?^\.endc\b", deck)
    if len(blocks) != 1:
        raise SimulationError(f"the deck has {len(blocks)} .control blocks, not one")
    return deck.replace(blocks[0], f".control\n{control.strip()}\n.endc")
