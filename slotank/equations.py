import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

LOW_FREQUENCY = 10e6


class SolveError(ValueError):
    pass


@dataclass(frozen=True)
class Rational:
    """Transfer function in s, coefficients from the highest power down."""

    numerator: tuple
    denominator: tuple

    def __call__(self, s):
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def __mul__(self, other):
        return Rational(
            tuple(np.polymul(self.numerator, other.numerator)),
            tuple(np.polymul(self.denominator, other.denominator)),
        )

    def zeros(self):
        return np.roots(self.numerator)

    def poles(self):
        return np.roots(self.denominator)

    def response(self, frequency):
        return self(2j * math.pi * np.asarray(frequency, dtype=float))

    def gain(self, frequency):
        return float(abs(self.response(frequency)))

    def resonance(self):
        """Natural frequency in hertz and signed Q of the resonant pole pair."""
        poles = [pole for pole in self.poles() if pole.imag > 0]
        if len(poles) != 1:
            raise SolveError(f"no single resonant pole pair among {self.poles()}")
        pole = poles[0]
        omega = float(abs(pole))
        return omega / (2 * math.pi), -omega / (2 * float(pole.real)) if pole.real else math.inf

    def peak_frequency(self):
        """Frequency of greatest gain within a decade about the natural frequency."""
        natural, _ = self.resonance()
        found = minimize_scalar(
            lambda log_f: -abs(self.response(10**log_f)),
            bounds=(math.log10(natural) - 0.5, math.log10(natural) + 0.5),
            method="bounded",
            options={"xatol": 1e-9},
        )
        return float(10**found.x)


def ideal(gm, l, c):
    """Equation 4.1."""
    return Rational((gm / c, 0.0), (1.0, 0.0, 1 / (l * c)))


def lossy(gm, l, c, rs):
    """Equation 4.2, the spiral's series loss with its low-pass term."""
    return enhanced(gm, l, c, rs, 0.0)


def enhanced(gm, l, c, rs, gneg):
    """Equation 4.3. A conductance across the tank enters as a negative Gneg."""
    return Rational(
        (gm / c, rs * gm / (l * c)),
        (1.0, rs / l - gneg / c, (1 - gneg * rs) / (l * c)),
    )


def highpass(rcor_ccor):
    """The input network RcorCcor of equation 4.5."""
    return Rational((rcor_ccor, 0.0), (rcor_ccor, 1.0))


def corrected(gm, l, c, rs, gneg, rcor_ccor):
    """Equation 4.5, taken as equation 4.3 times the high-pass.

    The bracket of the printed equation reads Gm L/(Rs Gneg) where equation
    4.3 gives L/Rs. Only L/Rs makes equation 4.6 cancel the zero, so it is used.
    """
    return enhanced(gm, l, c, rs, gneg) * highpass(rcor_ccor)


def correction(l, rs_dc):
    """Equation 4.6, with Rs at DC where the low-pass term acts."""
    return l / rs_dc


def tuned(gm, l, c, rs, gneg, c_added):
    """Equation 4.7, equation 4.3 with the tuning capacitance added to C.

    The printed equation drops the factor 1 - Gneg Rs from its constant term,
    and it is kept here.
    """
    return enhanced(gm, l, c + c_added, rs, gneg)


@dataclass(frozen=True)
class Targets:
    f0: float
    q: float
    l: float
    rs_f0: float
    rs_dc: float
    gm: float
    g_parallel: float = 0.0
    c_parasitic: float = 0.0


@dataclass(frozen=True)
class Solution:
    targets: Targets
    gneg: float
    c: float
    c_added: float
    rcor_ccor: float
    spiral_q: float
    own_q: float
    f0: float
    q: float
    gain_f0: float
    gain_low: float
    gain_f0_uncorrected: float
    gain_low_uncorrected: float

    @property
    def rejection_db(self):
        return 20 * math.log10(self.gain_f0 / self.gain_low)

    @property
    def rejection_uncorrected_db(self):
        return 20 * math.log10(self.gain_f0_uncorrected / self.gain_low_uncorrected)


def _check(targets):
    for name in ("f0", "q", "l", "rs_f0", "rs_dc", "gm"):
        value = getattr(targets, name)
        if value is None:
            raise SolveError(f"{name} is missing")
        if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise SolveError(f"{name} must be positive, not {value}")
        if name != "q" and math.isinf(value):
            raise SolveError(f"{name} must be finite, not {value}")
    for name in ("g_parallel", "c_parasitic"):
        value = getattr(targets, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SolveError(f"{name} must be zero or positive, not {value}")


def solve(targets):
    """Gneg and C for the target f0 and Q, C solved after Gneg."""
    _check(targets)
    t = targets
    w0 = 2 * math.pi * t.f0
    l, rs = t.l, t.rs_f0
    spiral_q = w0 * l / rs

    own = t.g_parallel * w0**2 * l / (1 + t.g_parallel * rs)
    own_q = w0 / (rs / l + own)
    if math.isinf(t.q):
        loss = t.g_parallel + rs / (rs**2 + (w0 * l) ** 2)
        raise SolveError(
            f"Q target is infinite: Gneg would equal the tank loss of {loss * 1e3:.4g} mS, "
            "which makes an oscillator, not a resonator"
        )

    # net conductance x = Gneg - g_parallel from Rs/L - x/C = w0/Q and w0^2 LC = 1 - x Rs
    damping = rs / l - w0 / t.q
    net = damping / (w0**2 * l + damping * rs)
    gneg = net + t.g_parallel
    if gneg <= 0:
        raise SolveError(
            f"Q target {t.q:g} is at or below the tank's own Q of {own_q:.4g} at {t.f0 / 1e9:.4g} GHz: "
            f"no enhancement is needed and Gneg would be {gneg * 1e3:.4g} mS"
        )
    c = (1 - net * rs) / (w0**2 * l)
    if net / c >= rs / l:
        raise SolveError(f"Gneg of {gneg * 1e3:.4g} mS is at or above the tank loss: an oscillator, not a resonator")
    c_added = c - t.c_parasitic
    if c_added <= 0:
        highest = math.sqrt((1 - net * rs) / (l * t.c_parasitic)) / (2 * math.pi)
        raise SolveError(
            f"f0 of {t.f0 / 1e9:.4g} GHz needs {c * 1e12:.4g} pF in all, less than the "
            f"{t.c_parasitic * 1e12:.4g} pF already across the tank: no positive C reaches it "
            f"(about {highest / 1e9:.4g} GHz at most)"
        )

    rcor_ccor = correction(l, t.rs_dc)
    tank = corrected(t.gm, l, c, rs, net, rcor_ccor)
    _, q = tank.resonance()
    low = corrected(t.gm, l, c, t.rs_dc, net, rcor_ccor)
    uncorrected = enhanced(t.gm, l, c, rs, net)
    uncorrected_low = enhanced(t.gm, l, c, t.rs_dc, net)
    peak = tank.peak_frequency()
    return Solution(
        targets=t,
        gneg=gneg,
        c=c,
        c_added=c_added,
        rcor_ccor=rcor_ccor,
        spiral_q=spiral_q,
        own_q=own_q,
        f0=peak,
        q=q,
        gain_f0=tank.gain(peak),
        gain_low=low.gain(LOW_FREQUENCY),
        gain_f0_uncorrected=uncorrected.gain(uncorrected.peak_frequency()),
        gain_low_uncorrected=uncorrected_low.gain(LOW_FREQUENCY),
    )
