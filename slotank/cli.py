import argparse
import math
import shutil
import sys
from pathlib import Path

from rich.console import Console

from slotank import equations, layout, render, spec as specs, table42

console = Console(stderr=True, highlight=False, markup=False, soft_wrap=True)
BUILD = render.ROOT / "build"
RENDERED = BUILD / "render"


def _render(spec, out_root):
    paths = render.render(spec, out_root)
    for path in paths:
        console.print(f"rendered {path.relative_to(render.ROOT) if path.is_relative_to(render.ROOT) else path}")
    return paths


def _layout(spec):
    cell = spec.negm.cell
    script = RENDERED / "layout" / f"{cell}.tcl"
    gds = layout.run_magic(script, render.ROOT, cell, BUILD / "logs" / f"magic_{cell}.log")
    console.print(f"laid out {gds.relative_to(render.ROOT)}")
    return gds


def build(spec):
    _render(spec, RENDERED)
    _layout(spec)


def design(spec):
    solve(specs.load_targets(spec.path))
    build(spec)
    for relative in render.views(spec):
        shutil.copyfile(RENDERED / relative, render.ROOT / relative)
        console.print(f"updated {relative}")


def _row(name, value, unit, digits=4):
    print(f"{name:<46} {value:>10.{digits}g}  {unit}".rstrip())


def solve(values):
    for field in ("f0", "q", "l", "rs_f0", "rs_dc", "gm"):
        if field not in values:
            raise equations.SolveError(f"{field} is missing: give it as an option or in the spec's [block] or [tank] table")
    solution = equations.solve(equations.Targets(**values))
    targets = solution.targets

    print(f"tank solved for f0 {targets.f0 / 1e9:g} GHz and Q {targets.q:g}, differential values")
    _row("L", targets.l * 1e9, "nH")
    _row("Rs at f0", targets.rs_f0, "ohm")
    _row("Rs at DC", targets.rs_dc, "ohm")
    _row("Gm", targets.gm * 1e3, "mS")
    _row("conductance across the tank", targets.g_parallel * 1e3, "mS")
    _row("capacitance across the tank", targets.c_parasitic * 1e12, "pF")
    _row("spiral Q at f0", solution.spiral_q, "")
    _row("tank Q without Gneg", solution.own_q, "")
    _row("Gneg", solution.gneg * 1e3, "mS")
    _row("C", solution.c * 1e12, "pF")
    _row("C to add", solution.c_added * 1e12, "pF")
    _row("RcorCcor", solution.rcor_ccor * 1e9, "ns")
    _row("predicted f0", solution.f0 / 1e9, "GHz", 5)
    _row("predicted Q", solution.q, "")
    _row("gain at f0", 20 * math.log10(solution.gain_f0), "dB", 3)
    _row(f"rejection at {equations.LOW_FREQUENCY / 1e6:g} MHz", solution.rejection_db, "dB", 3)
    _row(f"rejection at {equations.LOW_FREQUENCY / 1e6:g} MHz without the high-pass", solution.rejection_uncorrected_db, "dB", 3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slotank", description="Q-enhanced LC tank sizing on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (
        ("render", "render netlists and layout scripts from the templates"),
        ("build", "render and lay out, without simulation"),
        ("design", "build, then update the committed views"),
    ):
        command = commands.add_parser(name, help=text)
        command.add_argument("spec", type=Path, help="design targets, such as specs/tank2g4.toml")
        if name == "render":
            command.add_argument("--out", type=Path, default=RENDERED, help="folder to render into")

    command = commands.add_parser("solve", help="solve the tank equations for a target f0 and Q")
    command.add_argument("spec", type=Path, nargs="?", help="spec file whose [block] and [tank] values are taken")
    for table, key, field, _ in specs.TARGET_KEYS:
        command.add_argument("--" + key.replace("_", "-"), dest=field, type=float, help=f"overrides [{table}] {key}")

    command = commands.add_parser("table42", help="evaluate the resonators of the thesis's Table 4.2")
    command.add_argument("table", type=Path, nargs="?", default=table42.FIXTURE, help="the copied table")
    args = parser.parse_args(argv)

    if args.command == "table42":
        return table42.run(args.table, sys.stdout)
    try:
        if args.command == "solve":
            values = specs.load_targets(args.spec) if args.spec else {}
            for _, _, field, scale in specs.TARGET_KEYS:
                if getattr(args, field) is not None:
                    values[field] = getattr(args, field) * scale
            solve(values)
            return 0
        spec = specs.load(args.spec)
        if args.command == "render":
            _render(spec, args.out)
        elif args.command == "build":
            build(spec)
        else:
            design(spec)
    except (specs.SpecError, equations.SolveError, layout.LayoutError, OSError) as error:
        console.print(f"slotank {args.command}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
