import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _spiceinit(folder, kit):
    # every run gets one thread, whatever the deck or the kit's set-up says
    text = ""
    if kit:
        source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not source.is_file():
            raise SimulationError(f"{folder}: the kit's ngspice set-up {source} is missing")
        text = source.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(deck, folder, kit=False):
    """Run one deck in batch in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder, kit)
    (folder / "deck.sp").write_text(deck)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError(f"{folder}: ngspice is not on the PATH")

    # the environment may name another kit, and the kit's set-up reads PDK
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}, see deck.log")
    for line in output.splitlines():
        if ERROR.match(line):
            raise SimulationError(f"{folder}: ngspice reported '{line.strip()}'")
    return output


def figures(output, names, folder="ngspice"):
    """Values printed as 'name = value' for each of the names."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{folder}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{folder}: no value printed for {', '.join(missing)}")
    return found


def complex_table(path):
    """Frequency and complex value from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != 3:
            raise SimulationError(f"{path}:{number}: {len(values)} columns where frequency, real and imaginary are needed")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path}: no data")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]
