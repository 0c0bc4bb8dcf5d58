import pytest

from slotank import spec as specs

BLOCK = """
[block]
name = "tank2g4"
f0_ghz = 2.4
q = 25
supply_ma = 5.0
noise_nv = 4.0
"""

GOOD = """
[negm]
cell = "tank2g4_negm"
device = "sg13_lv_nmos"
fingers = {fingers}
finger_width_um = 2.0
length_um = 0.13
fingers_per_unit = {fingers_per_unit}
rows = {rows}
"""


def write(tmp_path, view, block=BLOCK):
    """A spec in specs/ and its sized view in cells/, as in the project."""
    path = tmp_path / "specs" / "spec.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(block)
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / "tank2g4_sizes.toml").write_text(view)
    return path


def good(tmp_path, fingers=8, fingers_per_unit=2, rows=2):
    return write(tmp_path, GOOD.format(fingers=fingers, fingers_per_unit=fingers_per_unit, rows=rows))


def test_tank2g4_spec_loads(root):
    spec = specs.load(root / "specs" / "tank2g4.toml")
    assert spec.view == root / "cells" / "tank2g4_sizes.toml"
    assert spec.negm.width_um == pytest.approx(112.0)
    assert spec.negm.row_patterns() == [list("ABBA" * 7), list("BAAB" * 7)]


def test_one_row_holds_both_quads(tmp_path):
    spec = specs.load(good(tmp_path, fingers=8, rows=1))
    assert spec.negm.row_patterns() == [list("ABBAABBA")]


def test_common_centroid_of_each_device(root):
    # the centroid of A and of B must coincide in both axes
    patterns = specs.load(root / "specs" / "tank2g4.toml").negm.row_patterns()
    for device in "AB":
        places = [(x, y) for y, row in enumerate(patterns) for x, unit in enumerate(row) if unit == device]
        x_mean = sum(x for x, _ in places) / len(places)
        y_mean = sum(y for _, y in places) / len(places)
        assert (x_mean, y_mean) == ((len(patterns[0]) - 1) / 2, 0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no such file"):
        specs.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(specs.SpecError):
        specs.load(write(tmp_path, GOOD, block="[block\nname = "))


def test_missing_view_fails(tmp_path):
    path = good(tmp_path)
    (tmp_path / "cells" / "tank2g4_sizes.toml").unlink()
    with pytest.raises(specs.SpecError, match="tank2g4_sizes.toml: no such file"):
        specs.load(path)


def test_garbled_view_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="tank2g4_sizes.toml"):
        specs.load(write(tmp_path, "[negm\nfingers = "))


def test_view_without_the_pair_fails(tmp_path):
    with pytest.raises(specs.SpecError, match=r"needs the table \[negm\]"):
        specs.load(write(tmp_path, "[input_pair]\nfingers = 2\n"))


def test_missing_key_fails(tmp_path):
    text = GOOD.format(fingers=8, fingers_per_unit=2, rows=2).replace("length_um = 0.13\n", "")
    with pytest.raises(specs.SpecError, match="length_um"):
        specs.load(write(tmp_path, text))


def test_wrong_type_fails(tmp_path):
    text = GOOD.format(fingers='"eight"', fingers_per_unit=2, rows=2)
    with pytest.raises(specs.SpecError, match="fingers"):
        specs.load(write(tmp_path, text))


def test_zero_fingers_fail(tmp_path):
    with pytest.raises(specs.SpecError, match="positive"):
        specs.load(good(tmp_path, fingers=0))


@pytest.mark.parametrize("fingers, fingers_per_unit, rows", [
    (6, 4, 2),   # fingers do not split into units
    (4, 2, 2),   # two units a row cannot be ABBA
    (8, 2, 3),   # three rows
    (6, 3, 1),   # odd fingers a unit
])
def test_unplaceable_pair_fails(tmp_path, fingers, fingers_per_unit, rows):
    with pytest.raises(specs.SpecError):
        specs.load(good(tmp_path, fingers=fingers, fingers_per_unit=fingers_per_unit, rows=rows))


def test_smallest_placeable_pair_loads(tmp_path):
    spec = specs.load(good(tmp_path, fingers=4, fingers_per_unit=2, rows=1))
    assert spec.negm.row_patterns() == [list("ABBA")]
