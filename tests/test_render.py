import re

import pytest

from slotank import render, spec as specs


@pytest.fixture
def rendered(root, tmp_path):
    spec = specs.load(root / "specs" / "tank2g4.toml")
    render.render(spec, tmp_path)
    return spec, tmp_path


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], fields[5], params)
    return found


def test_netlist_is_cross_coupled(rendered):
    spec, out = rendered
    text = (out / "cells" / "tank2g4_negm.spice").read_text()
    assert "generated" in text.splitlines()[0]
    found = devices(text)
    assert found["XM1"][0] == ["outp", "outn", "tail", "vss"]
    assert found["XM2"][0] == ["outn", "outp", "tail", "vss"]
    assert re.search(r"^\.subckt tank2g4_negm outp outn tail vss$", text, re.M)


def test_netlist_sizes_match_hand_totals(rendered):
    # 8 fingers of 2 um make 16 um a device
    spec, out = rendered
    found = devices((out / "cells" / "tank2g4_negm.spice").read_text())
    for name in ("XM1", "XM2"):
        terminals, model, params = found[name]
        assert model == "sg13_lv_nmos"
        assert params["w"] == "16u"
        assert params["l"] == "0.13u"
        assert params["ng"] == "8"


def test_layout_script_carries_sizes_and_order(rendered):
    spec, out = rendered
    text = (out / "layout" / "tank2g4_negm.tcl").read_text()
    assert "generated" in text.splitlines()[0]
    assert re.search(r"^set w 2$", text, re.M)
    assert re.search(r"^set l 0\.13$", text, re.M)
    assert 'set rows [list "A B B A" "B A A B"]' in text
    assert "{A outp B outn}" in text


def test_missing_template_variable_fails(root, tmp_path, monkeypatch):
    spec = specs.load(root / "specs" / "tank2g4.toml")
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "tank2g4_negm.spice.j2").write_text("{{ unknown_size }}\n")
    (tmp_path / "templates" / "tank2g4_negm.tcl.j2").write_text("\n")
    monkeypatch.setattr(render, "TEMPLATES", tmp_path / "templates")
    with pytest.raises(Exception, match="unknown_size"):
        render.render(spec, tmp_path / "out")
