import math

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)

DBU = 0.001
RING_WIDTH = 0.5
CUT = 0.16
CUT_PITCH = 0.34
PSD_ENCLOSURE = 0.03

# Act.a of the kit
MINIMUM_ACTIV_WIDTH = 0.15

# ring outline around a pair at the origin, and the drawn gaps
RING_HALF_WIDTH = 3.0
RING_HALF_HEIGHT = 2.5
GAPS = {
    "top": (MINIMUM_ACTIV_WIDTH, "x", 1.3, RING_HALF_HEIGHT - RING_WIDTH / 2),
    "right": (MINIMUM_ACTIV_WIDTH, "y", RING_HALF_WIDTH - RING_WIDTH / 2, -0.7),
}


def units(value):
    return int(round(value / DBU))


def box(x0, y0, x1, y1):
    return db.Box(units(x0), units(y0), units(x1), units(y1))


class Sketch:
    def __init__(self, name="test"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def draw(self, layer, shape, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, x, y, cell=None):
        self.draw(layer, db.Text(text, db.Trans(units(x), units(y))), cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def gap_box(side, width=MINIMUM_ACTIV_WIDTH):
    _, _, x, y = GAPS[side]
    half = RING_WIDTH / 2 + 0.01
    if side == "top":
        return box(x - width / 2, y - half, x + width / 2, y + half)
    return box(x - half, y - width / 2, x + half, y + width / 2)


def pair(sketch, dx=0.0, dy=0.0, cell=None):
    """Four gate fingers across one active area, centred on (dx, dy)."""
    sketch.draw(ACTIV, box(dx - 1.0, dy - 0.5, dx + 1.0, dy + 0.5), cell)
    for finger in range(4):
        x = dx - 0.8 + finger * 0.53
        sketch.draw(GATPOLY, box(x, dy - 0.68, x + 0.13, dy + 0.68), cell)


def contact_centres(start, end):
    count = int((end - start) / CUT_PITCH + 1e-9) + 1
    return [start + n * CUT_PITCH for n in range(count)]


def contact_centres_around(start, end, clear_start, clear_end):
    """Contacts from start to end, with the edges of two of them exactly clear_start and clear_end."""
    before = contact_centres(start, clear_start - CUT / 2)
    before = [centre + (clear_start - CUT / 2 - before[-1]) for centre in before]
    after = contact_centres(clear_end + CUT / 2, end)
    return [start] + before + after + [end]


def ring(sketch, dx=0.0, dy=0.0, diffusion_gap=None, metal_gap=None, label="vss", clear_stretch=None,
         clear_top=None, grow=0.0):
    """P+ ring with contacts and Metal1 around (dx, dy).

    A gap is a db.Box cut out of the diffusion or the Metal1. clear_stretch and clear_top are the lengths
    of the bottom and top sides, starting 1.0 um left of the centre, that carry no contact. grow widens
    the ring on every side."""
    half_width, half_height = RING_HALF_WIDTH + grow, RING_HALF_HEIGHT + grow
    outer = box(dx - half_width, dy - half_height, dx + half_width, dy + half_height)
    inner = outer.enlarged(-units(RING_WIDTH), -units(RING_WIDTH))
    shape = db.Region(outer) - db.Region(inner)

    diffusion = shape - db.Region(diffusion_gap) if diffusion_gap else shape
    for polygon in diffusion.each():
        sketch.draw(ACTIV, polygon)
    for polygon in diffusion.sized(units(PSD_ENCLOSURE)).each():
        sketch.draw(PSD, polygon)
    metal = shape - db.Region(metal_gap) if metal_gap else shape
    for polygon in metal.each():
        sketch.draw(METAL1, polygon)

    # contacts on the centre line, clear of any gap
    middle = RING_WIDTH / 2
    left, right = dx - half_width + middle, dx + half_width - middle
    bottom, top = dy - half_height + middle, dy + half_height - middle
    if clear_stretch is None:
        centres = [(x, bottom) for x in contact_centres(left, right)]
    else:
        clear = (dx - 1.0, dx - 1.0 + clear_stretch)
        centres = [(x, bottom) for x in contact_centres_around(left, right, *clear)]
    if clear_top is None:
        centres += [(x, top) for x in contact_centres(left, right)]
    else:
        clear = (dx - 1.0, dx - 1.0 + clear_top)
        centres += [(x, top) for x in contact_centres_around(left, right, *clear)]
    centres += [(left, y) for y in contact_centres(bottom + CUT_PITCH, top - CUT_PITCH)]
    centres += [(right, y) for y in contact_centres(bottom + CUT_PITCH, top - CUT_PITCH)]
    keep_out = db.Region()
    for gap in (diffusion_gap, metal_gap):
        if gap:
            keep_out.insert(gap.enlarged(units(0.08), units(0.08)))
    for x, y in centres:
        cut = box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        if db.Region(cut).interacting(keep_out).is_empty():
            sketch.draw(CONT, cut)

    if label:
        sketch.label(METAL1_TEXT, label, left, dy)


def clear_stretch(reach):
    """Contact-free length of the bottom side for a wanted reach, and the reach that it gives on the grid."""
    rise = RING_WIDTH / 2 - CUT / 2
    half = math.sqrt(reach ** 2 - rise ** 2)
    half = round(half / DBU) * DBU
    return 2 * half, math.hypot(half, rise)


def closed_ring(path):
    sketch = Sketch()
    pair(sketch)
    ring(sketch)
    return sketch.write(path)


def open_ring(path, side):
    sketch = Sketch()
    pair(sketch)
    gap = gap_box(side)
    ring(sketch, diffusion_gap=gap, metal_gap=gap)
    return sketch.write(path)


def corner_gap_ring(path):
    """The top right corner cut away, so that the two sides miss each other diagonally by 0.1 um."""
    sketch = Sketch()
    pair(sketch)
    corner = box(RING_HALF_WIDTH - RING_WIDTH - 0.1, RING_HALF_HEIGHT - RING_WIDTH - 0.1,
                 RING_HALF_WIDTH + 0.1, RING_HALF_HEIGHT + 0.1)
    ring(sketch, diffusion_gap=corner, metal_gap=corner)
    return sketch.write(path)


def metal_only_ring(path):
    sketch = Sketch()
    pair(sketch)
    ring(sketch, diffusion_gap=gap_box("top"))
    return sketch.write(path)


def open_metal_ring(path):
    sketch = Sketch()
    pair(sketch)
    ring(sketch, metal_gap=gap_box("right", width=0.2))
    return sketch.write(path)


def untied_ring(path):
    sketch = Sketch()
    pair(sketch)
    ring(sketch, label="gnd")
    sketch.draw(METAL1, box(5.0, -1.0, 6.0, 1.0))
    sketch.label(METAL1_TEXT, "vss", 5.5, 0.0)
    return sketch.write(path)


def metal2_label_ring(path):
    sketch = Sketch()
    pair(sketch)
    ring(sketch, label=None)
    x = -RING_HALF_WIDTH + RING_WIDTH / 2
    sketch.draw(VIA1, box(x - 0.095, -0.095, x + 0.095, 0.095))
    sketch.draw(METAL2, box(x - 2.0, -0.25, x + 0.25, 0.25))
    sketch.label(METAL2_TEXT, "vss", x - 1.5, 0.0)
    return sketch.write(path)


def missing_ring(path):
    sketch = Sketch()
    pair(sketch)
    return sketch.write(path)


def two_pairs(path, ringed_first):
    """One pair in a ring and one without, the first one drawn at the origin."""
    sketch = Sketch()
    offsets = (0.0, 20.0)
    for index, ringed in enumerate((ringed_first, not ringed_first)):
        pair(sketch, dx=offsets[index])
        if ringed:
            ring(sketch, dx=offsets[index])
    return sketch.write(path)


def contact_reach(path, reach):
    stretch, _ = clear_stretch(reach)
    sketch = Sketch()
    pair(sketch)
    ring(sketch, clear_stretch=stretch)
    return sketch.write(path)


def two_contact_stretches(path, bottom_reach, top_reach):
    sketch = Sketch()
    pair(sketch)
    ring(sketch, clear_stretch=clear_stretch(bottom_reach)[0], clear_top=clear_stretch(top_reach)[0])
    return sketch.write(path)


def nested_rings(path, inner_label, outer_label, inner_first):
    """Two closed rings around one pair, the outer one 2 um wider on each side."""
    sketch = Sketch()
    pair(sketch)
    rings = [{"label": inner_label}, {"label": outer_label, "grow": 2.0}]
    for options in (rings if inner_first else rings[::-1]):
        ring(sketch, **options)
    return sketch.write(path)


def no_gates(path):
    sketch = Sketch()
    ring(sketch)
    return sketch.write(path)


def two_top_cells(path):
    sketch = Sketch("first")
    pair(sketch)
    ring(sketch)
    second = sketch.layout.create_cell("second")
    pair(sketch, cell=second)
    return sketch.write(path)


def block_with_pair(path):
    """The pair as a placed subcell inside the ring, and a bare NMOS beside the ring."""
    sketch = Sketch("block")
    pair_cell = sketch.layout.create_cell("pair")
    pair(sketch, cell=pair_cell)
    sketch.cell.insert(db.CellInstArray(pair_cell.cell_index(), db.Trans()))
    ring(sketch)
    pair(sketch, dx=10.0)
    sketch.layout.create_cell("unplaced")
    return sketch.write(path)
