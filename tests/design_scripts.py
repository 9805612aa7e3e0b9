# ============================================================================
# design_scripts.py    loader of the design folder's scripts for tests
# ============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).parents[1]


def script(name):
    """The module of design/NAME.py, loaded under a name of its own."""
    spec = importlib.util.spec_from_file_location(f"design_{name}", ROOT / "design" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
