"""Parameter files: YAML with a fixed set of keys for each primitive."""

from pathlib import Path

from gaunt.mapping import read_mapping
from gaunt.primitives import KINDS

COMMON_KEYS = {"cell", "primitive", "about", "checks"}


class ParameterError(ValueError):
    pass


def load(path: Path) -> dict:
    """Reads and checks a primitive's parameter file; the primitive's own parse checks its keys' values."""
    path = Path(path)
    data = read_mapping(path, ParameterError)
    kind = KINDS.get(data.get("primitive"))
    if kind is None:
        raise ParameterError(f"{path}: unknown primitive {data.get('primitive')!r}")
    unknown = set(data) - COMMON_KEYS - kind.KEYS
    if unknown:
        raise ParameterError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    missing = ({"cell"} | kind.REQUIRED) - set(data)
    if missing:
        raise ParameterError(f"{path}: missing key {', '.join(sorted(missing))}")
    if not isinstance(data.get("cell"), str) or not data["cell"].isidentifier():
        raise ParameterError(f"{path}: cell must be a plain name")
    try:
        return kind.parse(data)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
