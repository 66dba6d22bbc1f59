"""The core's schematic with the Gm emitter wiring, measured on its layout, in series with each RE array."""

import argparse
import sys
import tempfile
from pathlib import Path

from gaunt import tech
from gaunt.blocks import amux_core
from gaunt.checks import CheckError, load
from gaunt.checks import network, operating, paths
from gaunt.checks.layout import read


def measured(design: Path, gds: Path) -> dict[str, float]:
    """The wiring of each side of each degeneration in the design's checks, in ohm, by emitter net."""
    checks = load(design)
    if not checks.degenerations:
        raise CheckError(f"{design}: checks.paths names no degeneration")
    _, cell = read(gds, checks.cell)
    extraction = network.Extraction(cell)
    schematic, _, _ = operating.sources(design, None)
    found = operating.match(extraction, schematic)
    nets = paths.networks(extraction)
    ohms = {}
    for first, second, midpoint in checks.degenerations:
        for side in paths.degeneration(extraction, nets, found, (first, second), midpoint).values():
            ohms[side.net] = side.ohm
    return ohms


def wired(text: str, ohms: dict[str, float], source: str) -> str:
    """The schematic with a resistor between each emitter net and the resistors that lie on it."""
    lines = [f"* amux_core with the Gm emitter wiring of {source} in series with RE, written by gaunt.wired"]
    moved = set()
    for line in text.splitlines()[1:] if text.startswith("*") else text.splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() == "X" and "rppd" in fields and fields[1] in ohms:
            moved.add(fields[1])
            fields[1] = f"{fields[1]}_re"
            line = " ".join(fields)
        if fields and fields[0].lower() == ".ends":
            for net in sorted(ohms):
                lines.append(f"Rwire_{net} {net} {net}_re {ohms[net]:.4f}")
        lines.append(line)
    missing = set(ohms) - moved
    if missing:
        raise CheckError(f"no resistor of the schematic has its first end on {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.wired")
    parser.add_argument("design", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        ohms = measured(args.design, args.gds)
        with tempfile.TemporaryDirectory(prefix="gaunt-wired-") as folder:
            source = Path(folder) / "amux_core.spice"
            amux_core.schematic(amux_core.load(args.design), args.design, source)
            text = source.read_text()
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(wired(text, ohms, args.gds.as_posix()))
    except (CheckError, amux_core.ParameterError, tech.KitError) as error:
        print(f"gaunt.wired: {error}", file=sys.stderr)
        return 1
    for net, ohm in sorted(ohms.items()):
        print(f"{net}: {ohm:.3f} ohm in series with its RE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
