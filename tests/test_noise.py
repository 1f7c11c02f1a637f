import numpy as np
import pytest

from measure.noise import contributions, integrated, trip_noise
from measure.waves import MeasureError

LISTING = """
onoise_total = 2.0e-03
onoise_total.m.xdut.xcomparator.x12.msky130_fd_pr__nfet_01v8 = 1.2e-03
onoise_total.m.xdut.xcomparator.x12.msky130_fd_pr__nfet_01v8.1overf = 0.6e-03
onoise_total.m.xdut.xcomparator.x12.msky130_fd_pr__nfet_01v8.id = 1.0392305e-03
onoise_total.m.xdut.xdivider.x3.msky130_fd_pr__pfet_01v8 = 0.8e-03
onoise_total.m.xdut.xdivider.x3.msky130_fd_pr__pfet_01v8.id = 0.8e-03
onoise_total_r.xdut.xbias.xres.x0.rend1 = 0.4e-03
onoise_total_r.xdut.xbias.xres.x0.rend1_1overf = 0.0
onoise_total_r.xdut.xbias.xres.x0.rend1_thermal = 0.4e-03
onoise_total_rcal = 0.1e-03
onoise_total_rcal_thermal = 0.1e-03
"""


def test_integrated_white_noise_grows_with_the_root_of_the_band():
    frequency = np.logspace(0, 6, 601)
    density = np.full_like(frequency, 1e-6)
    assert integrated(frequency, density, 1, 101) == pytest.approx(1e-5, rel=1e-3)
    assert integrated(frequency, density, 1, 401) == pytest.approx(2e-5, rel=1e-3)
    with pytest.raises(MeasureError):
        integrated(frequency, density, 0.1, 1e6)


def test_trip_noise_divides_by_the_low_frequency_gain():
    frequency = np.logspace(0, 6, 601)
    pole = 1e3
    gain = 60 / np.sqrt(1 + (frequency / pole) ** 2)
    input_density = np.full_like(frequency, 1e-6)
    columns = {"frequency": frequency, "onoise_spectrum": input_density * gain, "inoise_spectrum": input_density}
    noise, low_gain = trip_noise(columns, 1.0, 1e6)
    assert low_gain == pytest.approx(60)
    # White input noise through a one-pole response: the noise bandwidth is pi/2 times the pole.
    assert noise == pytest.approx(1e-6 * np.sqrt(np.pi / 2 * pole), rel=0.02)


def test_contributions_add_mechanisms_by_block():
    shares, largest = contributions(LISTING)
    assert shares["xcomparator"] == pytest.approx(0.36, rel=1e-3)
    assert shares["xdivider"] == pytest.approx(0.16, rel=1e-3)
    assert shares["xbias"] == pytest.approx(0.04, rel=1e-3)
    assert largest[0] == ("m.xdut.xcomparator.x12.msky130_fd_pr__nfet_01v8.id", pytest.approx(0.27, rel=1e-3))
    assert largest[1][0].startswith("m.xdut.xdivider")


@pytest.mark.parametrize("text", ["", "onoise_total = 0\nonoise_total_r1 = 1e-3\n", "onoise_total = 1e-3\n",
                                  "onoise_total = 1e-3\nonoise_total.m.x1 = lots\n"])
def test_contributions_refuse_a_missing_or_garbled_listing(text):
    with pytest.raises(MeasureError):
        contributions(text)
