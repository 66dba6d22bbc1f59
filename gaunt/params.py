"""Parameter files: YAML with a fixed set of keys for each primitive."""

from pathlib import Path

import yaml

from gaunt.primitives import ResistorArray

PRIMITIVES = {
    "degenerated_pair": {"cell", "primitive", "units", "re_p", "re_n", "nets", "about"},
}
RESISTOR_KEYS = {"w", "l", "series", "parallel", "kind"}


class ParameterError(ValueError):
    pass


def load(path: Path) -> dict:
    """Reads and checks a primitive's parameter file. Resistors come back as ResistorArray."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise ParameterError(f"{path}: not valid YAML ({error.__class__.__name__})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected a mapping of parameters")
    primitive = data.get("primitive")
    if primitive not in PRIMITIVES:
        raise ParameterError(f"{path}: unknown primitive {primitive!r}")
    unknown = set(data) - PRIMITIVES[primitive]
    if unknown:
        raise ParameterError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    if not isinstance(data.get("cell"), str) or not data["cell"].isidentifier():
        raise ParameterError(f"{path}: cell must be a plain name")
    for key in ("re_p", "re_n"):
        if key in data:
            value = data[key]
            if not isinstance(value, dict) or set(value) - RESISTOR_KEYS:
                raise ParameterError(f"{path}: {key} takes only {', '.join(sorted(RESISTOR_KEYS))}")
            try:
                data[key] = ResistorArray(**value)
            except (TypeError, ValueError) as error:
                raise ParameterError(f"{path}: {key}: {error}") from None
    return data
