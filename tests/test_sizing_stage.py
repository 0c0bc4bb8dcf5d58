import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from slotank import measure, ngspice, sizing

ROOT = Path(__file__).resolve().parent.parent

# tail2 steps of the trim sweep, as multiples of the predicted current
STEPS = np.linspace(0.6, 1.4, 9)
POINTS = 2001
FSTART = 2.2e9
FSTOP = 2.6e9

# transient on a fixed grid, read over its last whole periods
SAMPLES = 64
PERIODS = 180
WINDOW = 20


@pytest.fixture(scope="module")
def trims():
    return {}


@pytest.fixture
def trimmed(cases, design, trims, tmp_path_factory):
    """The ngspice-trimmed tail2 current of a corner, swept once for the whole module."""

    def current(corner):
        if corner.name not in trims:
            trims[corner.name] = trim(cases, design, corner, tmp_path_factory.mktemp(f"trim-{corner.name}"))
        return trims[corner.name]

    return current


def corner_named(design, name):
    for corner in design.corners:
        if corner.name == name:
            return corner
    raise AssertionError(f"no corner named {name} in the limits file")


def stage_deck(cases, design, corner, analysis, currents, **values):
    sizes = design.sizes
    drawn = design.spiral
    return cases.get_template("stage.sp.j2").render(
        block=design.block,
        analysis=analysis,
        corner=corner.name,
        process=corner.process,
        library=ROOT / "models" / "inductor3.lib",
        rsh2=corner.metal.rsh_topmetal2,
        rsh1=corner.metal.rsh_topmetal1,
        temperature=corner.temperature,
        vdd=corner.vdd,
        vcm=design.vcm(corner, corner.vdd)[0],
        f0=design.plan.f0,
        ccor=sizes.ccor,
        rcor=sizes.rcor,
        input_width=sizes.input_width,
        input_length=sizes.input_length,
        input_fingers=sizes.input_fingers,
        input_tail=design.input_bias(corner, corner.vdd)[1],
        negm_width=sizes.negm_width,
        negm_length=sizes.negm_length,
        negm_fingers=sizes.negm_fingers,
        steps=[{"current": current, "added": design.stage(corner, current)[4]} for current in currents],
        turns=drawn.turns,
        w=drawn.width,
        s=drawn.spacing,
        d=drawn.diameter,
        wiring=design.plan.wiring,
        bank=1 / design.bank_conductance(corner),
        **values,
    )


def trim(cases, design, corner, folder):
    """Tail2 current at which ngspice gives the target Q, from the damping of a sweep."""
    predicted, _, _ = design.need(corner, 1.0, design.plan.wiring)
    currents = predicted * STEPS
    deck = stage_deck(cases, design, corner, "ac", currents, points=POINTS, fstart=FSTART, fstop=FSTOP)
    ngspice.run(deck, folder, kit=True)
    damping = []
    for index, current in enumerate(currents):
        frequency, value = ngspice.complex_table(folder / f"response{index}.txt")
        peak_frequency, peak, q = measure.resonance(frequency, abs(value))
        print(f"{corner.name} tail2 {current * 1e3:.4f} mA: peak {peak_frequency / 1e9:.4f} GHz, gain {peak:.3f}, Q {q:.3f}")
        damping.append(1 / q)

    # damping falls as the tail current rises
    target = 1 / design.plan.q
    for index in range(len(currents) - 1):
        high, low = damping[index], damping[index + 1]
        if high >= target >= low:
            share = (high - target) / (high - low)
            return currents[index] + share * (currents[index + 1] - currents[index])
    raise AssertionError(
        f"{corner.name}: Q of {design.plan.q:g} lies outside the sweep of "
        f"{currents[0] * 1e3:.4f} to {currents[-1] * 1e3:.4f} mA, Q {1 / damping[0]:.3f} to {1 / damping[-1]:.3f}"
    )


def pair_gneg(cases, design, corner, current, folder):
    """Differential conductance of the negative-gm pair alone at f0, positive when negative."""
    sizes = design.sizes
    deck = cases.get_template("negm_pair.sp.j2").render(
        block=design.block,
        corner=corner.name,
        process=corner.process,
        temperature=corner.temperature,
        vdd=corner.vdd,
        f0=design.plan.f0,
        negm_width=sizes.negm_width,
        negm_length=sizes.negm_length,
        negm_fingers=sizes.negm_fingers,
        current=current,
    )
    output = ngspice.run(deck, folder, kit=True)
    return ngspice.figures(output, ["gneg"], folder)["gneg"]


def fundamental(path, period, timestep):
    """Amplitude at 1/period of a wrdata file on a fixed step, over its last whole periods."""
    table = np.loadtxt(path)[-WINDOW * SAMPLES :]
    time, value = table[:, 0], table[:, 1]
    assert np.allclose(np.diff(time), timestep, rtol=1e-3), f"{path}: not on a fixed step of {timestep:.4g} s"
    return 2 * abs(np.mean(value * np.exp(-2j * math.pi * time / period)))


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_trim_current_and_gneg_need(cases, design, trimmed, tmp_path, corner_name):
    corner = corner_named(design, corner_name)
    predicted, need, device = design.need(corner, 1.0, design.plan.wiring)
    net = need - device["gds"] / 2

    current = trimmed(corner)
    gneg = pair_gneg(cases, design, corner, current, tmp_path / "pair")
    print(
        f"{corner.name}: tail2 for Q {design.plan.q:g} {current * 1e3:.4f} mA in ngspice, {predicted * 1e3:.4f} mA predicted; "
        f"net Gneg {gneg * 1e3:.4f} mS in ngspice, {net * 1e3:.4f} mS predicted"
    )
    assert gneg == pytest.approx(net, rel=0.15)


def trimmed_figure(cases, design, trimmed, corner, analysis, name, folder):
    """One figure of the stage at the ngspice-trimmed tail current."""
    deck = stage_deck(cases, design, corner, analysis, [trimmed(corner)])
    output = ngspice.run(deck, folder, kit=True)
    return ngspice.figures(output, [name], folder)[name]


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_noise_at_the_trimmed_current(cases, design, trimmed, tmp_path, corner_name):
    corner = corner_named(design, corner_name)
    simulated = trimmed_figure(cases, design, trimmed, corner, "noise", "input_noise", tmp_path)
    predicted, _, gain = design.noise(corner)
    print(
        f"{corner.name}: input-referred noise at f0 {simulated * 1e9:.4f} nV/rtHz in ngspice, "
        f"{predicted * 1e9:.4f} nV/rtHz predicted, gain {gain:.3f}"
    )
    assert simulated == pytest.approx(predicted, rel=0.15)


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_gate_divider_at_the_trimmed_current(cases, design, trimmed, tmp_path, corner_name):
    # the divider of Ccor against the gate capacitance with Miller, which a factor of 2 in Miller moves by 7 %
    corner = corner_named(design, corner_name)
    simulated = trimmed_figure(cases, design, trimmed, corner, "gate", "divider", tmp_path)
    matrix = design.stage(corner, design.need(corner, 1.0, design.plan.wiring)[0])[0]
    predicted = abs(np.linalg.inv(matrix)[0, 0] * 2j * math.pi * design.plan.f0 * design.sizes.ccor)
    print(f"{corner.name}: gate over input at f0 {simulated:.4f} in ngspice, {predicted:.4f} predicted")
    assert simulated == pytest.approx(predicted, rel=0.02)


def test_compression_at_tt(cases, design, trimmed, tmp_path):
    corner = corner_named(design, "tt")
    current = trimmed(corner)
    period = 1 / design.plan.f0
    timestep = period / SAMPLES
    large = design.plan.compression_input
    small = large / 100

    def run(deck, folder):
        ngspice.run(deck, folder, kit=True)
        return fundamental(folder / "out.txt", period, timestep)

    decks = {
        amplitude: stage_deck(
            cases, design, corner, "tran", [current], amplitude=amplitude, timestep=timestep, stop=PERIODS * period
        )
        for amplitude in (small, large)
    }

    # the two runs go in parallel while the prediction is worked out
    with ThreadPoolExecutor(2) as pool:
        small_run = pool.submit(run, decks[small], tmp_path / "small")
        large_run = pool.submit(run, decks[large], tmp_path / "large")
        predicted, _, _ = design.compression(corner)
        small_gain = small_run.result() / small
        large_gain = large_run.result() / large

    drop = 20 * math.log10(small_gain / large_gain)
    print(
        f"{corner.name}: gain {small_gain:.3f} at {small * 1e3:g} mV and {large_gain:.3f} at {large * 1e3:g} mV, "
        f"drop {drop:.2f} dB in ngspice, {predicted:.2f} dB predicted"
    )
    assert drop == pytest.approx(predicted, abs=1.5)
