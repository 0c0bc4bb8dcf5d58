import contextlib
import importlib.util
import io
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import guard_ring_cases as cases
from slotank import layout, render, spec

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "guard_ring.py"
BUILT = ROOT / "build" / "gds" / "tank2g4_negm.gds"

specification = importlib.util.spec_from_file_location("guard_ring", CHECK)
guard_ring = importlib.util.module_from_spec(specification)
specification.loader.exec_module(guard_ring)

GATES = re.compile(r"gates in \((-?[0-9.]+), (-?[0-9.]+)\)-\((-?[0-9.]+), (-?[0-9.]+)\) um")
GAP_BOX = re.compile(r"P\+ ring is open, gap in \((-?[0-9.]+), (-?[0-9.]+)\)-\((-?[0-9.]+), (-?[0-9.]+)\) um")
GAP = re.compile(r"gap ([0-9.]+) um along ([xy]) at \((-?[0-9.]+), (-?[0-9.]+)\) um")


def run(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = guard_ring.main([str(argument) for argument in arguments])
    return code, out.getvalue() + err.getvalue()


def assert_passes(*arguments):
    code, text = run(*arguments)
    assert code == guard_ring.PASS, text
    assert text.startswith("guard_ring: PASS") and text.count("\n") == 1, text


def assert_fails(*arguments, code=guard_ring.FAIL):
    result, text = run(*arguments)
    assert result == code, text
    assert "PASS" not in text
    return text


def gaps(text):
    return [(float(width), axis, float(x), float(y)) for width, axis, x, y in GAP.findall(text)]


def test_closed_ring_passes(tmp_path):
    assert_passes(cases.closed_ring(tmp_path / "closed.gds"))


@pytest.mark.parametrize("side", sorted(cases.GAPS))
def test_open_ring_reports_the_gap(tmp_path, side):
    text = assert_fails(cases.open_ring(tmp_path / "open.gds", side))
    assert "P+ ring is open" in text and "Metal1 only" not in text
    [(width, axis, x, y)] = gaps(text)
    drawn_width, drawn_axis, drawn_x, drawn_y = cases.GAPS[side]
    assert axis == drawn_axis
    assert width == pytest.approx(drawn_width, abs=0.005)
    assert (x, y) == pytest.approx((drawn_x, drawn_y), abs=0.01)


def test_gap_at_a_corner_is_found(tmp_path):
    text = assert_fails(cases.corner_gap_ring(tmp_path / "corner.gds"))
    [x0, y0, x1, y1] = map(float, GAP_BOX.search(text).groups())
    corner_x = cases.RING_HALF_WIDTH - cases.RING_WIDTH
    corner_y = cases.RING_HALF_HEIGHT - cases.RING_WIDTH
    assert (x0 + x1) / 2 == pytest.approx(corner_x - 0.05, abs=0.02)
    assert (y0 + y1) / 2 == pytest.approx(corner_y - 0.05, abs=0.02)


def test_ring_closed_in_metal1_only_fails(tmp_path):
    text = assert_fails(cases.metal_only_ring(tmp_path / "metal_only.gds"))
    assert "P+ ring is open" in text and "closed in Metal1 only" in text
    assert gaps(text) == [pytest.approx(cases.GAPS["top"], abs=0.005)]


def test_open_metal1_reports_the_gap(tmp_path):
    text = assert_fails(cases.open_metal_ring(tmp_path / "open_metal.gds"))
    assert "Metal1 over the P+ ring is open" in text
    _, axis, x, y = cases.GAPS["right"]
    assert gaps(text) == [(pytest.approx(0.2, abs=0.005), axis, pytest.approx(x, abs=0.01), pytest.approx(y, abs=0.01))]


def test_ring_not_tied_to_vss_fails(tmp_path):
    path = cases.untied_ring(tmp_path / "untied.gds")
    assert "ring Metal1 is on gnd, not vss" in assert_fails(path)
    assert_passes(path, "--net", "gnd")


def test_label_on_metal2_ties_the_ring(tmp_path):
    assert_passes(cases.metal2_label_ring(tmp_path / "metal2_label.gds"))


def test_missing_ring_fails(tmp_path):
    text = assert_fails(cases.missing_ring(tmp_path / "bare.gds"))
    assert "no P+ ring" in text


@pytest.mark.parametrize("ringed_first", [True, False], ids=["ringed_first", "bare_first"])
def test_one_of_two_pairs_without_ring_fails(tmp_path, ringed_first):
    text = assert_fails(cases.two_pairs(tmp_path / "two_pairs.gds", ringed_first))
    assert "4 of 8 NMOS gates" in text and "P+ ring around them" in text
    [x0, _, x1, _] = map(float, GATES.search(text).groups())
    bare = 20.0 if ringed_first else 0.0
    assert x0 < bare < x1 and x1 - x0 < 2.0


@pytest.mark.parametrize("margin", [-0.02, 0.02], ids=["inside", "past"])
def test_contact_reach_limit(tmp_path, margin):
    reach = guard_ring.CONTACT_REACH_UM + margin
    _, drawn = cases.clear_stretch(reach)
    assert (drawn < guard_ring.CONTACT_REACH_UM) == (margin < 0)
    path = cases.contact_reach(tmp_path / "contacts.gds", reach)
    if margin < 0:
        assert_passes(path)
    else:
        assert "too few contacts" in assert_fails(path)


def test_missing_gds_fails(tmp_path):
    text = assert_fails(tmp_path / "absent.gds", code=guard_ring.ERROR)
    assert "no such file" in text


@pytest.mark.parametrize("damage", ["truncated", "noise"])
def test_garbled_gds_fails(tmp_path, damage):
    whole = cases.closed_ring(tmp_path / "whole.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[: len(whole) // 2] if damage == "truncated" else bytes(range(256)) * 8)
    text = assert_fails(garbled, code=guard_ring.ERROR)
    assert "not a readable GDS" in text


def test_cell_without_gates_fails(tmp_path):
    text = assert_fails(cases.no_gates(tmp_path / "no_gates.gds"), code=guard_ring.ERROR)
    assert "no NMOS gates" in text


def test_unknown_cell_fails(tmp_path):
    path = cases.closed_ring(tmp_path / "closed.gds")
    assert "no cell nocell" in assert_fails(path, "--cell", "nocell", code=guard_ring.ERROR)


def test_several_top_cells_need_a_cell(tmp_path):
    path = cases.two_top_cells(tmp_path / "two_tops.gds")
    assert "2 top cells" in assert_fails(path, code=guard_ring.ERROR)
    assert_passes(path, "--cell", "first")
    assert "no P+ ring" in assert_fails(path, "--cell", "second")


def test_pair_cell_selects_the_gates(tmp_path):
    path = cases.block_with_pair(tmp_path / "block.gds")
    assert_passes(path, "--cell", "block", "--pair-cell", "pair")
    assert "4 of 8 NMOS gates" in assert_fails(path, "--cell", "block")
    text = assert_fails(path, "--cell", "block", "--pair-cell", "unplaced", code=guard_ring.ERROR)
    assert "places no instance of unplaced" in text
    assert "no cell nocell" in assert_fails(path, "--cell", "block", "--pair-cell", "nocell", code=guard_ring.ERROR)


def test_command_line(tmp_path):
    path = cases.closed_ring(tmp_path / "closed.gds")
    result = subprocess.run([sys.executable, CHECK, path], capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.startswith("guard_ring: PASS"), result.stderr
    result = subprocess.run([sys.executable, CHECK, tmp_path / "absent.gds"], capture_output=True, text=True)
    assert result.returncode == 2 and "no such file" in result.stderr


def test_built_cell_passes():
    assert BUILT.is_file(), "build/gds/tank2g4_negm.gds is not built, run make build first"
    assert_passes(BUILT)


def test_built_core_passes_on_the_negative_gm_pair():
    core = BUILT.with_name("tank2g4_core.gds")
    assert core.is_file(), "build/gds/tank2g4_core.gds is not built, run make build first"
    assert_passes(core, "--pair-cell", "tank2g4_negm")


def test_fresh_build_passes(tmp_path):
    design = spec.load(ROOT / "specs" / "tank2g4.toml")
    render.render(design, tmp_path)
    script = tmp_path / "layout" / f"{design.negm.cell}.tcl"
    gds = layout.run_magic(script, tmp_path, design.negm.cell, tmp_path / "magic.log")
    assert_passes(gds)


@pytest.mark.parametrize("longer", ["bottom", "top"])
def test_contact_report_names_the_longer_stretch(tmp_path, longer):
    reaches = {"bottom": 1.2, "top": 1.2, longer: 1.5}
    text = assert_fails(cases.two_contact_stretches(tmp_path / "contacts.gds", reaches["bottom"], reaches["top"]))
    [(x, y)] = re.findall(r"in 2 places, the largest around \((-?[0-9.]+), (-?[0-9.]+)\) um", text)
    side_y = cases.RING_HALF_HEIGHT - cases.RING_WIDTH / 2
    assert float(y) == pytest.approx(side_y if longer == "top" else -side_y, abs=0.3)


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("inner_label, outer_label", [("vss", "gnd"), ("gnd", "vss")])
def test_either_of_nested_rings_on_vss_guards(tmp_path, inner_label, outer_label, inner_first):
    assert_passes(cases.nested_rings(tmp_path / "nested.gds", inner_label, outer_label, inner_first))


@pytest.mark.parametrize("inner_first", [True, False])
def test_nested_rings_on_another_net_fail(tmp_path, inner_first):
    text = assert_fails(cases.nested_rings(tmp_path / "nested.gds", "gnd", "gnd", inner_first))
    assert re.search(r"not (on )?vss", text)
