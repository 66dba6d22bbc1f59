"""Layout primitives built from the device templates."""

from gaunt.primitives import degenerated_pair as _degenerated_pair
from gaunt.primitives.common import ResistorArray
from gaunt.primitives.degenerated_pair import degenerated_pair

# Each kind's module gives KEYS, REQUIRED, parse, layout, schematic and bench.
KINDS = {"degenerated_pair": _degenerated_pair}

__all__ = ["KINDS", "ResistorArray", "degenerated_pair"]
