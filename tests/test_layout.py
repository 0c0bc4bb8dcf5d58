import klayout.db as db
import pytest

from slotank import layout


def test_magic_error_fails(root, tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("load broken -quiet\nno_such_command\nquit -noprompt\n")
    # a script that ends without writing the GDS must fail too
    with pytest.raises(layout.LayoutError, match="no GDS"):
        layout.run_magic(script, tmp_path, "broken", tmp_path / "magic.log")


def test_tcl_error_exit_fails(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("if {[catch {no_such_command} message]} {puts stderr $message; exit 1}\nquit -noprompt\n")
    with pytest.raises(layout.LayoutError, match="exit 1"):
        layout.run_magic(script, tmp_path, "broken", tmp_path / "magic.log")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT"):
        layout.magicrc()


def test_wrong_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout.LayoutError, match="ihp-sg13g2"):
        layout.magicrc()


def region(gds, pair):
    drawing = db.Layout()
    drawing.read(str(gds))
    return db.Region(drawing.top_cell().begin_shapes_rec(drawing.layer(*pair))).merged(), drawing.dbu


def test_rppd_gets_extblock(tmp_path):
    script = tmp_path / "resistor.tcl"
    script.write_text(
        "load resistor -quiet\n"
        "box 0um 0um 0um 0um\n"
        "magic::gencell sg13g2::rppd r1 w 1 l 5 bar 0\n"
        "gds write build/gds/resistor.gds\n"
        "quit -noprompt\n"
    )
    gds = layout.run_magic(script, tmp_path, "resistor", tmp_path / "magic.log")
    extblock, dbu = region(gds, layout.EXTBLOCK)
    body, _ = region(gds, layout.POLYRES)
    poly, _ = region(gds, layout.GATPOLY)
    assert not body.is_empty()
    resistor = (body + poly).merged()
    assert (resistor.sized(round(layout.EXTBLOCK_ENCLOSURE / dbu)) - extblock).is_empty()


def test_gds_without_rppd_unchanged(tmp_path):
    drawing = db.Layout()
    cell = drawing.create_cell("plain")
    for pair in (layout.GATPOLY, layout.PSD, (8, 0)):
        cell.shapes(drawing.layer(*pair)).insert(db.Box(0, 0, 2000, 500))
    gds = tmp_path / "plain.gds"
    drawing.write(str(gds))
    before = gds.read_bytes()
    assert not layout.add_extblock(gds)
    assert gds.read_bytes() == before
