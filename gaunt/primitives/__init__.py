"""Layout primitives built from the device templates."""

from gaunt.primitives.common import ResistorArray
from gaunt.primitives.degenerated_pair import degenerated_pair

__all__ = ["ResistorArray", "degenerated_pair"]
