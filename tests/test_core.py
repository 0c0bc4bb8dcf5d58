from pathlib import Path

import pytest

from slotank import ngspice, render, spec as specs

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tank2g4.toml"

MIRRORS = ["xm1", "xm2", "xm3"] + [f"xml{bit}" for bit in range(8)]


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    out = tmp_path_factory.mktemp("render")
    spec = specs.load(SPEC)
    render.render(spec, out)
    return spec, out / "cells"


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_tails_hold_the_sizing_and_mirrors_saturate(design, rendered, cases, tmp_path, name):
    spec, cells = rendered
    corner = next(corner for corner in design.corners if corner.name == name)
    vdd = corner.vdd
    sizes = design.sizes
    deck = cases.get_template("core_op.sp.j2").render(
        corner=corner, vdd=vdd, reference=design.reference(corner), vcm=design.vcm(corner, vdd)[0],
        resistance=design.spiral.dc_resistance(corner.metal), inductance=design.spiral.series_inductance(),
        fbits=sizes.bank_bits, qbits=sizes.bits, mirrors=MIRRORS, cell="tank2g4_core",
        negm=cells / "tank2g4_negm.spice", core=cells / "tank2g4_core.spice",
    )
    names = ["input_tail", "negm_tail"] + [f"margin_{mirror}" for mirror in MIRRORS]
    found = ngspice.figures(ngspice.run(deck, tmp_path, kit=True), names, tmp_path)

    _, input_tail, _ = design.input_bias(corner, vdd)
    negm_tail = design.code_current(corner, sizes.top_code, vdd)
    print(
        f"{name}: input tail {found['input_tail'] * 1e3:.4f} mA against {input_tail * 1e3:.4f} mA, "
        f"negative-gm tail {found['negm_tail'] * 1e3:.4f} mA against {negm_tail * 1e3:.4f} mA, "
        f"least saturation margin {min(found[f'margin_{mirror}'] for mirror in MIRRORS):.3f} V"
    )
    assert found["input_tail"] == pytest.approx(input_tail, rel=0.10)
    assert found["negm_tail"] == pytest.approx(negm_tail, rel=0.10)
    for mirror in MIRRORS:
        assert found[f"margin_{mirror}"] > 0, f"{mirror} is out of saturation at {name}"
