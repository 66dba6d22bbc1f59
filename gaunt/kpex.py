import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from gaunt import hand
from gaunt.measure import clocked

LIMIT_PCT = 20.0                # of Magic's figure, the signed one
CELL = "amux_core"
RAILS = ("vee", "vcc", *clocked.GROUND)
RESISTORS = {"rppd", "rsil", "rhigh"}


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    net: str
    kind: str                   # ground or coupling
    magic_f: float
    kpex_f: float

    @property
    def difference_pct(self) -> float:
        return 100 * (self.kpex_f - self.magic_f) / self.magic_f

    @property
    def passes(self) -> bool:
        return 100 * abs(self.kpex_f - self.magic_f) <= LIMIT_PCT * self.magic_f


@dataclass(frozen=True)
class Loads:
    ground: float               # to the rails
    coupling: float             # to every other net that a port or device reaches
    floating: float             # to shapes of no net, which klayout-pex does not keep


# NET NAMES
def orders(model: str, nodes: list[str]) -> list[tuple[str, ...]]:
    """The ways a device's nodes may be listed; the two ends of a resistor come either way round."""
    if model in RESISTORS and len(nodes) >= 2:
        return [tuple(nodes), (nodes[1], nodes[0], *nodes[2:])]
    return [tuple(nodes)]


def names(schematic: tuple[list[str], list], extracted: tuple[list[str], list]) -> dict[str, str]:
    """The schematic's name of each node of klayout-pex's netlist that the devices tie to one net.

    klayout-pex names the ports only. The names are carried inward from the ports, one device at a time:
    a node takes a schematic net when every schematic device that fits the extracted one puts that net
    there. A fit has the same model, the named nodes in place, and repeated nodes where the schematic
    repeats them.
    """
    schematic_ports, schematic_devices = schematic
    extracted_ports, extracted_devices = extracted
    missing = [port for port in schematic_ports if port not in extracted_ports]
    if missing:
        raise CompareError(f"klayout-pex's netlist has no port {', '.join(missing)}")
    known = {port: port for port in schematic_ports}
    choices = [(model, option) for _, nodes, model in schematic_devices for option in orders(model, nodes)]

    while True:
        taken = set(known.values())
        found: dict[str, set[str]] = {}
        for _, nodes, model in extracted_devices:
            fits = [option for called, option in choices
                    if called == model and len(option) == len(nodes) and fit(nodes, option, known, taken)]
            for index, node in enumerate(nodes):
                if node not in known and fits and len({option[index] for option in fits}) == 1:
                    found.setdefault(node, set()).add(fits[0][index])
        if not found:
            return known
        for node, nets in found.items():
            if len(nets) > 1:
                raise CompareError(f"klayout-pex's node {node} fits schematic nets {', '.join(sorted(nets))}")
        named = {}
        for node, (net,) in found.items():
            if net in named:
                raise CompareError(f"klayout-pex's nodes {named[net]} and {node} both fit schematic net {net}")
            named[net] = node
            known[node] = net


def fit(nodes: list[str], option: tuple[str, ...], known: dict[str, str], taken: set[str]) -> bool:
    for index, (node, net) in enumerate(zip(nodes, option)):
        if known.get(node, net) != net or (node not in known and net in taken):
            return False
        for other in range(index):
            if (nodes[other] == node) != (option[other] == net):
                return False
    return True


# CAPACITANCE
def loads(found: list[tuple[str, str, float]], net: str, floating: set[str]) -> Loads:
    """Capacitance of a net, summed over its pieces, to the rails, to other nets and to shapes of no net."""
    others = hand.couplings(found, [net], RAILS)[net]
    ground = sum(value for other, value in others.items() if other in RAILS)
    lost = sum(value for other, value in others.items() if other not in RAILS and other in floating)
    coupling = sum(others.values()) - ground - lost
    return Loads(ground, coupling, lost)


def read(path: Path, cell: str) -> tuple[list[str], list, list[tuple[str, str, float]], set[str]]:
    ports, calls, _ = hand.flat_cell(path, cell)
    _, found = hand.capacitors(path, cell)
    return ports, calls, found, hand.floating_nodes(path, cell)


def compare(schematic: Path, magic: Path, kpex: Path, nets: list[str], cell: str = CELL) -> tuple[list[Figure], dict]:
    """Ground and coupling capacitance of each net in Magic's and klayout-pex's netlists, and what was left out."""
    schematic_ports, schematic_devices, _ = hand.flat_cell(schematic, cell)
    _, _, magic_found, magic_floating = read(magic, cell)
    kpex_ports, kpex_devices, kpex_found, kpex_floating = read(kpex, cell)
    if not kpex_devices:
        raise CompareError(f"{kpex}: no device in .subckt {cell}")

    known = names((schematic_ports, schematic_devices), (kpex_ports, kpex_devices))
    renamed = [(known.get(first, first), known.get(second, second), value) for first, second, value in kpex_found]
    figures, floating = [], {}
    for net in nets:
        if net not in known.values():
            raise CompareError(f"{kpex}: no node of klayout-pex's netlist fits schematic net {net}")
        magic_loads = loads(magic_found, net, magic_floating)
        kpex_loads = loads(renamed, net, kpex_floating)
        for kind in ("ground", "coupling"):
            if getattr(magic_loads, kind) <= 0:
                raise CompareError(f"{magic}: no {kind} capacitance on {net}")
            figures.append(Figure(net, kind, getattr(magic_loads, kind), getattr(kpex_loads, kind)))
        floating[net] = (magic_loads.floating, kpex_loads.floating)
    return figures, floating


# OUTPUT
def describe(figure: Figure) -> str:
    verdict = "within" if figure.passes else "outside"
    return (f"kpex: {figure.net} {figure.kind}: Magic {hand.femto(figure.magic_f)} fF, klayout-pex {hand.femto(figure.kpex_f)} fF, "
            f"{figure.difference_pct:+.1f} % ({verdict} {LIMIT_PCT:g} %)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.kpex")
    parser.add_argument("schematic", type=Path, help="the cell's schematic, for the names of klayout-pex's nodes")
    parser.add_argument("magic", type=Path, help="signoff's extracted netlist of the cell (Magic)")
    parser.add_argument("kpex", type=Path, help="klayout-pex's capacitance netlist of the cell")
    parser.add_argument("--net", action="append", required=True, help="schematic net to compare, repeated")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)

    try:
        figures, floating = compare(args.schematic, args.magic, args.kpex, [net.lower() for net in args.net],
                                    args.cell.lower())
    except (CompareError, hand.NetlistError) as error:
        print(f"gaunt.kpex: {error}", file=sys.stderr)
        print("kpex: not run")
        return 2

    for figure in figures:
        print(describe(figure))
    for net, (magic_f, kpex_f) in floating.items():
        if magic_f or kpex_f:
            print(f"kpex: {net} to shapes of no net, not compared: Magic {hand.femto(magic_f)} fF, "
                  f"klayout-pex {hand.femto(kpex_f)} fF")
    misses = sum(not figure.passes for figure in figures)
    print(f"kpex: {misses} of {len(figures)} figures outside {LIMIT_PCT:g} %" if misses else
          f"kpex: pass, {len(figures)} of {len(figures)} figures within {LIMIT_PCT:g} %")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
