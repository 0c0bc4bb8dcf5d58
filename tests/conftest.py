from pathlib import Path

import jinja2
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    """Jinja2 environment of the deck templates in tests/cases."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"), undefined=jinja2.StrictUndefined)
