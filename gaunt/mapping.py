"""YAML files that hold a mapping."""

from pathlib import Path

import yaml


def read_mapping(path: Path, error: type[Exception], what: str = "parameter file") -> dict:
    """A YAML file that must hold a mapping. Any fault raises the given error class."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as fault:
        raise error(f"{path}: not valid YAML ({fault.__class__.__name__})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: expected a mapping of parameters")
    return data
