import math
import re
from dataclasses import dataclass
from pathlib import Path

from slotank import equations
from slotank.render import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "table_4_2.txt"
FREQUENCY = 750e6
Q_LOW = 2.0
Q_HIGH = 4.0

NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
PLAIN = re.compile(NUMBER, re.ASCII)
HALVES = re.compile(rf"\$2 \\times ({NUMBER})\$", re.ASCII)

# row label, field, scale to SI, printed as two halves
ROWS = {
    "$G_m$ (mS)": ("gm", 1e-3, False),
    "$G_{neg}$ (mS)": ("gneg", 1e-3, False),
    "$C$ (pF)": ("c", 1e-12, True),
    "$L$ (nH)": ("l", 1e-9, True),
    "$R_s$ ( $\\Omega$ )": ("rs", 1.0, True),
}


class Table42Error(ValueError):
    pass


@dataclass(frozen=True)
class Resonator:
    name: str
    gm: float
    gneg: float
    c: float
    l: float
    rs: float

    @property
    def inductor_q(self):
        return 2 * math.pi * FREQUENCY * self.l / self.rs

    def resonance(self):
        """Natural frequency in hertz and signed Q from equation 4.3."""
        return equations.enhanced(self.gm, self.l, self.c, self.rs, self.gneg).resonance()


def verdict(inductor_q):
    return "PASS" if Q_LOW <= inductor_q <= Q_HIGH else "FAIL"


def _entry(text, halves, where):
    if halves:
        match = HALVES.fullmatch(text)
        if not match:
            raise Table42Error(f"{where}: '{text}' is not of the form $2 \\times X$")
        value = 2 * float(match[1])
    else:
        if not PLAIN.fullmatch(text):
            raise Table42Error(f"{where}: '{text}' is not a number")
        value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise Table42Error(f"{where}: '{text}' must be a finite positive value")
    return value


def parse(path):
    """The resonators of the table in SI units, each entry the sum of its halves."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Table42Error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Table42Error(f"{path}: cannot be read ({error})") from None

    # split on newlines only so that line numbers match an editor's
    if text.endswith("\n"):
        text = text[:-1]
    lines = text.split("\n") if text else []

    # header
    if not lines:
        raise Table42Error(f"{path} line 1: the file is empty, the header with the resonator names is missing")
    fields = lines[0].split("\t")
    if fields[0] != "" or len(fields) < 2:
        raise Table42Error(
            f"{path} line 1: the header is missing, expected a tab and then the resonator names, found '{lines[0]}'"
        )
    names = fields[1:]
    for column, name in enumerate(names, start=1):
        if not name.strip():
            raise Table42Error(f"{path} line 1: resonator name {column} is empty")
        if names.count(name) > 1:
            raise Table42Error(f"{path} line 1: resonator {name} is named twice")

    # rows
    values = {name: {} for name in names}
    seen = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if not line.strip():
            raise Table42Error(f"{where}: the line is empty")
        label, *entries = line.split("\t")
        if label not in ROWS:
            raise Table42Error(f"{where}: unknown row label '{label}'")
        if label in seen:
            raise Table42Error(f"{where}: row '{label}' is already given on line {seen[label]}")
        seen[label] = number
        if len(entries) != len(names):
            raise Table42Error(f"{where}: row '{label}' has {len(entries)} entries for {len(names)} resonators")
        field, scale, halves = ROWS[label]
        for name, entry in zip(names, entries):
            values[name][field] = scale * _entry(entry, halves, f"{where}, {name}")

    for label in ROWS:
        if label not in seen:
            raise Table42Error(f"{path} line {len(lines)}: the file ends here without the row '{label}'")

    return [Resonator(name=name, **values[name]) for name in names]


def report(resonators):
    """The printed lines and whether every inductor Q lies in the stated range."""
    header = [
        "resonator",
        "Gm mS",
        "Gneg mS",
        "C pF",
        "L nH",
        "Rs ohm",
        f"inductor Q wL/Rs at {FREQUENCY / 1e6:g} MHz",
        f"Q {Q_LOW:g} to {Q_HIGH:g}",
        "f0 MHz",
        "thesis f0 MHz",
        "enhanced Q",
    ]
    rows = []
    passed = True
    for resonator in resonators:
        try:
            f0, q = resonator.resonance()
        except equations.SolveError as error:
            raise Table42Error(f"{resonator.name}: {error}") from None
        inductor_q = resonator.inductor_q
        judged = verdict(inductor_q)
        passed = passed and judged == "PASS"
        rows.append(
            [
                resonator.name,
                f"{resonator.gm * 1e3:g}",
                f"{resonator.gneg * 1e3:g}",
                f"{resonator.c * 1e12:g}",
                f"{resonator.l * 1e9:g}",
                f"{resonator.rs:g}",
                f"{inductor_q:.3f}",
                judged,
                f"{f0 / 1e6:.1f}",
                f"{FREQUENCY / 1e6:g}",
                f"{q:.2f}",
            ]
        )

    # name and verdict to the left, numbers to the right
    left = {0, 7}
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = ["Each C, L and Rs entry of Table 4.2 is read as the sum of its two halves."]
    for row in [header, *rows]:
        cells = [
            cell.ljust(width) if column in left else cell.rjust(width)
            for column, (cell, width) in enumerate(zip(row, widths))
        ]
        lines.append("  ".join(cells).rstrip())
    return lines, passed


def run(path, stream):
    """Write the report, 0 when every inductor Q passes and 1 otherwise."""
    try:
        lines, passed = report(parse(path))
    except Table42Error as error:
        stream.write(f"slotank table42: {error}\n")
        return 1
    for line in lines:
        stream.write(line + "\n")
    return 0 if passed else 1
