import os
import subprocess
from pathlib import Path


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
    """Run one rendered layout script in Magic batch mode from the project root."""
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
    return gds
