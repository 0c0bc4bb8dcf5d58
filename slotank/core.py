import math
from dataclasses import dataclass

from slotank.gmid import FINGER_WIDTH
from slotank.spec import PairSizes

# kit values of cap_cmim at 27 C and the Magic generator's largest plate
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_SIDE_MAX = 30.0
CMIM_SIDE_MIN = 2.0

# kit values of rppd at 27 C, from its model card: sheet and end resistance in ohm um
RPPD_SHEET = 260.0
RPPD_END = 35.0
RPPD_LENGTH_MIN = 0.5

GRID = 0.01

# the input pair is drawn in two mirrored rows of ABBA units of two fingers
INPUT_FINGERS_PER_UNIT = 2
INPUT_ROWS = 2


class CoreError(ValueError):
    pass


def _grid(value):
    return round(round(value / GRID) * GRID, 2)


def cmim_capacitance(width_um, length_um):
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def cmim_side(capacitance):
    """Side of a square cap_cmim plate of that capacitance, on the grid."""
    edge = 4 * CMIM_PERIMETER
    return _grid((-edge + math.sqrt(edge**2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA))


@dataclass(frozen=True)
class Capacitor:
    """Equal square cap_cmim plates in parallel."""

    side_um: float
    count: int

    @property
    def capacitance(self):
        return self.count * cmim_capacitance(self.side_um, self.side_um)


def capacitor(capacitance, where):
    """The fewest square plates within the generator's largest side that make a capacitance."""
    if not capacitance > 0:
        raise CoreError(f"{where}: capacitance must be positive, not {capacitance!r}")
    count = math.ceil(capacitance / cmim_capacitance(CMIM_SIDE_MAX, CMIM_SIDE_MAX))
    side = cmim_side(capacitance / count)
    if side < CMIM_SIDE_MIN:
        raise CoreError(f"{where}: {capacitance * 1e15:.3g} fF needs a plate under {CMIM_SIDE_MIN:g} um")
    return Capacitor(side, count)


@dataclass(frozen=True)
class Resistor:
    """A straight rppd bar."""

    width_um: float
    length_um: float

    @property
    def resistance(self):
        return RPPD_SHEET * self.length_um / self.width_um + 2 * RPPD_END / self.width_um


def resistor(resistance, width_um, where):
    if not resistance > 0:
        raise CoreError(f"{where}: resistance must be positive, not {resistance!r}")
    length = _grid((resistance - 2 * RPPD_END / width_um) * width_um / RPPD_SHEET)
    if length < RPPD_LENGTH_MIN:
        raise CoreError(f"{where}: {resistance:g} ohm needs an rppd bar shorter than {RPPD_LENGTH_MIN:g} um at w {width_um:g} um")
    return Resistor(width_um, length)


@dataclass(frozen=True)
class Bias:
    cell: str
    device: str
    finger_width_um: float
    mirror_length_um: float
    switch_length_um: float
    reference_fingers: int
    input_tail_fingers: int
    base_fingers: int
    leg_fingers: tuple
    switch_fingers: tuple

    @property
    def bits(self):
        return len(self.leg_fingers)


@dataclass(frozen=True)
class Network:
    cell: str
    device: str
    finger_width_um: float
    ccor: Capacitor
    rcor: Resistor
    vcm_top: Resistor
    vcm_bottom: Resistor
    replica_fingers: int
    replica_length_um: float


@dataclass(frozen=True)
class Bank:
    cell: str
    device: str
    finger_width_um: float
    bits: int
    unit: Capacitor
    switch_fingers: int
    switch_length_um: float
    bias: Resistor
    fixed: Capacitor

    def units(self, bit):
        return 2**bit


@dataclass(frozen=True)
class Core:
    cell: str
    input: PairSizes
    bias: Bias
    network: Network
    bank: Bank


SUBCELLS = ("input", "bias", "network", "bank")


def cells(block):
    """Subcells of the core in the order they are laid out, the core last."""
    return [f"{block}_{name}" for name in SUBCELLS] + [f"{block}_core"]


# widths of the rppd bars, um
RCOR_WIDTH = 2.0
VCM_WIDTH = 1.0
BANK_BIAS_WIDTH = 0.5


def geometry(sizes, block, device, switch_length_um):
    """Drawn geometry of every device of the core, from the sized view."""
    quad = 2 * INPUT_ROWS * INPUT_FINGERS_PER_UNIT
    if sizes.input_fingers % quad:
        raise CoreError(
            f"the input pair's {sizes.input_fingers} fingers do not fill {INPUT_ROWS} rows of ABBA units of {INPUT_FINGERS_PER_UNIT}"
        )
    return Core(
        cell=f"{block}_core",
        input=PairSizes(
            f"{block}_input", device, sizes.input_fingers, FINGER_WIDTH, sizes.input_length, INPUT_FINGERS_PER_UNIT, INPUT_ROWS
        ),
        bias=Bias(
            cell=f"{block}_bias", device=device, finger_width_um=FINGER_WIDTH,
            mirror_length_um=sizes.mirror_length, switch_length_um=switch_length_um,
            reference_fingers=sizes.reference_fingers, input_tail_fingers=sizes.input_tail_fingers,
            base_fingers=sizes.base_fingers, leg_fingers=tuple(sizes.leg_fingers()),
            switch_fingers=tuple(sizes.switch_fingers()),
        ),
        network=Network(
            cell=f"{block}_network", device=device, finger_width_um=FINGER_WIDTH,
            ccor=capacitor(sizes.ccor, "Ccor"),
            rcor=resistor(sizes.rcor, RCOR_WIDTH, "Rcor"),
            vcm_top=resistor(sizes.vcm_top, VCM_WIDTH, "common-mode resistor to vdd"),
            vcm_bottom=resistor(sizes.vcm_bottom, VCM_WIDTH, "common-mode resistor to vss"),
            replica_fingers=sizes.replica_fingers, replica_length_um=sizes.input_length,
        ),
        bank=Bank(
            cell=f"{block}_bank", device=device, finger_width_um=FINGER_WIDTH, bits=sizes.bank_bits,
            unit=Capacitor(sizes.bank_unit_um, 1), switch_fingers=sizes.bank_switch_fingers,
            switch_length_um=switch_length_um,
            bias=resistor(sizes.bank_bias_ohm, BANK_BIAS_WIDTH, "bank bias resistor"),
            fixed=capacitor(sizes.bank_fixed / 2, "half of the fixed capacitor"),
        ),
    )
