from slotank import cli, sizing


def write_spec(tmp_path, root, drop=None):
    text = (root / "specs" / "tank2g4.toml").read_text()
    if drop:
        text = text[: text.index(drop)]
    path = tmp_path / "tank2g4.toml"
    path.write_text(text)
    return path


def test_a_miss_exits_with_one_and_is_named(root, tmp_path, monkeypatch, capsys):
    def run(spec_path, limits, cache, out, stream, progress=True, workers=None):
        return None, ["ss_hot at spiral_lscale 0.95: Gneg at the top code is 1.100 times the need, below 1.2"]

    monkeypatch.setattr(sizing, "run", run)
    assert cli.main(["size", str(write_spec(tmp_path, root))]) == 1
    assert "slotank size: ss_hot at spiral_lscale 0.95: Gneg at the top code" in capsys.readouterr().err


def test_no_miss_exits_with_zero(root, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "run", lambda *args, **kwargs: (None, []))
    assert cli.main(["size", str(write_spec(tmp_path, root))]) == 0


def test_spec_without_a_plan_exits_with_one(root, tmp_path, capsys):
    assert cli.main(["size", str(write_spec(tmp_path, root, drop="# plan of the sizing step"))]) == 1
    assert "needs the table [sizing]" in capsys.readouterr().err


def test_unknown_kit_exits_with_one(root, tmp_path, monkeypatch, capsys):
    limits = tmp_path / "tank2g4.limits.toml"
    limits.write_text((root / "signoff" / "tank2g4.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    monkeypatch.setattr(cli, "limits_path", lambda name: limits)
    assert cli.main(["characterise", str(root / "specs" / "tank2g4.toml")]) == 1
    assert "kit 'nokit' is not known" in capsys.readouterr().err
