import math

import numpy as np
import pytest

from slotank.measure import MeasureError, resonance


def bandpass(frequency, f0, q, gain=1.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return abs(gain * (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2))


FREQUENCY = np.linspace(1.9e9, 2.9e9, 2001)


@pytest.mark.parametrize("q", [5, 25, 50])
def test_second_order_bandpass(q):
    f0, peak, measured = resonance(FREQUENCY, bandpass(FREQUENCY, 2.4e9, q))
    assert f0 == pytest.approx(2.4e9, rel=1e-5)
    assert peak == pytest.approx(1.0, rel=1e-4)
    assert measured == pytest.approx(q, rel=2e-3)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_greater_of_two_peaks_is_taken(first, second):
    frequency = np.linspace(0.8e9, 1.6e9, 4001)
    response = bandpass(frequency, 1.0e9, 50, first) + bandpass(frequency, 1.3e9, 50, second)
    f0, peak, _ = resonance(frequency, response)
    assert f0 == pytest.approx(1.0e9 if first > second else 1.3e9, rel=1e-3)
    assert peak == pytest.approx(max(first, second), rel=0.02)


def test_peak_on_the_edge_fails():
    with pytest.raises(MeasureError, match="edge of the window"):
        resonance(FREQUENCY, bandpass(FREQUENCY, 3.0e9, 25))


def test_window_narrower_than_the_bandwidth_fails():
    frequency = np.linspace(2.35e9, 2.45e9, 201)
    with pytest.raises(MeasureError, match="no -3 dB point"):
        resonance(frequency, bandpass(frequency, 2.4e9, 5))


@pytest.mark.parametrize(
    "frequency, magnitude, message",
    [
        (FREQUENCY[:100], bandpass(FREQUENCY, 2.4e9, 25), "frequencies against"),
        (FREQUENCY[:4], bandpass(FREQUENCY[:4], 2.4e9, 25), "too few"),
        (FREQUENCY[::-1], bandpass(FREQUENCY, 2.4e9, 25), "must rise"),
        (FREQUENCY, np.where(FREQUENCY > 2.5e9, np.nan, 1.0), "not a number"),
        (FREQUENCY, np.zeros_like(FREQUENCY), "zero or less"),
        ([], [], "too few"),
    ],
)
def test_garbled_response_fails(frequency, magnitude, message):
    with pytest.raises(MeasureError, match=message):
        resonance(frequency, magnitude)
