import math
from dataclasses import dataclass

KINDS = {                       # how each kind of line reads in the report and the table
    "total": "capacitance of each net",
    "coupling": "coupling of each pair",
    "between": "coupling of each net of the first group to each of the second",
    "emitter": "each net to everything, its partner counted twice",
}


@dataclass(frozen=True)
class Line:
    name: str
    kind: str
    groups: tuple[tuple[str, ...], ...]     # total: one group; between: two groups; coupling, emitter: pairs
    max_ff: float

    @property
    def nets(self) -> set[str]:
        return {net for group in self.groups for net in group}

    def items(self) -> list[tuple[str, str | None]]:
        """What the line holds to its limit: a net alone, or a net with the other net of its item."""
        if self.kind == "total":
            return [(net, None) for net in self.groups[0]]
        if self.kind == "between":
            return [(first, second) for first in self.groups[0] for second in self.groups[1]]
        if self.kind == "emitter":
            return [item for first, second in self.groups for item in ((first, second), (second, first))]
        return list(self.groups)


def flat(name: str) -> str:
    """The flat netlist's name of a net that may be named below a cell (gm1/g1p is g1p)."""
    return name.rsplit("/", 1)[-1].lower()


def parse(section) -> tuple[tuple[str, ...], tuple[Line, ...]]:
    """Rails and lines of a checks.budget section; a section that cannot be read raises ValueError."""
    if not isinstance(section, dict) or set(section) != {"rails", "lines"}:
        raise ValueError("checks.budget must give exactly rails and lines")
    rails = _nets("checks.budget.rails", section["rails"])
    lines = section["lines"]
    if not isinstance(lines, dict) or not lines:
        raise ValueError("checks.budget.lines must name at least one line")
    found = tuple(_line(name, entry) for name, entry in lines.items())
    for line in found:
        on_rail = sorted(line.nets & set(rails))
        if on_rail:
            raise ValueError(f"budget line {line.name}: {', '.join(on_rail)} is a rail")
    return rails, found


def names(section: dict) -> list[str]:
    """Every net name of a section that parse() has read, as the section writes it."""
    def strings(value):
        return [value] if isinstance(value, str) else [name for item in value for name in strings(item)]
    return [*section["rails"], *(name for entry in section["lines"].values()
                                 for key, value in entry.items() if key != "max_ff" for name in strings(value))]


def _line(name, entry) -> Line:
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"budget line name {name!r} is not a plain name")
    kinds = set(entry) & set(KINDS) if isinstance(entry, dict) else set()
    if len(kinds) != 1 or set(entry) != kinds | {"max_ff"}:
        raise ValueError(f"budget line {name} must give max_ff and exactly one of {', '.join(KINDS)}")
    limit = entry["max_ff"]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 < limit < math.inf:
        raise ValueError(f"budget line {name}: max_ff = {limit!r} is not a positive capacitance in fF")
    kind = kinds.pop()
    value = entry[kind]
    where = f"budget line {name}"
    if kind == "total":
        groups = (_nets(where, value),)
    elif kind == "between":
        if not isinstance(value, list) or len(value) != 2:
            raise ValueError(f"{where}: between takes two groups of nets")
        groups = (_nets(where, value[0]), _nets(where, value[1]))
        both = sorted(set(groups[0]) & set(groups[1]))
        if both:
            raise ValueError(f"{where}: {', '.join(both)} is in both groups")
    else:
        if not isinstance(value, list) or not value:
            raise ValueError(f"{where}: {kind} takes a list of net pairs")
        groups = tuple(_nets(where, pair, 2) for pair in value)
    return Line(name, kind, groups, float(limit))


def _nets(where: str, value, count: int | None = None) -> tuple[str, ...]:
    """Flat names of a list of distinct nets, of exactly count nets when count is given."""
    if (not isinstance(value, list) or not value or (count and len(value) != count)
            or not all(isinstance(name, str) and name and all(part.isidentifier() for part in name.split("/"))
                       for name in value)):
        shape = f"{count} net names" if count else "a list of net names"
        raise ValueError(f"{where}: {value!r} is not {shape}")
    names = tuple(flat(name) for name in value)
    if len(set(names)) != len(names):
        raise ValueError(f"{where}: {value!r} names one net twice")
    return names
