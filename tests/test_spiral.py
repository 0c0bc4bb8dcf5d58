import math

import pytest

from slotank import spiral

PLANNED = spiral.Spiral(2, 15.0, 2.0, 265.0)
TYPICAL = spiral.Corner("tt", 27.0, 0.011, 0.018)
SS_HOT = spiral.Corner("ss_hot", 125.0, 0.0145, 0.021)
FF_COLD = spiral.Corner("ff_cold", -40.0, 0.0075, 0.015)
CORNERS = (TYPICAL, SS_HOT, FF_COLD)


def test_dc_resistance_by_hand():
    # turns at centreline diameters of 280 and 314 um have sides of 115.980 and 130.063 um;
    # eight sides each, less four pitches of 17 um for the crossing and the feed gap,
    # plus the 24.04 um diagonal and two 30 um feeds make 1984.38 um, 132.292 squares
    # of TopMetal2; the underpass is 1.6028 squares of TopMetal1 and there are four arrays of 7 x 7 vias
    by_hand = 132.292 * 0.011 + 1.6028 * 0.018 + 4 * 1.1 / 49
    assert PLANNED.dc_resistance(TYPICAL) == pytest.approx(by_hand, rel=0.01)

    # at 125 C the sheets are 0.0145 x 1.3724 and 0.021 x 1.3626, and the vias 1.1 x 1.3626
    by_hand = 132.292 * 0.019900 + 1.6028 * 0.028615 + 4 * 1.49886 / 49
    assert PLANNED.dc_resistance(SS_HOT) == pytest.approx(by_hand, rel=0.01)


@pytest.mark.parametrize("drawn", [PLANNED, spiral.Spiral(4, 8.0, 2.0, 200.0)], ids=["2 turns", "4 turns"])
def test_path_lengths_match_the_closed_form(drawn):
    pieces = drawn.path()
    topmetal2, topmetal1, arrays = drawn.lengths()
    assert sum(piece.length for piece in pieces if piece.layer == "TopMetal2") == pytest.approx(topmetal2, rel=1e-9)
    assert sum(piece.length for piece in pieces if piece.layer == "TopMetal1") == pytest.approx(topmetal1, rel=1e-9)
    assert arrays == 2 * drawn.turns


@pytest.mark.parametrize("drawn", [PLANNED, spiral.Spiral(4, 8.0, 2.0, 200.0)], ids=["2 turns", "4 turns"])
def test_path_is_continuous_and_turns_one_way(drawn):
    pieces = drawn.path()
    for before, after in zip(pieces, pieces[1:]):
        assert before.end == after.start

    # every piece but the two feeds turns clockwise about the centre
    for piece in pieces[1:-1]:
        (x0, y0), (x1, y1) = piece.start, piece.end
        assert x0 * (y1 - y0) - y0 * (x1 - x0) < 0


def test_current_sheet_by_hand():
    # d_out 329 um, d_avg 297 um, fill 64/594 = 0.107744:
    # 4 pi e-7 x 4 x 297e-6 x 1.07/2 x (ln(2.29/0.107744) + 0.19 x 0.107744^2) = 2.44301 nH;
    # each 30 um feed is 11.4268 pH and the two at 34 um have 2.5055 pH of mutual inductance
    by_hand = 2.44301e-9 + 2 * (11.4268e-12 - 2.5055e-12)
    assert PLANNED.series_inductance() == pytest.approx(by_hand, rel=1e-4)


def test_skin_factor_by_hand():
    # TopMetal2 at 0.011 ohm and 3 um turns at 0.92878 GHz, and at 2.4 GHz
    # sqrt(2.58401 + 1/3.58401) = 1.69206
    assert spiral.skin_factor(2.4e9, 0.011, 3.0) == pytest.approx(1.69206, rel=1e-4)

    # the thesis puts the corner of its 1.25 um gold line of 2.44e-8 ohm m at 3.95 GHz
    corner = 2.44e-8 / 1.25e-6
    assert spiral.skin_factor(3.95e9, corner, 1.25) == pytest.approx(math.sqrt(1.5), rel=0.01)

    assert spiral.skin_factor(0.0, 0.011, 3.0) == 1.0
    assert spiral.skin_factor(1e12, 0.011, 3.0) == pytest.approx(math.sqrt(1e12 / 0.92878e9), rel=1e-3)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_ladder_equals_the_closed_form_at_dc_and_at_the_fit(corner):
    ladder = spiral.ladder(PLANNED, corner, 2.4e9)
    assert ladder.impedance(0.0).real == pytest.approx(PLANNED.dc_resistance(corner), rel=1e-9)
    at_fit = ladder.impedance(2.4e9)
    assert at_fit.real == pytest.approx(PLANNED.series_resistance(2.4e9, corner), rel=1e-9)

    # the inductors are fixed, so the reactance is exact at 27 C only
    assert at_fit.imag == pytest.approx(2 * math.pi * 2.4e9 * PLANNED.series_inductance(), rel=1e-3)
    assert ladder.l0 > 0 and ladder.r1 > 0


def test_ladder_between_the_fit_temperatures():
    warm = spiral.Corner("warm", 85.0, 0.011, 0.018)
    at_fit = spiral.ladder(PLANNED, warm, 2.4e9).impedance(2.4e9)
    assert at_fit.real == pytest.approx(PLANNED.series_resistance(2.4e9, warm), rel=0.002)


def test_corners_order_the_resistance():
    resistances = [PLANNED.series_resistance(2.4e9, corner) for corner in (FF_COLD, TYPICAL, SS_HOT)]
    assert resistances == sorted(resistances)
    qualities = [PLANNED.quality(2.4e9, corner) for corner in (SS_HOT, TYPICAL, FF_COLD)]
    assert qualities == sorted(qualities)


@pytest.mark.parametrize("width, cuts", [(2.0, 1), (3.85, 1), (3.86, 2), (15.0, 7), (30.0, 15)])
def test_via_count_at_its_steps(width, cuts):
    assert spiral.via_count(width) == cuts


def test_three_turns_are_refused_with_the_reason():
    with pytest.raises(spiral.SpiralError, match="off by 30 %"):
        spiral.Spiral(3, 15.0, 2.0, 265.0)
    for turns in (1, 5):
        with pytest.raises(spiral.SpiralError, match="only 2 and 4 turns"):
            spiral.Spiral(turns, 15.0, 2.0, 265.0)


@pytest.mark.parametrize(
    "width, spacing, diameter, message",
    [
        (1.99, 2.0, 265.0, "below the TopMetal2 minimum"),
        (30.01, 2.0, 265.0, "needs slits"),
        (15.0, 1.99, 265.0, "spacing 1.99 um is below"),
        (15.0, 2.0, 103.29, "no room"),
        (0.0, 2.0, 265.0, "positive"),
        (-15.0, 2.0, 265.0, "positive"),
        (15.0, float("nan"), 265.0, "positive"),
        (15.0, 2.0, float("inf"), "positive"),
    ],
)
def test_rules_refuse_a_geometry_just_past_them(width, spacing, diameter, message):
    with pytest.raises(spiral.SpiralError, match=message):
        spiral.Spiral(2, width, spacing, diameter)


def test_rules_accept_a_geometry_at_them():
    for width, spacing, diameter in ((2.0, 2.0, 265.0), (30.0, 2.0, 265.0), (15.0, 2.0, 103.31)):
        spiral.Spiral(2, width, spacing, diameter)


@pytest.fixture(scope="module")
def tank2g4():
    return spiral.synthesise(2.4e-9, 2.4e9, 350.0, TYPICAL)


def test_synthesis_meets_the_target_on_the_grid(tank2g4):
    chosen = tank2g4.spiral
    assert chosen.turns in spiral.TURNS
    assert chosen.outer <= 350.0
    for value in (chosen.width, chosen.spacing, chosen.diameter):
        assert value / spiral.GRID == pytest.approx(round(value / spiral.GRID), abs=1e-6)
    assert tank2g4.inductance == pytest.approx(2.4e-9, rel=1e-3)
    assert tank2g4.self_resonance > spiral.RESONANCE_MARGIN * 2.4e9


def test_synthesis_beats_its_neighbours(tank2g4):
    chosen = tank2g4.spiral
    neighbours = [
        (chosen.turns, chosen.width + 0.01, chosen.spacing),
        (chosen.turns, chosen.width - 0.01, chosen.spacing),
        (chosen.turns, chosen.width - 2.0, chosen.spacing),
        (chosen.turns, chosen.width, chosen.spacing + 1.0),
        (6 - chosen.turns, chosen.width / 2, chosen.spacing),
    ]
    for turns, width, spacing in neighbours:
        other, _ = spiral.solve_diameter(turns, width, spacing, 2.4e-9, 2.4e9, TYPICAL, 350.0)
        if other is not None:
            assert other.quality(2.4e9, TYPICAL) < tank2g4.quality, other


@pytest.mark.parametrize(
    "inductance, frequency, outer, message",
    [
        (30e-9, 2.4e9, 350.0, "no spiral of 2 or 4 turns reaches 30 nH"),
        (20e-9, 60e9, 2000.0, "self-resonates below 3 times 60 GHz"),
        (0.05e-9, 2.4e9, 350.0, "below the smallest spiral"),
        (0.0, 2.4e9, 350.0, "inductance must be a positive number"),
        (-2.4e-9, 2.4e9, 350.0, "inductance must be a positive number"),
        (2.4e-9, float("nan"), 350.0, "frequency must be a positive number"),
        (2.4e-9, 2.4e9, 0.0, "outer diameter bound must be a positive number"),
    ],
)
def test_impossible_targets_are_refused(inductance, frequency, outer, message):
    with pytest.raises(spiral.SpiralError, match=message):
        spiral.synthesise(inductance, frequency, outer, TYPICAL)


def test_synthesis_refuses_three_turns():
    with pytest.raises(spiral.SpiralError, match="3 turns are refused"):
        spiral.synthesise(2.4e-9, 2.4e9, 350.0, TYPICAL, turns=(2, 3))
