from pathlib import Path

import jinja2

from slotank import inductor3

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def views(spec):
    """Relative paths of the rendered views and the template of each."""
    cell = spec.negm.cell
    return {
        f"cells/{cell}.spice": "tank2g4_negm.spice.j2",
        f"layout/{cell}.tcl": "tank2g4_negm.tcl.j2",
        "models/inductor3.lib": "inductor3.lib.j2",
    }


def render(spec, out_root):
    """Render every view of the spec below out_root and return the written paths."""
    env = environment()
    out_root = Path(out_root)
    sources = []
    for path in (spec.path, spec.view):
        path = Path(path).resolve()
        try:
            path = path.relative_to(ROOT)
        except ValueError:
            pass
        sources.append(path.as_posix())
    written = []
    for relative, template in views(spec).items():
        text = env.get_template(template).render(
            block=spec.name,
            sizes=spec.negm,
            patterns=spec.negm.row_patterns(),
            spec_path=sources[0],
            view_path=sources[1],
            script_path=relative,
            **inductor3.context(spec.f0_ghz * 1e9),
        )
        path = out_root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
