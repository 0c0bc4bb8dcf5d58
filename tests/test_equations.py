import math

import numpy as np
import pytest

from slotank import equations
from slotank.equations import SolveError, Targets

# Res157 of the thesis's Table 4.2, each entry the sum of its halves
GM, GNEG, C, L, RS = 3e-3, 7.8e-3, 5e-12, 8e-9, 14.24


def test_ideal_tank_rings_at_one_over_root_lc():
    tank = equations.ideal(GM, L, C)
    # 1/sqrt(8 nH x 5 pF) = 5e9 rad/s
    assert sorted(abs(tank.poles())) == pytest.approx([5e9, 5e9])
    assert np.allclose(tank.poles().real, 0)
    assert tank.zeros() == pytest.approx([0])


def test_lossy_tank_has_its_zero_at_rs_over_l():
    tank = equations.lossy(GM, L, C, RS)
    assert tank.zeros() == pytest.approx([-1.78e9])
    # 5e9 x 8 nH / 14.24 ohm
    assert tank.resonance()[1] == pytest.approx(2.809, rel=1e-3)
    assert tank(0) == pytest.approx(RS * GM)


def test_enhanced_tank_by_hand():
    # w0^2 = (1 - 7.8 mS x 14.24 ohm) / (8 nH x 5 pF) = 2.2223e19, damping 1.78e9 - 1.56e9
    f0, q = equations.enhanced(GM, L, C, RS, GNEG).resonance()
    assert f0 == pytest.approx(750.28e6, rel=1e-4)
    assert q == pytest.approx(4.71415e9 / 0.22e9, rel=1e-4)
    assert equations.enhanced(GM, L, C, RS, GNEG)(0) == pytest.approx(RS * GM / (1 - GNEG * RS))


def test_q_is_negative_when_the_damping_is():
    _, q = equations.enhanced(GM, L, C, RS, 10e-3).resonance()
    assert q < 0
    _, q = equations.enhanced(GM, L, C, RS, 8.8e-3).resonance()
    assert q > 0


def test_highpass_of_equation_4_6_leaves_a_pure_bandpass():
    tank = equations.corrected(GM, L, C, RS, GNEG, equations.correction(L, RS))
    enhanced = equations.enhanced(GM, L, C, RS, GNEG)
    bandpass = equations.Rational((GM / C, 0.0), enhanced.denominator)
    for frequency in (1e6, 10e6, 300e6, 750e6, 3e9):
        assert tank.gain(frequency) == pytest.approx(bandpass.gain(frequency), rel=1e-9)
    assert tank.peak_frequency() == pytest.approx(enhanced.resonance()[0], rel=1e-6)


def test_tuning_capacitance_adds_to_c():
    assert equations.tuned(GM, L, C, RS, GNEG, 0.0) == equations.enhanced(GM, L, C, RS, GNEG)
    f0, _ = equations.tuned(GM, L, C, RS, GNEG, C).resonance()
    assert f0 == pytest.approx(math.sqrt((1 - GNEG * RS) / (L * 2 * C)) / (2 * math.pi))


def test_solver_returns_table_values_for_res157():
    solution = equations.solve(Targets(f0=750.28e6, q=21.428, l=L, rs_f0=RS, rs_dc=RS, gm=GM))
    assert solution.gneg == pytest.approx(GNEG, rel=1e-3)
    assert solution.c == pytest.approx(C, rel=1e-3)
    assert solution.rcor_ccor == pytest.approx(L / RS)


def test_solver_meets_the_tank2g4_plan():
    # spiral 2.83 ohm at 2.4 GHz is 2.08 mS; with 0.82 mS more the tank needs 2.90 - 1/(25 x 36.8 ohm) mS
    solution = equations.solve(Targets(f0=2.4e9, q=25, l=2.44e-9, rs_f0=2.83, rs_dc=1.89, gm=7.4e-3, g_parallel=0.82e-3))
    assert solution.gneg == pytest.approx(2.90e-3 - 1 / (25 * 36.79), rel=0.01)
    assert solution.c == pytest.approx(1 / ((2 * math.pi * 2.4e9) ** 2 * 2.44e-9), rel=0.01)
    assert solution.spiral_q == pytest.approx(13.0, rel=1e-3)
    assert solution.f0 == pytest.approx(2.4e9, rel=1e-4)
    assert solution.q == pytest.approx(25, rel=1e-3)


def test_rcor_ccor_takes_rs_at_dc():
    low = equations.solve(Targets(f0=2.4e9, q=25, l=2.4e-9, rs_f0=2.9, rs_dc=1.9, gm=7.4e-3))
    high = equations.solve(Targets(f0=2.4e9, q=25, l=2.4e-9, rs_f0=1.9, rs_dc=2.9, gm=7.4e-3))
    assert low.rcor_ccor == pytest.approx(2.4e-9 / 1.9)
    assert high.rcor_ccor == pytest.approx(2.4e-9 / 2.9)


def test_parallel_conductance_adds_to_gneg():
    plain = equations.solve(Targets(f0=2.4e9, q=25, l=2.4e-9, rs_f0=2.9, rs_dc=2.9, gm=7.4e-3))
    loaded = equations.solve(Targets(f0=2.4e9, q=25, l=2.4e-9, rs_f0=2.9, rs_dc=2.9, gm=7.4e-3, g_parallel=0.5e-3))
    assert loaded.gneg - plain.gneg == pytest.approx(0.5e-3)
    assert loaded.c == pytest.approx(plain.c)
    assert loaded.own_q < plain.own_q


TANK = dict(f0=2.4e9, l=2.4e-9, rs_f0=2.9, rs_dc=2.9, gm=7.4e-3)


def test_q_just_under_the_own_q_is_refused():
    own_q = 2 * math.pi * 2.4e9 * 2.4e-9 / 2.9
    with pytest.raises(SolveError, match="at or below the tank's own Q"):
        equations.solve(Targets(q=own_q * 0.999, **TANK))
    with pytest.raises(SolveError, match="at or below the tank's own Q"):
        equations.solve(Targets(q=own_q, **TANK))
    assert equations.solve(Targets(q=own_q * 1.001, **TANK)).gneg > 0


def test_infinite_q_is_an_oscillator():
    with pytest.raises(SolveError, match="oscillator"):
        equations.solve(Targets(q=math.inf, **TANK))
    assert equations.solve(Targets(q=1e6, **TANK)).q == pytest.approx(1e6, rel=1e-3)


def test_f0_beyond_the_parasitic_capacitance_is_refused():
    c = equations.solve(Targets(q=25, **TANK)).c
    with pytest.raises(SolveError, match="no positive C reaches it"):
        equations.solve(Targets(q=25, c_parasitic=c * 1.001, **TANK))
    assert equations.solve(Targets(q=25, c_parasitic=c * 0.999, **TANK)).c_added > 0


@pytest.mark.parametrize(
    "name, value, message",
    [
        ("q", 0, "q must be positive"),
        ("q", -25, "q must be positive"),
        ("f0", None, "f0 is missing"),
        ("l", 0.0, "l must be positive"),
        ("rs_dc", -1.0, "rs_dc must be positive"),
        ("gm", math.nan, "gm must be positive"),
        ("rs_f0", math.inf, "rs_f0 must be finite"),
        ("g_parallel", -1e-3, "g_parallel must be zero or positive"),
        ("c_parasitic", math.nan, "c_parasitic must be zero or positive"),
    ],
)
def test_bad_values_are_refused(name, value, message):
    values = dict(TANK, q=25)
    values[name] = value
    with pytest.raises(SolveError, match=message):
        equations.solve(Targets(**values))
