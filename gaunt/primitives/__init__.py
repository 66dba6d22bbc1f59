"""Layout primitives built from the device templates."""

import importlib
import pkgutil

from gaunt.primitives.common import ResistorArray
from gaunt.primitives.degenerated_pair import degenerated_pair

KIND_PARTS = ("KEYS", "REQUIRED", "BENCH", "parse", "layout", "schematic", "bench")


def _kinds() -> dict:
    """Every module of this package that gives all of KIND_PARTS is a primitive kind, by its module name."""
    found = {}
    for module in pkgutil.iter_modules(__path__):
        loaded = importlib.import_module(f"{__name__}.{module.name}")
        if all(hasattr(loaded, part) for part in KIND_PARTS):
            found[module.name] = loaded
    return found


KINDS = _kinds()

__all__ = ["KINDS", "ResistorArray", "degenerated_pair"]
