"""Trip noise at the supply, an estimate from .noise, since ngspice has no periodic noise analysis."""

import re
import sys

import numpy as np

from . import held
from .spice import SimulationError, simulate
from .waves import MeasureError, read

OUTPUT = "xdut.xcomparator.out1"
BANDS = {"1hz": (1.0, 1e6), "10mhz": (0.01, 1e6)}  # Hz; the lower edge sets how much flicker noise counts
POINTS_PER_DECADE = 20
# Groups of noise sources by instance path, for the breakdown.
BLOCKS = ("xdivider", "xcomparator", "xvref", "xbias", "xmux", "xpreset", "xreset", "xpor", "xlogic", "xbuf")

# The servo's pole sits near 1e-13 Hz, so every analysed frequency sees the comparator open-loop.
SERVO = f"""
* SERVO
* The supply settles where out1 sits 50 mV below dio: inside the first stage's linear range, below the
* second stage's threshold near dio, and clear of the clamp. Points 30 to 100 mV below dio give the same
* trip noise within 1%; at 15 mV the operating point falls on the other side of the trip.
vsupply base 0 dc {{fall_v}} ac 1
eservo vdd base servo 0 1
berror error 0 v = v({OUTPUT}) - v(xdut.xcomparator.dio) + 0.05
rservo error servo 1
cservo servo 0 1.6e12
"""


def control(low, high):
    return f"""
op
print v(vdd) v(xdut.tap) v(xdut.vref) v({OUTPUT}) v(xdut.xcomparator.dio) v(xdut.good)
noise v({OUTPUT}) vsupply dec {POINTS_PER_DECADE} {low:g} {high:g} 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.data onoise_spectrum inoise_spectrum
setplot noise2
print all
"""


def integrated(frequency, density, low, high):
    """RMS of a noise density (per root hertz) over [low, high], trapezoidal in frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2)))


def trip_noise(columns, low, high):
    """Output noise over the band divided by the gain from the supply at the band's lowest frequency, in V.

    The output is the comparator's first stage, held at the falling trip with the hysteresis off, so this is
    the trip noise at the supply within the comparator's own bandwidth: divider, reference, bias and
    comparator together. The regenerative stage and the clocked search are left out.
    """
    frequency = columns["frequency"]
    start = int(np.argmin(np.abs(frequency - low)))
    if columns["inoise_spectrum"][start] <= 0:
        raise MeasureError("the input-referred density is not positive at the band's lowest frequency")
    gain = columns["onoise_spectrum"][start] / columns["inoise_spectrum"][start]
    return integrated(frequency, columns["onoise_spectrum"], low, high) / gain, gain


def contributions(text):
    """Each block's share of the integrated output noise power, and the five largest sources.

    The noise2 listing gives 'onoise_total = value', then a device's total (onoise_total.m.PATH for a MOS,
    onoise_total_r.PATH for a resistor) followed by its mechanisms, whose names extend the device's with
    '.' or '_'. Only the mechanisms are added up, so no power counts twice.
    """
    total = re.search(r"(?im)^\s*onoise_total\s*=\s*(\S+)", text)
    if not total:
        raise MeasureError("the noise run printed no onoise_total")
    whole = float(total[1]) ** 2
    if whole <= 0:
        raise MeasureError("the integrated output noise is not positive")
    try:
        sources = {name: float(value) ** 2 for name, value in re.findall(r"(?im)^\s*onoise_total[._](\S+)\s*=\s*(\S+)", text)}
    except ValueError as error:
        raise MeasureError(f"a noise source's line is not a number ({error})") from None
    if not sources:
        raise MeasureError("the noise run printed no noise source")
    names = sorted(sources)
    mechanisms = {name: power for index, (name, power) in enumerate(sorted(sources.items()))
               if not any(other.startswith(name + ".") or other.startswith(name + "_") for other in names[index + 1:index + 40])}
    shares = {block: 0.0 for block in BLOCKS}
    for name, power in mechanisms.items():
        block = next((block for block in BLOCKS if f".{block}." in f".{name.lower()}"), None)
        if block:
            shares[block] += power / whole
    largest = sorted(mechanisms.items(), key=lambda item: -item[1])[:5]
    return shares, [(name, power / whole) for name, power in largest]


def main():
    folder, header, netlist, code = held.environment()
    low = min(band[0] for band in BANDS.values())
    high = max(band[1] for band in BANDS.values())
    deck = folder / "noise.sp"
    deck.write_text(held.deck(f"irotrip trip noise, code {code} held", header, netlist, SERVO, control(low, high), "all", -1,
                              ".options sparse"))
    text = simulate(deck, "the noise deck")
    columns = read(folder / "noise.data", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    for label, (band_low, band_high) in BANDS.items():
        noise, gain = trip_noise(columns, band_low, band_high)
        print(f"trip_noise_uv_from_{label} = {noise * 1e6:.6g}")
    print(f"gain_from_supply = {gain:.6g}")
    shares, largest = contributions(text)
    for block, share in shares.items():
        print(f"share_{block} = {share:.4g}")
    for name, share in largest:
        print(f"noise: {share:.1%} of the output noise power from {name}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"noise: {error}")
