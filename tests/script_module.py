# ---------------------------------------------------------------------------
# script_module.py    load a script of scripts/ as a module
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


def load(name):
    """scripts/ is not a package, so each script is loaded from its path."""
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
