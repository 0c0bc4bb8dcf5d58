import math

import numpy as np


class MeasureError(ValueError):
    pass


def _samples(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise MeasureError(f"{frequency.size} frequencies against {magnitude.size} magnitudes")
    if frequency.size < 5:
        raise MeasureError(f"{frequency.size} points are too few for a resonance")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("the response holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(magnitude <= 0):
        raise MeasureError("the response holds a gain of zero or less")
    return frequency, magnitude


def _crossing(frequency, magnitude, level, start, step):
    index = start
    while 0 <= index + step < frequency.size:
        if magnitude[index + step] < level:
            f1, f2 = frequency[index], frequency[index + step]
            m1, m2 = magnitude[index], magnitude[index + step]
            return f1 + (level - m1) * (f2 - f1) / (m2 - m1)
        index += step
    side = "below" if step < 0 else "above"
    raise MeasureError(f"no -3 dB point {side} the peak inside the window")


def resonance(frequency, magnitude):
    """Peak frequency, peak gain and Q from the -3 dB points of a sampled response."""
    frequency, magnitude = _samples(frequency, magnitude)
    top = int(np.argmax(magnitude))
    if top == 0 or top == frequency.size - 1:
        raise MeasureError(f"the peak lies on the edge of the window at {frequency[top]:.6g} Hz")

    # parabola through the three highest points, in dB
    f = frequency[top - 1 : top + 2]
    db = 20 * np.log10(magnitude[top - 1 : top + 2])
    a, b, c = np.polyfit(f - f[1], db, 2)
    offset = -b / (2 * a) if a < 0 else 0.0
    peak_frequency = f[1] + offset
    peak = 10 ** ((a * offset**2 + b * offset + c) / 20)

    level = peak / math.sqrt(2)
    low = _crossing(frequency, magnitude, level, top, -1)
    high = _crossing(frequency, magnitude, level, top, 1)
    return float(peak_frequency), float(peak), float(peak_frequency / (high - low))
