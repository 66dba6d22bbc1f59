"""Layout checks on a GDS: substrate rings, paired routes, current density and path resistance, with klayout.db."""

import os

# The networks are small, and OpenBLAS's threads only wait on each other at this size, so numpy gets one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from dataclasses import dataclass, field  # noqa: E402
from pathlib import Path  # noqa: E402

from gaunt import budget  # noqa: E402
from gaunt.checks import rings, routes  # noqa: E402
from gaunt.checks.layout import CheckError, read  # noqa: E402
from gaunt.checks.rings import Group  # noqa: E402
from gaunt.mapping import read_mapping  # noqa: E402

LAYOUT_KEYS = {"rings", "routes", "density", "paths"}
SECTION_KEYS = LAYOUT_KEYS | {"budget"}  # the budget is judged on the extracted netlist by gaunt.parasitics
GROUP_KEYS = {"kind", "devices"}
CURRENT_SOURCES = ("design", "operating point")  # a primitive's design currents, a block's operating point


@dataclass(frozen=True)
class Checks:
    cell: str | None
    groups: list[Group]
    pairs: list[tuple[str, str]]
    density: str | None = None
    paths: bool = False
    degenerations: list[tuple[str, str, str]] = field(default_factory=list)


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
        raise CheckError(f"{path}: checks takes rings, routes, density, paths and budget")
    empty = [key for key, value in section.items() if value in ([], None, "", {})]
    if empty:
        raise CheckError(f"{path}: checks.{empty[0]} lists nothing")
    try:
        if "budget" in section:
            budget.parse(section["budget"])
        return Checks(cell, _groups(section.get("rings", [])), _pairs(section.get("routes", [])),
                      _density(section.get("density")), "paths" in section, _degenerations(section.get("paths")))
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None


def _density(value) -> str | None:
    if value is not None and value not in CURRENT_SOURCES:
        raise ValueError(f"checks.density takes {' or '.join(CURRENT_SOURCES)}, not {value!r}")
    return value


def _degenerations(value) -> list[tuple[str, str, str]]:
    """checks.paths is devices, or a mapping whose degeneration lists [emitter, emitter, midpoint] nets."""
    if value is None or value == "devices":
        return []
    if not isinstance(value, dict) or set(value) != {"degeneration"} or not isinstance(value["degeneration"], list):
        raise ValueError("checks.paths takes devices, or degeneration with a list of nets")
    found = []
    for entry in value["degeneration"]:
        if not isinstance(entry, list) or len(entry) != 3 or not all(map(net_name, entry)) or len(set(entry)) != 3:
            raise ValueError(f"degeneration {entry!r} must name two emitter nets and the midpoint")
        found.append(tuple(entry))
    if not found:
        raise ValueError("checks.paths.degeneration lists nothing")
    return found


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


def run(gds: Path, parameters: Path, top: str | None = None, figures: list[str] | None = None,
        summary: list[str] | None = None) -> list[str]:
    """Every check of the section on one cell. Returns the findings; bad inputs raise CheckError.

    The density and path checks append their figures to summary when it is a list.
    """
    checks = load(parameters)
    if not (checks.groups or checks.pairs or checks.density or checks.paths):
        raise CheckError(f"{parameters}: checks gives no layout check, only a budget")
    top = top or checks.cell
    if not top:
        raise CheckError(f"{parameters}: no cell, and no top cell given")
    _, cell = read(gds, top)
    findings = rings.check(cell, checks.groups) + routes.check(cell, checks.pairs, figures)
    if checks.density or checks.paths:
        findings += currents(cell, Path(parameters), checks, summary)
    return findings


def currents(cell, parameters: Path, checks: Checks, summary: list[str] | None) -> list[str]:
    from gaunt.checks import density, network, operating, paths

    extraction = network.Extraction(cell)
    schematic, states, source = operating.sources(parameters, checks.density)
    found = operating.match(extraction, schematic)
    findings = []
    if checks.density:
        if summary is not None:
            summary.append(f"density: currents from {source}; limits of the SG13G2 Process Specification, "
                           f"sections 2.15, 2.8 and 3.1, which the kit states for 105 C")
        injected = operating.injections(extraction, found, states)
        findings += density.check(extraction, injected, [state.label for state in states], summary)
    if checks.paths:
        findings += paths.check(extraction, found, checks.degenerations, summary)
    return findings


__all__ = ["CheckError", "Checks", "Group", "load", "run"]
