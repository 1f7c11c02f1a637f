"""Shortest supply glitch that asserts reset, against the glitch's bottom level, with the code held."""

import sys

import numpy as np

from . import held
from .spice import SimulationError, simulate
from .waves import MeasureError, at, crossings, read

BOTTOMS_V = (1.61, 1.60, 1.58, 1.55, 1.50, 1.40, 1.20)
WIDTHS_US = (0.1, 0.25, 0.5, 1, 1.5, 2, 3, 5, 7, 10, 14, 20, 28, 40, 56, 80)
FROM_V = 1.70
HELD_AT = 0.4e-3
FIRST = 1.5e-3
EDGE = 1e-6
GAP = 0.6e-3  # from one glitch's start to the next
FIRST_STAGE = "v(xdut.xcomparator.out1)"
REST_TOLERANCE_V = 0.01


def schedule():
    """(bottom, width in us, start) of every glitch, widths rising at each bottom.

    A glitch leaves 1.70 V in 1 us, stays at its bottom for its width and returns in 1 us.
    """
    glitches = [(bottom, width) for bottom in BOTTOMS_V for width in WIDTHS_US]
    return [(bottom, width, FIRST + index * GAP) for index, (bottom, width) in enumerate(glitches)]


def supply_points(vdd):
    points = [(0, 0), (10e-6, vdd), (1.0e-3, vdd), (1.1e-3, FROM_V)]
    for bottom, width, start in schedule():
        points += [(start, FROM_V), (start + EDGE, bottom), (start + EDGE + width * 1e-6, bottom), (start + 2 * EDGE + width * 1e-6, FROM_V)]
    points.append((schedule()[-1][2] + GAP, FROM_V))
    return points


def asserted(columns, start):
    """Whether RST_N falls through half the supply between this glitch's start and the next one's.

    RST_N must be high at the start, and the comparator's first stage back at its level before the first glitch, so
    that no glitch inherits the one before.
    """
    time, vdd, rst_n = columns["time"], columns["v(vdd)"], columns["v(rst_n)"]
    if at(time, rst_n, start) < 0.9 * at(time, vdd, start):
        raise MeasureError(f"RST_N is not released at {start * 1e3:.3f} ms, before a glitch")
    rest = at(time, columns[FIRST_STAGE], FIRST - 10e-6)
    if abs(at(time, columns[FIRST_STAGE], start) - rest) > REST_TOLERANCE_V:
        raise MeasureError(f"the comparator's first stage is more than {REST_TOLERANCE_V * 1e3:g} mV off its resting level "
                           f"at {start * 1e3:.3f} ms, before a glitch")
    return bool(crossings(time, rst_n - vdd / 2, 0, "fall", start, start + GAP))


def shortest(widths, results):
    """The shortest asserting width above the longest width that does not assert, and that longest width; nan for none."""
    widths, results = np.asarray(widths, float), np.asarray(results, bool)
    order = np.argsort(widths)
    widths, results = widths[order], results[order]
    clear = widths[~results]
    longest_clear = float(clear.max()) if clear.size else float("nan")
    above = widths > longest_clear if clear.size else np.ones_like(results)
    hits = widths[results & above]
    return (float(hits.min()) if hits.size else float("nan")), longest_clear


def name(level):
    return f"{level:.2f}".replace(".", "v")


def main():
    folder, header, netlist, code = held.environment()
    points = supply_points(held.parameter("vdd"))
    control = f"""
set wr_singlescale
set wr_vecnames
tran 0.1u {points[-1][0]:g} 0 2u
wrdata glitch.data v(vdd) v(rst_n) {FIRST_STAGE}
"""
    deck = folder / "glitch.sp"
    deck.write_text(held.deck(f"irotrip glitch filter, code {code} held", header, netlist,
                              f"vsupply vdd 0 pwl({held.pwl(points)})", control, f"v(vdd) v(rst_n) {FIRST_STAGE}", HELD_AT))
    simulate(deck, "the glitch deck")
    columns = read(folder / "glitch.data", ["time", "v(vdd)", "v(rst_n)", FIRST_STAGE])
    results = {}
    for bottom, width, start in schedule():
        results.setdefault(bottom, []).append((width, asserted(columns, start)))
    for bottom, pairs in results.items():
        widths, hits = zip(*pairs)
        print(f"glitch: {bottom} V asserts at " + ", ".join(f"{width:g}" for width, hit in pairs if hit) + " us")
        short, clear = shortest(widths, hits)
        if any(hit and width < clear for width, hit in pairs):
            print(f"glitch: at {bottom} V a glitch asserts below the longest one that does not ({clear:g} us)")
        print(f"shortest_us_{name(bottom)} = {short:.6g}")
        print(f"longest_clear_us_{name(bottom)} = {clear:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"glitch: {error}")
