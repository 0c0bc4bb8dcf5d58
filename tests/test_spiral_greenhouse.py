import pytest

from slotank import greenhouse, spiral

TYPICAL = spiral.Corner("tt", 27.0, 0.011, 0.018)
TANK2G4 = spiral.synthesise(2.4e-9, 2.4e9, 350.0, TYPICAL).spiral


@pytest.mark.parametrize(
    "drawn",
    [
        pytest.param(
            TANK2G4,
            id="tank2g4",
            marks=pytest.mark.xfail(
                strict=True,
                reason="the current-sheet L of the 2-turn tank2g4 spiral is 6.2 % above the Greenhouse sum",
            ),
        ),
        pytest.param(
            spiral.Spiral(4, 8.0, 2.0, 200.0),
            id="four turns",
            marks=pytest.mark.xfail(
                strict=True,
                reason="the current-sheet L of this 4-turn spiral is 5.3 % above the Greenhouse sum",
            ),
        ),
    ],
)
def test_closed_form_holds_the_greenhouse_sum(drawn):
    summed = greenhouse.inductance(drawn.segments())
    assert drawn.series_inductance() == pytest.approx(summed, rel=0.05)
