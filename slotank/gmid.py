import hashlib
import json
import math
import os
import shutil
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from slotank import ngspice

DEVICE = "sg13_lv_nmos"
LENGTHS = (0.13, 0.26, 0.5, 1.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the swept device: ten fingers of 2 um, so the finger edges scale as in the sized devices
FINGER_WIDTH = 2.0
FINGERS = 10
WIDTH = FINGER_WIDTH * FINGERS

# grid in volts; VDS and VSB are coarser because the currents vary slowly along them
VGS_STEP = 0.01
VDS_STEP = 0.025
VSB_STEP = 0.1
VOLTAGE_MAX = 1.35
VSB_MAX = 1.0

# operating-point values saved at each point, as PSP names them; all but vth scale with width
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cdd", "sid", "vth")
INTENSIVE = ("vth",)

# model files whose contents make the kit's version
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/.spiceinit",
)


class CharacteriseError(RuntimeError):
    pass


def _axis(step, top):
    return np.round(np.arange(0.0, top + step / 2, step), 6)


VGS = _axis(VGS_STEP, VOLTAGE_MAX)
VDS = _axis(VDS_STEP, VOLTAGE_MAX)
VSB = _axis(VSB_STEP, VSB_MAX)


def kit_version(kit):
    """Hash of the kit's MOS model files, which stands for its version."""
    if kit != ngspice.KIT:
        raise CharacteriseError(f"kit '{kit}' is not known: slotank characterises {ngspice.KIT} only")
    digest = hashlib.sha256()
    root = ngspice.pdk_root() / kit
    for relative in KIT_FILES:
        path = root / relative
        if not path.is_file():
            raise CharacteriseError(f"the kit's model file {path} is missing")
        digest.update(relative.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def corner_key(corner):
    text = json.dumps(
        {
            "process": corner.process,
            "temperature": corner.temperature,
            "lengths": LENGTHS,
            "grid": [VGS_STEP, VDS_STEP, VSB_STEP, VOLTAGE_MAX, VSB_MAX],
            "quantities": QUANTITIES,
            "width": [FINGER_WIDTH, FINGERS],
        },
        sort_keys=True,
    )
    return f"{corner.name}-{hashlib.sha256(text.encode()).hexdigest()[:12]}"


def deck(corner, length):
    if corner.process not in PROCESSES:
        raise CharacteriseError(f"corner {corner.name}: process '{corner.process}' is not one of {', '.join(PROCESSES)}")
    saved = " ".join(f"@n.xm.nsg13_lv_nmos[{name}]" for name in QUANTITIES)
    loops = []
    for index, vsb in enumerate(VSB):
        loops.append(f"alter Vb dc = {-vsb:g}")
        loops.append(f"dc Vg 0 {VOLTAGE_MAX:g} {VGS_STEP:g} Vd 0 {VOLTAGE_MAX:g} {VDS_STEP:g}")
        loops.append(f"wrdata vsb{index}.txt {saved}")
    body = "\n".join(loops)
    return f"""gm/ID sweep of {DEVICE} at L {length:g} um, corner {corner.name}
.lib cornerMOSlv.lib mos_{corner.process}
.temp {corner.temperature:g}
Vd d 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 0
Xm d g s b {DEVICE} w={WIDTH:g}u l={length:g}u ng={FINGERS}
.control
set wr_singlescale
set wr_vecnames
save {saved}
{body}
.endc
.end
"""


def _read(path, folder):
    """The sweep of one VSB as an array of (quantity, VDS, VGS)."""
    if not path.is_file():
        raise CharacteriseError(f"{folder}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{folder}: {path.name} is empty")
    header = lines[0].split()
    expected = 1 + len(QUANTITIES)
    if len(header) != expected:
        raise CharacteriseError(f"{folder}: {path.name} has the header '{lines[0].strip()}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{folder}: {path.name}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != expected or not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{folder}: {path.name}:{number}: cannot read '{line.strip()}'")
        rows.append(values)
    table = np.array(rows)
    if table.shape[0] != VGS.size * VDS.size:
        raise CharacteriseError(f"{folder}: {path.name} holds {table.shape[0]} points where {VGS.size * VDS.size} were swept")
    if not np.allclose(table[: VGS.size, 0], VGS, atol=1e-6):
        raise CharacteriseError(f"{folder}: {path.name} does not sweep VGS as asked")
    return table[:, 1:].T.reshape(len(QUANTITIES), VDS.size, VGS.size)


def sweep(corner, length, folder):
    """Run the sweep of one length at one corner and return its array (quantity, VSB, VDS, VGS)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        ngspice.run(deck(corner, length), folder, kit=True)
    except ngspice.SimulationError as error:
        raise CharacteriseError(str(error)) from None
    parts = [_read(folder / f"vsb{index}.txt", folder) for index in range(VSB.size)]
    return np.stack(parts, axis=1)


@dataclass
class Table:
    """Sweeps of one corner, per micrometre of width, indexed (quantity, length, VSB, VDS, VGS)."""

    corner: object
    data: np.ndarray

    def _length(self, length):
        for index, known in enumerate(LENGTHS):
            if math.isclose(known, length, rel_tol=1e-9):
                return index
        raise CharacteriseError(f"no sweep at L {length:g} um: the tables hold {', '.join(f'{value:g}' for value in LENGTHS)}")

    def point(self, length, vgs, vds, vsb):
        """Every quantity per micrometre of width at one bias, interpolated on the grid."""
        for name, value, axis in (("VGS", vgs, VGS), ("VDS", vds, VDS), ("VSB", vsb, VSB)):
            if not axis[0] <= value <= axis[-1]:
                raise CharacteriseError(f"{name} of {value:.4g} V lies outside the swept {axis[0]:g} to {axis[-1]:g} V")
        cube = self.data[:, self._length(length)]
        position = []
        for value, axis in ((vsb, VSB), (vds, VDS), (vgs, VGS)):
            index = min(int((value - axis[0]) / (axis[1] - axis[0])), axis.size - 2)
            position.append((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
        (i, a), (j, b), (k, c) = position
        corners = cube[:, i : i + 2, j : j + 2, k : k + 2]
        weights = np.array(
            [[[(1 - a) * (1 - b) * (1 - c), (1 - a) * (1 - b) * c], [(1 - a) * b * (1 - c), (1 - a) * b * c]],
             [[a * (1 - b) * (1 - c), a * (1 - b) * c], [a * b * (1 - c), a * b * c]]]
        )
        values = {}
        for index, name in enumerate(QUANTITIES):
            block = corners[index]
            # currents and transconductance grow exponentially below threshold, so they are
            # interpolated in their logarithm
            if name in ("ids", "gm", "sid") and np.all(block > 0):
                values[name] = float(np.exp(np.sum(weights * np.log(block))))
            else:
                values[name] = float(np.sum(weights * block))
        return values

    def device(self, length, width, vgs, vds, vsb):
        """Every quantity of a device of the given total width in um."""
        return {
            name: value if name in INTENSIVE else value * width
            for name, value in self.point(length, vgs, vds, vsb).items()
        }

    def vgs_for(self, length, width, current, vds, vsb):
        """Gate voltage at which a device of the given width carries the drain current."""
        low, high = 0.05, VGS[-1]

        def excess(vgs):
            return self.point(length, vgs, vds, vsb)["ids"] * width - current

        if excess(low) > 0 or excess(high) < 0:
            raise CharacteriseError(
                f"{current * 1e3:.4g} mA in {width:g} um at L {length:g} um, VDS {vds:.3g} V and VSB {vsb:.3g} V "
                f"lies outside the swept gate voltages at {self.corner.name}"
            )
        return brentq(excess, low, high, xtol=1e-7)

    def vgs_for_gmid(self, length, gm_id, vds, vsb):
        """Gate voltage at which gm/ID falls to the given value."""

        def excess(vgs):
            values = self.point(length, vgs, vds, vsb)
            return values["gm"] / values["ids"] - gm_id

        low, high = 0.2, VGS[-1]
        if excess(low) < 0 or excess(high) > 0:
            raise CharacteriseError(f"gm/ID of {gm_id:g} at L {length:g} um is not reached at {self.corner.name}")
        return brentq(excess, low, high, xtol=1e-7)

    def diode_gate(self, length, width, current):
        """Gate voltage of a diode-connected device with its source on the bulk."""

        def excess(vgs):
            return self.point(length, vgs, vgs, 0.0)["ids"] * width - current

        low, high = 0.05, VGS[-1]
        if excess(low) > 0 or excess(high) < 0:
            raise CharacteriseError(
                f"{current * 1e3:.4g} mA in {width:g} um at L {length:g} um as a diode lies outside the sweep at {self.corner.name}"
            )
        return brentq(excess, low, high, xtol=1e-7)

    def diode(self, length, width, current, top, bulk=0.0):
        """Source voltage of a device with gate and drain at top that carries the current."""

        def excess(source):
            vgs = top - source
            return self.point(length, vgs, vgs, source - bulk)["ids"] * width - current

        low, high = bulk, min(top - 0.05, bulk + VSB[-1])
        if excess(low) < 0 or excess(high) > 0:
            raise CharacteriseError(
                f"{current * 1e3:.4g} mA in {width:g} um at L {length:g} um with gate and drain at {top:.3g} V "
                f"has no source voltage inside the sweep at {self.corner.name}"
            )
        return brentq(excess, low, high, xtol=1e-7)


def tables(corners, kit, cache, workers=None, progress=True):
    """Tables of every corner, from the cache where its key matches, else swept afresh."""
    version = kit_version(kit)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CharacteriseError(f"corner names repeat among {', '.join(names)}")
    cache = Path(cache)
    found = {}
    jobs = []
    for corner in corners:
        key = corner_key(corner)
        path = cache / version / f"{key}.npz"
        if path.is_file():
            try:
                with np.load(path) as stored:
                    data = stored["data"]
            except (OSError, ValueError, KeyError, TypeError, zipfile.BadZipFile) as error:
                raise CharacteriseError(f"{path}: cannot read the cached table ({error}); delete it to sweep again") from None
            expected = (len(QUANTITIES), len(LENGTHS), VSB.size, VDS.size, VGS.size)
            if data.shape != expected:
                raise CharacteriseError(f"{path}: the cached table has the shape {data.shape}, not {expected}")
            found[corner.name] = Table(corner, data)
        else:
            deck(corner, LENGTHS[0])
            for length in LENGTHS:
                jobs.append((corner, length, cache / "runs" / f"{key}-L{length:g}", path))
    if jobs:
        results = _run(jobs, workers or len(os.sched_getaffinity(0)), progress)
        for corner in corners:
            if corner.name in found:
                continue
            path = cache / version / f"{corner_key(corner)}.npz"
            data = np.moveaxis(np.stack([results[(corner.name, length)] for length in LENGTHS]), 1, 0)
            for index, name in enumerate(QUANTITIES):
                if name not in INTENSIVE:
                    data[index] /= WIDTH
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_suffix(".partial.npz")
            np.savez_compressed(partial, data=data)
            partial.replace(path)
            found[corner.name] = Table(corner, data)
    return [found[corner.name] for corner in corners]


def _run(jobs, workers, progress):
    results = {}
    bar = None
    if progress:
        from rich.progress import Progress

        bar = Progress(transient=False)
        bar.start()
        task = bar.add_task("gm/ID sweeps", total=len(jobs))
    try:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {pool.submit(sweep, corner, length, folder): (corner, length) for corner, length, folder, _ in jobs}
            for future in as_completed(futures):
                corner, length = futures[future]
                results[(corner.name, length)] = future.result()
                if bar:
                    bar.advance(task)
    finally:
        if bar:
            bar.stop()
    return results
