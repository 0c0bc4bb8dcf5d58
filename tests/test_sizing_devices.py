from dataclasses import dataclass

import pytest

from slotank import ngspice, sizing


@dataclass
class Device:
    name: str
    fingers: int
    length: float
    gate: float
    drain: float
    source: float
    lookup: dict

    @property
    def width(self):
        return self.fingers * sizing.FINGER_WIDTH


def sized_devices(design, corner):
    """Every sized transistor at the bias the sizing found for it, with its lookup."""
    sizes = design.sizes
    table = corner.table
    vdd = corner.vdd
    devices = []

    def add(name, fingers, length, gate, drain, source):
        width = fingers * sizing.FINGER_WIDTH
        lookup = table.device(length, width, gate - source, drain - source, source)
        devices.append(Device(name, fingers, length, gate, drain, source, lookup))

    vcm, _ = design.vcm(corner, vdd)
    tail, _, _ = design.input_bias(corner, vdd)
    add("input", sizes.input_fingers, sizes.input_length, vcm, vdd, tail)

    current, _, _ = design.need(corner, 1.0, design.plan.wiring)
    source, _ = design.negm_bias(corner, current, vdd)
    add("negm", sizes.negm_fingers, sizes.negm_length, vdd, vdd, source)

    gate = design.mirror_gate(corner)
    add("reference", sizes.reference_fingers, sizes.mirror_length, gate, gate, 0.0)
    add("tail", sizes.input_tail_fingers, sizes.mirror_length, gate, tail, 0.0)
    add("base", sizes.base_fingers, sizes.mirror_length, gate, source, 0.0)

    # the largest leg and its switch at the trimmed tail node
    fingers = sizes.leg_fingers()[-1]
    switch = sizes.switch_fingers()[-1]
    _, node = sizing.leg_point(table, sizes, fingers, switch, gate, source, vdd)
    add("leg", fingers, sizes.mirror_length, gate, node, 0.0)
    add("switch", switch, sizing.SWITCH_LENGTH, vdd, source, node)
    return devices


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_lookup_of_every_sized_device_matches_its_operating_point(design, cases, tmp_path, name):
    corner = next(item for item in design.corners if item.name == name)
    devices = sized_devices(design, corner)
    deck = cases.get_template("sized_devices.sp.j2").render(corner=corner, devices=devices)
    output = ngspice.run(deck, tmp_path / name, kit=True)
    names = [f"{kind}_{device.name}" for device in devices for kind in ("ids", "gm")]
    found = ngspice.figures(output, names, tmp_path / name)
    for device in devices:
        print(
            f"{name} {device.name}: ids {found['ids_' + device.name] * 1e6:.4g} uA against {device.lookup['ids'] * 1e6:.4g}, "
            f"gm {found['gm_' + device.name] * 1e3:.4g} mS against {device.lookup['gm'] * 1e3:.4g}"
        )
        assert device.lookup["ids"] == pytest.approx(found["ids_" + device.name], rel=0.02), device.name
        assert device.lookup["gm"] == pytest.approx(found["gm_" + device.name], rel=0.02), device.name
