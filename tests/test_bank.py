import math
from dataclasses import replace
from pathlib import Path

import pytest

from slotank import bank, cli, core, ngspice, render, sizing, spec as specs



ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tank2g4.toml"
LIMITS = ROOT / "signoff" / "tank2g4.limits.toml"


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise AssertionError(f"no corner named {name} in the limits file")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("render")
    render.render(specs.load(SPEC), out)
    return out / "cells" / "tank2g4_core.spice"


@pytest.fixture(scope="module")
def tune(design):
    return design.tune_rows()


class SmallerBank(sizing.Design):
    """The design with every plate and the fixed capacitor 10 % smaller."""

    def bank_unit(self, corner):
        unit = super().bank_unit(corner)
        return replace(unit, plate=0.9 * unit.plate, fixed=0.9 * unit.fixed)


def smaller(design, corners):
    return SmallerBank(design.plan, design.sizes, corners, design.spiral, design.block, design.run_folder)


# the bank alone against an .ac of its netlist


@pytest.mark.parametrize("code", [0, bank.CODES - 1])
def test_bank_ac_holds_the_model(design, netlist, cases, tmp_path, code):
    # the schematic has no layout wiring, so the model is taken without its allowance
    typical = corner_named(design.corners, "tt")
    unwired = replace(design.plan, switch_node_capacitance=0.0)
    schematic = sizing.Design(unwired, design.sizes, design.corners, design.spiral, design.block, design.run_folder)
    deck = cases.get_template("bank_alone.sp.j2").render(
        corner=typical, code=code, bits=bank.BITS, vdd=typical.vdd, netlist=netlist,
        cell="tank2g4_bank", frequency=design.plan.f0,
    )
    folder = tmp_path / f"code-{code}"
    found = ngspice.figures(ngspice.run(deck, folder, kit=True), ["conductance", "capacitance"], folder)
    model = bank.admittance(schematic.bank_unit(typical), code, design.omega)
    capacitance = model.imag / design.omega
    print(
        f"fcode {code}: C {found['capacitance'] * 1e12:.4f} pF in ngspice, {capacitance * 1e12:.4f} pF in the model; "
        f"G {found['conductance'] * 1e3:.4f} mS in ngspice, {model.real * 1e3:.4f} mS in the model"
    )
    assert found["capacitance"] == pytest.approx(capacitance, rel=0.03)
    assert found["conductance"] == pytest.approx(model.real, rel=0.2)


def test_top_code_holds_the_plan_q(design):
    typical = corner_named(design.corners, "tt")
    top = bank.admittance(design.bank_unit(typical), bank.CODES - 1, design.omega, fixed=False)
    assert top.imag / top.real >= design.plan.bank_q


# the tune span


def test_span_brackets_the_tune_rows_at_every_corner(design, tune):
    low_max, high_min = bank.tune_bounds(LIMITS)
    for row in tune:
        print(f"{row['corner']:<9}{row['lscale']:>6g}  fcode 31 {row['fmin'] / 1e9:.4f} GHz  fcode 0 {row['fmax'] / 1e9:.4f} GHz")
    assert {(row["corner"], row["lscale"]) for row in tune} >= {
        (corner.name, lscale) for corner in design.corners for lscale in (0.95, 1.05)
    }
    assert bank.bracket_misses(tune, low_max, high_min) == []


@pytest.mark.parametrize("backwards", [False, True], ids=["file order", "reversed"])
def test_smaller_bank_misses_and_names_the_corner(design, backwards):
    corners = design.corners[::-1] if backwards else design.corners
    rows = smaller(design, corners).tune_rows()
    misses = bank.bracket_misses(rows, *bank.tune_bounds(LIMITS))
    print("\n".join(misses))
    assert misses
    assert all(miss.startswith("ff_cold at spiral_lscale") and "fcode 31" in miss for miss in misses)
    assert any(miss.startswith("ff_cold at spiral_lscale 0.95") for miss in misses)


def test_resonance_by_hand(design):
    # with the spiral's L and every capacitance, the wiring allowance among them, w0^2 L C = 1
    typical = corner_named(design.corners, "tt")
    unit = design.bank_unit(typical)
    current = design.code_current(typical, 0)
    devices = design.device_capacitance(typical, current) + design.plan.wiring_capacitance
    frequency = design.tune_frequency(typical, 0, 1.0)
    omega = 2 * math.pi * frequency
    inductance = design.spiral.inductance(frequency, typical.metal)
    total = bank.admittance(unit, 0, omega).imag / omega + devices
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * total)), rel=0.01)


# the bounds and the check on stored rows

ROWS = [
    {"corner": "tt", "lscale": 0.95, "fmin": 2.20e9, "fmax": 2.80e9},
    {"corner": "ss_hot", "lscale": 1.05, "fmin": 2.10e9, "fmax": 2.55e9},
    {"corner": "ff_cold", "lscale": 0.95, "fmin": 2.25e9, "fmax": 2.90e9},
]


@pytest.mark.parametrize("backwards", [False, True], ids=["given order", "reversed"])
def test_rows_just_past_each_bound_miss(backwards):
    rows = [dict(row) for row in ROWS]
    rows[2]["fmin"] = 2.30e9 + 1.0
    rows[1]["fmax"] = 2.50e9 - 1.0
    rows = rows[::-1] if backwards else rows
    misses = bank.bracket_misses(rows, 2.30e9, 2.50e9)
    assert sorted(miss.split(":")[0] for miss in misses) == ["ff_cold at spiral_lscale 0.95", "ss_hot at spiral_lscale 1.05"]

    rows = [dict(row) for row in ROWS]
    rows[2]["fmin"] = 2.30e9
    rows[1]["fmax"] = 2.50e9
    assert bank.bracket_misses(rows, 2.30e9, 2.50e9) == []


def test_unread_figure_misses():
    rows = [dict(ROWS[0], fmin=math.nan)]
    assert len(bank.bracket_misses(rows, 2.30e9, 2.50e9)) == 1
    with pytest.raises(KeyError):
        bank.bracket_misses([{"corner": "tt", "lscale": 1.0, "fmin": 2.2e9}], 2.30e9, 2.50e9)


def test_bounds_come_from_the_limits_file():
    assert bank.tune_bounds(LIMITS) == (pytest.approx(2.30e9), pytest.approx(2.50e9))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace('figure = "tune.fmin_ghz"', 'figure = "tune.low_ghz"'), "one \\[\\[spec\\]\\] row on tune.fmin_ghz"),
        (lambda text: text.replace("max = 2.30", 'max = "2.30"'), "tune.fmin_ghz with a max"),
    ],
    ids=["missing row", "garbled bound"],
)
def test_bad_bounds_are_refused(tmp_path, change, message):
    path = tmp_path / "tank2g4.limits.toml"
    path.write_text(change(LIMITS.read_text()))
    with pytest.raises(bank.BankError, match=message):
        bank.tune_bounds(path)


# bad inputs


def test_range_no_code_count_reaches_is_refused(design):
    plan = replace(design.plan, bank_high=6.5e9)
    with pytest.raises(bank.BankError, match="no bank of 32 codes reaches 6.5 GHz at code 0"):
        sizing._fixed(plan, design.sizes, design.corners, design.spiral, design.block, design.run_folder)


def test_q_no_switch_reaches_is_refused(design, monkeypatch, tmp_path):
    monkeypatch.setattr(bank, "SWITCH_FINGERS_MAX", 2)
    typical = corner_named(design.corners, "tt")
    with pytest.raises(bank.BankError, match="no switch up to 2 fingers gives the bank a Q of 40"):
        bank.choose(design.sizes.bank_c, 40, typical, typical.vdd, design.omega, tmp_path)


def test_missing_view_fails(tmp_path, capsys):
    assert cli.main(["bank", str(SPEC), "--view", str(tmp_path / "tank2g4_sizes.toml")]) == 1
    assert "tank2g4_sizes.toml: no such file; run slotank size first" in capsys.readouterr().err


def test_garbled_view_fails(tmp_path, capsys):
    path = tmp_path / "tank2g4_sizes.toml"
    path.write_text((ROOT / "cells" / "tank2g4_sizes.toml").read_text().replace("[bank]", "[bank"))
    assert cli.main(["bank", str(SPEC), "--view", str(path)]) == 1
    assert f"{path}: " in capsys.readouterr().err


def test_failed_characterisation_is_refused(design, tmp_path):
    typical = corner_named(design.corners, "tt")
    broken = replace(typical, process="nokit")
    bias = core.resistor(bank.BIAS_OHM, core.BANK_BIAS_WIDTH, "bias")
    with pytest.raises(bank.BankError, match="ngspice"):
        bank.characterise(broken, 1.2, 9, 7.39, bias, core.Capacitor(10.0, 1), tmp_path)
