"""Layout checks on a GDS: substrate rings and paired routes, with klayout.db."""

from dataclasses import dataclass
from pathlib import Path

from gaunt.checks import rings, routes
from gaunt.checks.layout import CheckError, read
from gaunt.checks.rings import Group
from gaunt.mapping import read_mapping

SECTION_KEYS = {"rings", "routes"}
GROUP_KEYS = {"kind", "devices"}


@dataclass(frozen=True)
class Checks:
    cell: str | None
    groups: list[Group]
    pairs: list[tuple[str, str]]


def load(path: Path) -> Checks:
    """The cell name and the `checks` section of a parameter file.

    Only `cell` and `checks` are read, so the same section works in a primitive's parameter file
    and in a block's design.yaml.
    """
    path = Path(path)
    data = read_mapping(path, CheckError)
    cell = data.get("cell")
    if cell is not None and (not isinstance(cell, str) or not cell.isidentifier()):
        raise CheckError(f"{path}: cell must be a plain name")
    section = data.get("checks")
    if section is None:
        raise CheckError(f"{path}: no checks section")
    if not isinstance(section, dict) or not section or set(section) - SECTION_KEYS:
        raise CheckError(f"{path}: checks takes rings, routes or both")
    empty = [key for key, value in section.items() if value in ([], None, "")]
    if empty:
        raise CheckError(f"{path}: checks.{empty[0]} lists nothing")
    try:
        return Checks(cell, _groups(section.get("rings", [])), _pairs(section.get("routes", [])))
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None


def _groups(entries) -> list[Group]:
    if not isinstance(entries, list):
        raise ValueError("checks.rings must be a list of groups")
    groups = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != GROUP_KEYS:
            raise ValueError(f"ring group {entry!r} must give exactly kind and devices")
        if entry["kind"] not in rings.KINDS:
            raise ValueError(f"ring group kind {entry['kind']!r} is not one of {', '.join(rings.KINDS)}")
        patterns = entry["devices"]
        if (not isinstance(patterns, list) or not patterns
                or not all(isinstance(pattern, str) and pattern.strip() == pattern and pattern for pattern in patterns)):
            raise ValueError(f"ring group devices {patterns!r} must be a list of name patterns")
        groups.append(Group(entry["kind"], tuple(patterns)))
    return groups


def _pairs(entries) -> list[tuple[str, str]]:
    if not isinstance(entries, list):
        raise ValueError("checks.routes must be a list of net pairs")
    pairs = []
    for entry in entries:
        if not isinstance(entry, list) or len(entry) != 2 or not all(map(net_name, entry)):
            raise ValueError(f"route pair {entry!r} must be two net names")
        if entry[0] == entry[1]:
            raise ValueError(f"route pair {entry!r} names one net twice")
        pairs.append((entry[0], entry[1]))
    return pairs


def net_name(name) -> bool:
    """A plain name, or one under subcell instances (gm1/c_p)."""
    return isinstance(name, str) and all(part.isidentifier() for part in name.split("/"))


def run(gds: Path, parameters: Path, top: str | None = None, figures: list[str] | None = None) -> list[str]:
    """Both checks on one cell. Returns the findings; bad inputs raise CheckError."""
    checks = load(parameters)
    top = top or checks.cell
    if not top:
        raise CheckError(f"{parameters}: no cell, and no top cell given")
    _, cell = read(gds, top)
    return rings.check(cell, checks.groups) + routes.check(cell, checks.pairs, figures)


__all__ = ["CheckError", "Checks", "Group", "load", "run"]
