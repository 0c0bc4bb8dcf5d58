import argparse
import shutil
import sys
from pathlib import Path

from rich.console import Console

from slotank import layout, render, spec as specs

console = Console(stderr=True, highlight=False)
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
    build(spec)
    for relative in render.views(spec):
        shutil.copyfile(RENDERED / relative, render.ROOT / relative)
        console.print(f"updated {relative}")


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
    args = parser.parse_args(argv)

    try:
        spec = specs.load(args.spec)
        if args.command == "render":
            _render(spec, args.out)
        elif args.command == "build":
            build(spec)
        else:
            design(spec)
    except (specs.SpecError, layout.LayoutError, OSError) as error:
        console.print(f"slotank {args.command}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
