import io

import pytest

from slotank import cli, table42

CASES = "tests/cases/table_4_2"


def run(path):
    stream = io.StringIO()
    code = table42.run(path, stream)
    return code, stream.getvalue().splitlines()


def line_of(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


def test_fixture_parses_to_the_sums_of_the_halves(root):
    resonators = table42.parse(root / "tests" / "fixtures" / "table_4_2.txt")
    assert [resonator.name for resonator in resonators] == ["Res157", "Res152", "Res162", "Resplat"]
    res157 = resonators[0]
    assert res157.l == pytest.approx(8e-9)
    assert res157.rs == pytest.approx(14.24)
    assert res157.c == pytest.approx(5e-12)
    assert res157.gm == pytest.approx(3e-3)
    assert res157.gneg == pytest.approx(7.8e-3)


def test_res157_against_hand_figures(root):
    res157 = table42.parse(root / "tests" / "fixtures" / "table_4_2.txt")[0]
    f0, q = res157.resonance()
    assert res157.inductor_q == pytest.approx(2.647, rel=1e-3)
    assert f0 == pytest.approx(750.3e6, rel=1e-3)
    assert q == pytest.approx(21.43, rel=1e-3)


def test_fixture_passes(root):
    code, lines = run(root / "tests" / "fixtures" / "table_4_2.txt")
    assert code == 0
    assert lines[0] == "Each C, L and Rs entry of Table 4.2 is read as the sum of its two halves."
    for name in ("Res157", "Res152", "Res162", "Resplat"):
        assert " PASS " in line_of(lines, name)


def test_fixture_is_the_default(root):
    assert table42.FIXTURE == root / "tests" / "fixtures" / "table_4_2.txt"


@pytest.mark.parametrize(
    "case, name",
    [
        # Rs of 2 x 4.71 ohm gives an inductor Q of 4.002
        ("q_above_4.txt", "Res152"),
        # Rs of 2 x 9.43 ohm gives an inductor Q of 1.999
        ("q_below_2.txt", "Resplat"),
    ],
)
def test_inductor_q_out_of_range_fails(root, case, name):
    code, lines = run(root / CASES / case)
    assert code == 1
    assert " FAIL " in line_of(lines, name)
    others = [line for line in lines[2:] if not line.startswith(name + " ")]
    assert len(others) == 3 and all(" PASS " in line for line in others)


def test_bounds_are_inclusive():
    assert [table42.verdict(q) for q in (1.9999, 2.0, 4.0, 4.0001)] == ["FAIL", "PASS", "PASS", "FAIL"]


@pytest.mark.parametrize(
    "case, expected",
    [
        ("absent.txt", "absent.txt: no such file"),
        ("truncated.txt", "truncated.txt line 5: the file ends here without the row '$R_s$ ( $\\Omega$ )'"),
        ("garbled.txt", "garbled.txt line 4, Res162: '$2 \\times 2,37$' is not of the form"),
        ("missing_entry.txt", "missing_entry.txt line 5: row '$L$ (nH)' has 3 entries for 4 resonators"),
    ],
)
def test_bad_table_fails_naming_the_line(root, case, expected):
    path = root / CASES / case
    with pytest.raises(table42.Table42Error) as raised:
        table42.parse(path)
    assert str(path) in str(raised.value)
    assert expected in str(raised.value)

    code, lines = run(path)
    assert code == 1
    assert lines == [f"slotank table42: {raised.value}"]


def test_command_line(root, capsys):
    assert cli.main(["table42"]) == 0
    assert "Res157" in capsys.readouterr().out
    assert cli.main(["table42", str(root / CASES / "q_below_2.txt")]) == 1
    assert " FAIL " in line_of(capsys.readouterr().out.splitlines(), "Resplat")
