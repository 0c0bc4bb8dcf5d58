import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from slotank import core, ngspice, render

BITS = 5
CODES = 2**BITS

# the bias resistors sit in parallel with a switch node of a few femtofarads each, so they are
# made large enough that their loss stays a small part of the bank's at every code
BIAS_OHM = 40e3

# switch sizes tried, in fingers of 2 um, and the frequency window of the resonance search
SWITCH_FINGERS_MAX = 64
WINDOW = (0.5, 2.0)

QUANTITIES = ("gds", "cgd", "cbd", "cgdol", "cjd", "cgs", "cbs", "cgsol", "cjs")


class BankError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """Small-signal values of one unit's switch and its plates at one corner and switch level."""

    conductance: float
    drain: float
    source: float


@dataclass(frozen=True)
class Characterised:
    """One corner's unit: the switch on and off, the plate, the bias resistor and the fixed capacitor."""

    on: Unit
    off: Unit
    plate: float
    bias: float
    fixed: float


_characterised = {}


def characterise(corner, vdd, switch_fingers, plate_um, bias, fixed, folder, block="tank2g4",
                 device="sg13_lv_nmos", switch_length_um=0.13):
    """The unit's values at a corner, from an .op of its devices with the kit's corner libraries."""
    key = (corner.name, corner.process, corner.capacitor, corner.resistor, corner.temperature, vdd, switch_fingers,
           plate_um, bias, fixed, device, switch_length_um)
    if key not in _characterised:
        _characterised[key] = _characterise(corner, vdd, switch_fingers, plate_um, bias, fixed, folder, block,
                                            device, switch_length_um)
    return _characterised[key]


def _characterise(corner, vdd, switch_fingers, plate_um, bias, fixed, folder, block, device, switch_length_um):
    text = render.environment().get_template("bank_unit.sp.j2").render(
        block=block, corner=corner, vdd=vdd, device=device, switch_fingers=switch_fingers,
        finger_width_um=core.FINGER_WIDTH, switch_length_um=switch_length_um, bias=bias,
        plate_um=plate_um, fixed=fixed, quantities=QUANTITIES,
    )
    names = ["bias_ohm", "plate_f", "fixed_f"] + [f"{state}_{name}" for state in ("on", "off") for name in QUANTITIES]
    try:
        output = ngspice.run(text, folder, kit=True)
        values = ngspice.figures(output, names, folder)
    except ngspice.SimulationError as error:
        raise BankError(str(error)) from None

    def unit(state):
        value = {name: values[f"{state}_{name}"] for name in QUANTITIES}
        return Unit(
            conductance=value["gds"],
            drain=value["cgd"] + value["cbd"] + value["cgdol"] + value["cjd"],
            source=value["cgs"] + value["cbs"] + value["cgsol"] + value["cjs"],
        )

    return Characterised(unit("on"), unit("off"), values["plate_f"], values["bias_ohm"], values["fixed_f"])


def with_wiring(unit, node):
    """The unit with the layout's wiring capacitance added on each switch node."""
    return replace(
        unit,
        on=replace(unit.on, drain=unit.on.drain + node, source=unit.on.source + node),
        off=replace(unit.off, drain=unit.off.drain + node, source=unit.off.source + node),
    )


def bit_admittance(omega, units, plate, switch, bias):
    """Differential admittance of the units of one bit, with their joined switch nodes and bias resistors."""
    cu = 1j * omega * plate * units
    drain = 1j * omega * switch.drain * units + 1 / bias
    source = 1j * omega * switch.source * units + 1 / bias
    conductance = switch.conductance * units
    matrix = np.array([[cu + drain + conductance, -conductance], [-conductance, cu + source + conductance]])
    plate_p, plate_n = np.linalg.solve(matrix, np.array([cu * 0.5, -cu * 0.5]))
    return complex(cu * (0.5 - plate_p))


def admittance(unit, code, omega, fixed=True):
    """Differential admittance of the bank at a code, with or without the fixed capacitor."""
    if not 0 <= code < CODES:
        raise BankError(f"fcode {code} lies outside 0 to {CODES - 1}")
    total = 1j * omega * unit.fixed if fixed else 0j
    for bit in range(BITS):
        switch = unit.on if code >> bit & 1 else unit.off
        total += bit_admittance(omega, 2**bit, unit.plate, switch, unit.bias)
    return total


@dataclass(frozen=True)
class Choice:
    plate_um: float
    switch_fingers: int
    quality: float


def _plate_for(switched, unit, omega):
    """Plate capacitance whose switched span, top code less code 0, equals the target."""

    def excess(plate):
        scaled = Characterised(unit.on, unit.off, plate, unit.bias, unit.fixed)
        span = (admittance(scaled, CODES - 1, omega, False) - admittance(scaled, 0, omega, False)).imag / omega
        return span - switched

    return brentq(excess, switched / CODES, 40 * switched / CODES, xtol=1e-19)


def choose(switched, quality, corner, vdd, omega, folder, block="tank2g4", node=0.0):
    """Smallest switch whose bank, with the plate that gives the switched span, has the Q asked at its top code.

    node is the layout's wiring capacitance on each switch node of a unit.
    """
    bias = core.resistor(BIAS_OHM, core.BANK_BIAS_WIDTH, "bank bias resistor")
    fixed = core.Capacitor(core.CMIM_SIDE_MIN, 1)
    for fingers in range(1, SWITCH_FINGERS_MAX + 1):
        first = with_wiring(characterise(corner, vdd, fingers, 10.0, bias, fixed, Path(folder) / f"switch-{fingers}", block), node)
        per_area = first.plate / core.cmim_capacitance(10.0, 10.0)
        plate = _plate_for(switched, first, omega)
        side = core.cmim_side(plate / per_area)
        unit = Characterised(first.on, first.off, per_area * core.cmim_capacitance(side, side), first.bias, first.fixed)
        top = admittance(unit, CODES - 1, omega, False)
        if top.imag / top.real >= quality:
            return Choice(side, fingers, top.imag / top.real)
    raise BankError(f"no switch up to {SWITCH_FINGERS_MAX} fingers gives the bank a Q of {quality:g} at its top code")


def susceptance(unit, code, device_capacitance, spiral, metal, lscale, frequency):
    """Differential susceptance of the tank: spiral, devices and the bank at a code."""
    omega = 2 * math.pi * frequency
    spiral_admittance = 1 / spiral.differential_impedance(frequency, metal, lscale)
    return (spiral_admittance + admittance(unit, code, omega)).imag + omega * device_capacitance


def resonance(unit, code, device_capacitance, spiral, metal, lscale, f0):
    """Frequency where the tank's differential susceptance crosses zero at a code."""

    def tank(frequency):
        return susceptance(unit, code, device_capacitance, spiral, metal, lscale, frequency)

    low, high = WINDOW[0] * f0, WINDOW[1] * f0
    if tank(low) > 0 or tank(high) < 0:
        raise BankError(
            f"fcode {code}: no resonance between {low / 1e9:.3g} and {high / 1e9:.3g} GHz with "
            f"{device_capacitance * 1e12:.4g} pF of devices on the tank"
        )
    return brentq(tank, low, high, xtol=1e3)


def tune_bounds(limits):
    """The specification's bounds on the tune figures: the highest fmin and the lowest fmax, in Hz."""
    from slotank import spec as specs

    rows = specs._read(Path(limits)).get("spec", [])
    bounds = {}
    for figure, key in (("tune.fmin_ghz", "max"), ("tune.fmax_ghz", "min")):
        found = [row[key] for row in rows if isinstance(row, dict) and row.get("figure") == figure and key in row]
        if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
            raise BankError(f"{limits}: needs one [[spec]] row on {figure} with a {key}")
        bounds[figure] = found[0] * 1e9
    return bounds["tune.fmin_ghz"], bounds["tune.fmax_ghz"]


def bracket_misses(rows, low_max, high_min):
    """Rows whose span does not reach below low_max at the top code and above high_min at code 0."""
    misses = []
    for row in rows:
        where = f"{row['corner']} at spiral_lscale {row['lscale']:g}"
        if not row["fmin"] <= low_max:
            misses.append(f"{where}: fcode {CODES - 1} resonates at {row['fmin'] / 1e9:.4f} GHz, above {low_max / 1e9:g} GHz")
        if not row["fmax"] >= high_min:
            misses.append(f"{where}: fcode 0 resonates at {row['fmax'] / 1e9:.4f} GHz, below {high_min / 1e9:g} GHz")
    return misses
