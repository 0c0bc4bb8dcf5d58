import argparse
import math
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# metal stack as (name, drawing, via below)
METALS = (
    ("Metal1", (8, 0), None),
    ("Metal2", (10, 0), (19, 0)),
    ("Metal3", (30, 0), (29, 0)),
    ("Metal4", (50, 0), (49, 0)),
    ("Metal5", (67, 0), (66, 0)),
    ("TopMetal1", (126, 0), (125, 0)),
    ("TopMetal2", (134, 0), (133, 0)),
)
LABEL_DATATYPES = (25, 2)

# every point of a ring's P+ diffusion must lie within this distance of a contact under Metal1
CONTACT_REACH_UM = 1.0

# gap search and grouping of failing gates
SEARCH_UM = 50.0
LARGEST_GAP_UM = 10.0
GROUP_DISTANCE_UM = 5.0

PASS, FAIL, ERROR = 0, 1, 2


class CheckError(Exception):
    pass


@dataclass
class Ring:
    region: db.Region
    holes: list
    metal: db.Region = None
    metal_holes: list = None
    problems: list = field(default_factory=list)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point_text(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)}) um"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"{path}: not a readable GDS ({reason})") from None
    return layout


def pick_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell {name}")
        return cell
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), pick one with --cell")
    return tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def gate_polygons(layout, path, cell, pair_name):
    poly = region(layout, cell, GATPOLY)
    if pair_name is not None:
        pair = layout.cell(pair_name)
        if pair is None:
            raise CheckError(f"{path}: no cell {pair_name}")
        if pair.cell_index() != cell.cell_index() and pair.cell_index() not in cell.called_cells():
            raise CheckError(f"{path}: {cell.name} places no instance of {pair_name}")
        poly = db.Region()
        index = layout.find_layer(*GATPOLY)
        if index is not None:
            shapes = cell.begin_shapes_rec(index)
            shapes.unselect_all_cells()
            shapes.select_cells([pair.cell_index()])
            poly = db.Region(shapes)
    gates = (poly & region(layout, cell, ACTIV)) - region(layout, cell, PSD) - region(layout, cell, NWELL)
    return list(gates.each_merged())


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def enclosing_hole(holes, gate):
    """Smallest hole that holds the whole gate, or None."""
    box = gate.bbox()
    found = [hole for hole in holes if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)
             and db.Region(gate).not_inside(db.Region(hole)).is_empty()]
    return min(found, key=lambda hole: hole.area(), default=None)


def labelled_nets(layout, cell):
    """Metal1 of each net, and the labels that each net carries."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    below = None
    metal1 = None
    for name, drawing, via in METALS:
        metal = extractor.make_layer(layout.layer(*drawing), name)
        extractor.connect(metal)
        if via is not None:
            cut = extractor.make_layer(layout.layer(*via), f"{name}_via")
            extractor.connect(below, cut)
            extractor.connect(cut, metal)
        for datatype in LABEL_DATATYPES:
            texts = extractor.make_text_layer(layout.layer(drawing[0], datatype), f"{name}_{datatype}")
            extractor.connect(metal, texts)
        if metal1 is None:
            metal1 = metal
        below = metal
    extractor.extract_netlist()

    nets = []
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            shapes = extractor.shapes_of_net(net, metal1, True)
            if not shapes.is_empty():
                labels = set(net.name.split(",")) if net.name else set()
                nets.append((shapes, labels))
    return nets


def gap_pieces(shapes, gate, dbu):
    """Close shapes until a hole holds the gate; return the hole and the pieces that closed it."""
    def closing(radius, mode):
        closed = shapes.sized(radius, radius, mode).sized(-radius, -radius, mode).merged()
        for polygon in closed.each():
            hole = enclosing_hole(holes_of(polygon), gate)
            if hole is not None:
                return db.Region(polygon), hole
        return None

    # squares bridge a straight gap exactly but slip through a gap at a corner, where octagons are tried
    largest = int(round(LARGEST_GAP_UM / dbu / 2))
    for mode in (2, 1):
        low, high, result = 0, 1, None

        # a radius past half the hole fills the hole too, so the steps must stay fine
        while high <= largest:
            result = closing(high, mode)
            if result is not None:
                break
            low, high = high, max(high + 1, int(high * 1.25))
        if result is None:
            continue

        # smallest radius that closes the ring, to avoid filling unrelated notches
        while high - low > 1:
            middle = (low + high) // 2
            attempt = closing(middle, mode)
            if attempt is None:
                low = middle
            else:
                high, result = middle, attempt
        closed, hole = result

        pieces = []
        for piece in (closed - shapes).each_merged():
            opened = (closed - db.Region(piece)).merged()
            if not any(enclosing_hole(holes_of(polygon), gate) for polygon in opened.each()):
                pieces.append(piece)
        return hole, pieces
    return None


def describe_gap(piece, shapes, dbu):
    box = piece.bbox()

    def touches(x0, y0, x1, y1):
        return not (shapes & db.Region(db.Box(x0, y0, x1, y1))).is_empty()

    across_x = (touches(box.left - 1, box.bottom, box.left, box.top)
                and touches(box.right, box.bottom, box.right + 1, box.top))
    across_y = (touches(box.left, box.bottom - 1, box.right, box.bottom)
                and touches(box.left, box.top, box.right, box.top + 1))
    centre = box.center()
    if across_x and not across_y:
        return f"gap {um(box.width(), dbu)} um along x at {point_text(centre.x, centre.y, dbu)}"
    if across_y and not across_x:
        return f"gap {um(box.height(), dbu)} um along y at {point_text(centre.x, centre.y, dbu)}"
    return f"gap in {box_text(box, dbu)}"


def disc(radius):
    # the disc is a 128-gon inside the circle, so the reach is short by at most 0.0003 of the radius
    count = 128
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * n / count)),
                                round(radius * math.sin(2 * math.pi * n / count))) for n in range(count)])


def contact_problem(ring, contacts, dbu):
    reach = int(round(CONTACT_REACH_UM / dbu))
    placed = contacts & ring.region

    # a square inside the disc settles most of the ring first, and only the contacts near the rest are
    # summed with the disc, because that sum is slow on a long ring
    far = ring.region - placed.sized(int(reach / math.sqrt(2)))
    if far.is_empty():
        return None
    near = placed.interacting(far.sized(reach))
    far -= near.minkowski_sum(disc(reach))
    if far.is_empty():
        return None
    pieces = list(far.each_merged())
    centre = max(pieces, key=lambda piece: piece.area()).bbox().center()
    places = "1 place" if len(pieces) == 1 else f"{len(pieces)} places"
    return (f"too few contacts: the P+ ring lies farther than {CONTACT_REACH_UM} um from a contact "
            f"under Metal1 in {places}, the largest around {point_text(centre.x, centre.y, dbu)}")


def tie_problem(ring, nets, net_name):
    labels = set()
    for shapes, net_labels in nets:
        if (shapes & ring.metal).is_empty():
            continue
        if net_name in net_labels:
            return None
        labels |= net_labels
    if not any(net_name in net_labels for _, net_labels in nets):
        return f"ring Metal1 is not on {net_name}, and no label {net_name} sits on metal in the cell"
    if labels:
        return f"ring Metal1 is on {', '.join(sorted(labels))}, not {net_name}"
    return f"ring Metal1 is on a net without a label, not {net_name}"


def group_by_distance(gates, dbu):
    distance = int(round(GROUP_DISTANCE_UM / dbu / 2))
    groups = []
    for area in db.Region(gates).sized(distance).each_merged():
        groups.append([gate for gate in gates if not db.Region(area).interacting(db.Region(gate)).is_empty()])
    return groups


def gates_box(gates):
    box = db.Box()
    for gate in gates:
        box += gate.bbox()
    return box


def check(layout, cell, gates, net_name):
    dbu = layout.dbu
    layout.flatten(cell.cell_index(), -1, False)

    diffusion = (region(layout, cell, ACTIV) & region(layout, cell, PSD)) - region(layout, cell, NWELL)
    diffusion.merge()
    metal1 = region(layout, cell, METALS[0][1])
    contacts = region(layout, cell, CONT) & metal1
    rings = [Ring(db.Region(polygon), holes_of(polygon)) for polygon in diffusion.each() if polygon.holes()]
    nets = None

    # candidate rings of each gate, innermost first
    failing = {}
    unringed = []
    for gate in gates:
        candidates = []
        for ring in rings:
            hole = enclosing_hole(ring.holes, gate)
            if hole is not None:
                candidates.append((hole.area(), ring))
        candidates.sort(key=lambda candidate: candidate[0])
        if not candidates:
            unringed.append(gate)
            continue

        guarded = False
        for _, ring in candidates:
            if ring.metal is None:
                ring.metal = (metal1 & ring.region).merged()
                ring.metal_holes = [hole for polygon in ring.metal.each() for hole in holes_of(polygon)]
                problem = contact_problem(ring, contacts, dbu)
                if problem:
                    ring.problems.append(problem)
                if ring.metal.is_empty():
                    ring.problems.append("no Metal1 over the P+ ring")
                else:
                    if nets is None:
                        nets = labelled_nets(layout, cell)
                    problem = tie_problem(ring, nets, net_name)
                    if problem:
                        ring.problems.append(problem)
            if not ring.problems and enclosing_hole(ring.metal_holes, gate) is not None:
                guarded = True
                break
        if not guarded:
            failing.setdefault(id(candidates[0][1]), (candidates[0][1], []))[1].append(gate)

    findings = []

    # rings that hold gates but fail
    for ring, members in failing.values():
        problems = list(ring.problems)
        open_gates = [gate for gate in members if enclosing_hole(ring.metal_holes, gate) is None]
        if open_gates and not ring.metal.is_empty():
            found = gap_pieces(ring.metal, open_gates[0], dbu)
            if found is None or not found[1]:
                problems.append("Metal1 over the P+ ring is open")
            else:
                gaps = ", ".join(describe_gap(piece, ring.metal, dbu) for piece in found[1])
                problems.append(f"Metal1 over the P+ ring is open, {gaps}")
        findings.append((members, problems))

    # gates without a closed ring, grouped by the gap that would close one
    search = int(round(SEARCH_UM / dbu))
    for group in group_by_distance(unringed, dbu) if unringed else []:
        while group:
            gate = group[0]
            nearby = diffusion.interacting(db.Region(gate.bbox().enlarged(search, search)))
            if nearby.is_empty():
                findings.append((group, ["no P+ ring around them"]))
                break
            found = gap_pieces(nearby, gate, dbu)
            if found is None or not found[1]:
                findings.append((group, ["no closed P+ ring around them, and no gap in the P+ diffusion nearby"
                                         f" of up to {LARGEST_GAP_UM} um would close one"]))
                break
            hole, pieces = found
            members = [other for other in group if other == gate or enclosing_hole([hole], other) is not None]
            group = [other for other in group if other not in members]
            texts = []
            for piece in pieces:
                text = describe_gap(piece, nearby, dbu)
                if (db.Region(piece) - metal1).is_empty():
                    text += " (closed in Metal1 only)"
                texts.append(text)
            findings.append((members, [f"P+ ring is open, {', '.join(texts)}"]))

    lines = []
    count = 0
    for members, problems in findings:
        count += len(members)
        where = f"{len(members)} gates in {box_text(gates_box(members), dbu)}"
        for problem in problems:
            lines.append(f"  {where}: {problem}")
    return count, lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="guard_ring.py",
        description="Check that the NMOS gates of a cell sit inside a closed P+ guard ring tied to a net.")
    parser.add_argument("gds", type=Path, help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--pair-cell", help="take the gates only from instances of this cell")
    parser.add_argument("--net", default="vss", help="net the ring must be tied to (default: vss)")
    args = parser.parse_args(argv)

    try:
        layout = load(args.gds)
        cell = pick_cell(layout, args.gds, args.cell)
        gates = gate_polygons(layout, args.gds, cell, args.pair_cell)
        if not gates:
            source = f"instances of {args.pair_cell} in {cell.name}" if args.pair_cell else cell.name
            raise CheckError(f"{args.gds}: no NMOS gates in {source}")
        count, lines = check(layout, cell, gates, args.net)
    except CheckError as error:
        print(f"guard_ring: ERROR {error}", file=sys.stderr)
        return ERROR
    except Exception:
        traceback.print_exc()
        print(f"guard_ring: ERROR {args.gds}: the check crashed", file=sys.stderr)
        return ERROR

    if count:
        print(f"guard_ring: FAIL {cell.name}: {count} of {len(gates)} NMOS gates lack a closed P+ ring "
              f"on {args.net}", file=sys.stderr)
        for line in lines:
            print(line, file=sys.stderr)
        return FAIL
    print(f"guard_ring: PASS {cell.name}: {len(gates)} NMOS gates inside a closed P+ ring on {args.net}")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
