import math

import pytest

from slotank import equations, measure, ngspice

TEMPLATE = "ideal_tank.sp.j2"

# the tank2g4 point, and Res157 of the thesis's Table 4.2 solved back from its own f0 and Q
POINTS = {
    "tank2g4": equations.Targets(f0=2.40e9, q=25, l=2.4e-9, rs_f0=2.9, rs_dc=2.9, gm=7.4e-3),
    "res157": equations.Targets(f0=750.28e6, q=21.43, l=8e-9, rs_f0=14.24, rs_dc=14.24, gm=3e-3),
}
CCOR = 6e-12


def simulate(cases, folder, name, solution, highpass):
    targets = solution.targets
    deck = cases.get_template(TEMPLATE).render(
        name=name,
        highpass=highpass,
        l=targets.l,
        rs=targets.rs_f0,
        c=solution.c,
        gm=targets.gm,
        gneg=solution.gneg,
        ccor=CCOR,
        rcor=solution.rcor_ccor / CCOR,
        points=10001,
        fstart=0.5 * targets.f0,
        fstop=1.5 * targets.f0,
        flow=equations.LOW_FREQUENCY,
    )
    ngspice.run(deck, folder)
    frequency, value = ngspice.complex_table(folder / "peak.txt")
    peak_frequency, peak, q = measure.resonance(frequency, abs(value))
    _, low = ngspice.complex_table(folder / "low.txt")
    return peak_frequency, peak, q, float(abs(low[0]))


def check_resonance(solution, f0, q):
    target = solution.targets.f0
    assert f0 == pytest.approx(target, rel=0.005), (
        f"ngspice peak {f0 / 1e9:.4f} GHz is {100 * (f0 / target - 1):+.1f} % off the solver's f0 of {target / 1e9:.4f} GHz"
    )
    assert q == pytest.approx(solution.q, rel=0.02), f"ngspice Q {q:.3f} against the solver's {solution.q:.3f}"


@pytest.mark.parametrize("name", POINTS)
def test_tank_without_highpass(cases, tmp_path, name):
    solution = equations.solve(POINTS[name])
    f0, peak, q, low = simulate(cases, tmp_path, name, solution, highpass=False)
    check_resonance(solution, f0, q)
    assert 20 * math.log10(peak / solution.gain_f0_uncorrected) == pytest.approx(0, abs=0.1)

    # the low-pass term of equation 4.3 at the low frequency
    assert 20 * math.log10(low / solution.gain_low_uncorrected) == pytest.approx(0, abs=1)
    assert 20 * math.log10(peak / low) == pytest.approx(solution.rejection_uncorrected_db, abs=1)


@pytest.mark.parametrize("name", POINTS)
def test_tank_with_highpass(cases, tmp_path, name):
    solution = equations.solve(POINTS[name])
    f0, peak, q, low = simulate(cases, tmp_path, name, solution, highpass=True)
    check_resonance(solution, f0, q)
    assert 20 * math.log10(peak / solution.gain_f0) == pytest.approx(0, abs=0.1)
    rejection = 20 * math.log10(peak / low)
    assert rejection == pytest.approx(solution.rejection_db, abs=1)

    # the high-pass must remove most of the low-pass term
    assert rejection > solution.rejection_uncorrected_db + 10
