import pytest

from slotank import cli


def rows(output, heading="corner      temp C"):
    lines = output.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    table = {}
    for line in lines[start + 1 :]:
        fields = line.split()
        if not fields or fields[0] not in ("tt", "ss_hot", "ff_cold"):
            break
        table[fields[0]] = [float(field) for field in fields[1:]]
    return table


def test_spec_file_gives_the_tank2g4_spiral(root, capsys):
    assert cli.main(["spiral", str(root / "specs" / "tank2g4.toml")]) == 0
    output = capsys.readouterr().out
    assert "inductor3 w=" in output
    table = rows(output)
    assert sorted(table) == ["ff_cold", "ss_hot", "tt"]
    for temperature, inductance, dc, resistance, quality, resonance in table.values():
        assert inductance == pytest.approx(2.4, rel=0.01)
        assert resistance > dc
        assert quality == pytest.approx(2 * 3.14159265 * 2.4 * inductance / resistance, rel=0.01)
    assert table["ss_hot"][4] < table["tt"][4] < table["ff_cold"][4]

    ladders = rows(output, "corner        r0 ohm")
    assert sorted(ladders) == ["ff_cold", "ss_hot", "tt"]
    for name, (r0, l0, r1, l1) in ladders.items():
        assert r0 == pytest.approx(table[name][2], rel=1e-3)


def test_options_override_the_spec(root, capsys):
    assert cli.main(["spiral", str(root / "specs" / "tank2g4.toml"), "--l-nh", "4", "--turns", "4"]) == 0
    output = capsys.readouterr().out
    assert "turns" in output and "nr_r=4" in output
    assert rows(output)["tt"][1] == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize(
    "options, message",
    [
        (["--turns", "3"], "3 turns are refused"),
        (["--l-nh", "30"], "no spiral of 2 or 4 turns reaches 30 nH"),
        (["--l-nh", "20", "--f0-ghz", "60", "--outer-max-um", "2000"], "self-resonates below"),
        (["--l-nh", "0"], "inductance must be a positive number"),
        (["--l-nh", "-2.4"], "inductance must be a positive number"),
        (["--l-nh", "nan"], "inductance must be a positive number"),
        (["--outer-max-um", "0"], "outer diameter bound must be a positive number"),
    ],
)
def test_impossible_targets_exit_non_zero(root, capsys, options, message):
    assert cli.main(["spiral", str(root / "specs" / "tank2g4.toml"), *options]) == 1
    assert message in capsys.readouterr().err


def test_missing_target_is_named(capsys):
    assert cli.main(["spiral", "--l-nh", "2.4"]) == 1
    assert "frequency is missing" in capsys.readouterr().err


def test_missing_corners_file_fails(root, tmp_path, capsys):
    corners = tmp_path / "none.toml"
    assert cli.main(["spiral", str(root / "specs" / "tank2g4.toml"), "--corners", str(corners)]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text, message",
    [
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nparams = {rsh_topmetal2 = 0.011}\n', "no rsh_topmetal1"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nparams = {rsh_topmetal2 = "low", rsh_topmetal1 = 0.018}\n', "must be a number"),
        ('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.2\ntemp = 27\nparams = {rsh_topmetal2 = 0.011, rsh_topmetal1 = 0.018}\n', "no corner named tt"),
        ("[[corner]\nname = tt\n", "Expected ']]'"),
        ("kit = \"nokit\"\n", "no [[corner]] entries"),
    ],
)
def test_garbled_corners_fail(root, tmp_path, capsys, text, message):
    corners = tmp_path / "limits.toml"
    corners.write_text(text)
    assert cli.main(["spiral", str(root / "specs" / "tank2g4.toml"), "--corners", str(corners)]) == 1
    assert message in capsys.readouterr().err


def test_unknown_spiral_key_fails(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    spec.write_text('[block]\nname = "tank2g4"\nf0_ghz = 2.4\n[spiral]\nl_nh = 2.4\nouter_um = 350\n')
    assert cli.main(["spiral", str(spec)]) == 1
    assert "unknown keys outer_um" in capsys.readouterr().err
