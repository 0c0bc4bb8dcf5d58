import os
import subprocess
from pathlib import Path

import klayout.db as db

# GDS layers of the kit's layer map
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# EXTBlock encloses the resistor's poly by 0.18 um (Rppd.d) and closes gaps under 0.31 um (EXTB.b)
EXTBLOCK_ENCLOSURE = 0.18
EXTBLOCK_CLOSE = 0.155


class LayoutError(Exception):
    pass


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic set-up for ihp-sg13g2 at {path}")
    return path


def run_magic(script, root, cell, log):
    """Run one rendered layout script in Magic batch mode from the project root and add EXTBlock to its GDS."""
    root = Path(root)
    for folder in ("build/mag", "build/gds"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    gds = root / "build" / "gds" / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=600)
    except FileNotFoundError:
        raise LayoutError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic did not finish {script} in 600 s") from None
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}); see {log}\n{result.stderr.strip()}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no GDS for {cell}; see {log}")
    add_extblock(gds)
    return gds


def add_extblock(gds):
    """Draw EXTBlock over each rppd of a GDS, as Magic leaves it out, and rewrite the file only when needed."""
    drawing = db.Layout()
    drawing.read(str(gds))
    layers = {pair: drawing.layer(*pair) for pair in (GATPOLY, NSD, PSD, EXTBLOCK, POLYRES)}
    enclosure = round(EXTBLOCK_ENCLOSURE / drawing.dbu)
    close = round(EXTBLOCK_CLOSE / drawing.dbu)
    changed = False
    for cell in drawing.each_cell():
        shapes = {pair: db.Region(cell.shapes(index)) for pair, index in layers.items()}
        bodies = shapes[POLYRES].interacting(shapes[PSD]).not_interacting(shapes[NSD])
        if bodies.is_empty():
            continue
        poly = (bodies + shapes[GATPOLY]).merged().interacting(bodies)
        block = poly.sized(enclosure).sized(close).sized(-close) - shapes[EXTBLOCK]
        if block.is_empty():
            continue
        cell.shapes(layers[EXTBLOCK]).insert(block)
        changed = True
    if changed:
        drawing.write(str(gds))
    return changed
