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
