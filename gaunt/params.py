"""Parameter files: YAML with a fixed set of keys for each primitive."""

from pathlib import Path

import yaml

from gaunt.primitives import ResistorArray
from gaunt.primitives.degenerated_pair import INNER_NETS, TERMINALS

PRIMITIVES = {
    "degenerated_pair": {"cell", "primitive", "units", "re_p", "re_n", "nets", "about"},
}
REQUIRED = {
    "degenerated_pair": {"cell", "primitive", "re_p", "re_n"},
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
    missing = REQUIRED[primitive] - set(data)
    if missing:
        raise ParameterError(f"{path}: missing key {', '.join(sorted(missing))}")
    if not isinstance(data.get("cell"), str) or not data["cell"].isidentifier():
        raise ParameterError(f"{path}: cell must be a plain name")
    units = data.setdefault("units", 4)
    if isinstance(units, bool) or not isinstance(units, int) or units < 4 or units % 2:
        raise ParameterError(f"{path}: units = {units!r}; a device needs an even number of instances, at least 4")
    data["nets"] = _nets(path, data.get("nets"))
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


def _nets(path: Path, nets) -> dict:
    """The caller's net for every terminal: all named, each name distinct and not an inner node."""
    if nets is None:
        return {terminal: terminal for terminal in TERMINALS}
    if not isinstance(nets, dict) or set(nets) != set(TERMINALS):
        raise ParameterError(f"{path}: nets must name exactly {', '.join(TERMINALS)}")
    names = list(nets.values())
    for name in names:
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(f"{path}: net name {name!r} is not a plain name")
        if name in INNER_NETS or name.startswith(("re_p_", "re_n_")):
            raise ParameterError(f"{path}: net name {name} is an inner node of the pair")
    if len(set(names)) != len(names):
        raise ParameterError(f"{path}: nets names one net for two terminals")
    return dict(nets)
