"""Level plan of the AMUX core: node voltages, VCE and currents of every npn13G2 and rppd at each corner and crossing."""

import argparse
import re
import sys
from pathlib import Path

from gaunt import sim
from gaunt.blocks import amux_core

NODES = [("in1_p, in1_n", "in1_p"), ("Gm emitter e1p", "xdut.e1p"), ("Gm emitter e1n", "xdut.e1n"),
         ("Gm collector g1p", "xdut.g1p"), ("Gm collector g1n", "xdut.g1n"), ("switch collector x_p", "xdut.x_p"),
         ("switch collector x_n", "xdut.x_n"), ("out_p", "out_p"), ("out_n", "out_n"), ("dummy dm2p", "xdut.dm2p"),
         ("cascode base vcas", "xdut.vcas"), ("tail base vbt", "xdut.vbt"), ("tail emitter t1p0", "xdut.t1p0")]
GROUPS = [("Qg1p", "Gm1, p side"), ("Qg1n", "Gm1, n side"), ("Qg2p", "Gm2, p side"), ("Qg2n", "Gm2, n side"),
          ("Qt1", "tails of Gm1"), ("Qt2", "tails of Gm2"), ("Qsgm1_", "switches of Gm1"),
          ("Qsgm2_", "switches of Gm2"), ("Qcout", "output cascodes"), ("Qcdummy", "dummy cascodes"),
          ("Qref", "reference")]
CONDITIONS = [("zero", 0.0, 0.0), ("full scale", 0.5, -0.5), ("static", 0.6, -0.6)]
CURRENT_CONDITION = "static"
DEVICE = re.compile(r"^X(Q\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13G2\b", re.IGNORECASE)

# Rows of the current table: a label, a pattern on the instance names and how the members are
# taken. "each" gives the largest magnitude over the members, "side" sums the members of each
# side (the pattern's group) and gives the larger sum.
CURRENTS = [("Gm1, p side", r"Qg1p\d+", "each"), ("Gm1, n side", r"Qg1n\d+", "each"),
            ("Gm2, p side", r"Qg2p\d+", "each"), ("Gm2, n side", r"Qg2n\d+", "each"),
            ("tail devices of Gm1", r"Qt1[pn]\d+", "each"), ("tail of Gm1, one side", r"Qt1([pn])\d+", "side"),
            ("tail devices of Gm2", r"Qt2[pn]\d+", "each"), ("tail of Gm2, one side", r"Qt2([pn])\d+", "side"),
            ("switches of Gm1", r"Qsgm1_\w+", "each"), ("switches of Gm2", r"Qsgm2_\w+", "each"),
            ("output cascodes", r"Qcout_\w+", "each"), ("dummy cascodes", r"Qcdummy\d_\w+", "each"),
            ("reference", r"Qref", "each"),
            ("RE units of Gm1", r"Re1[pn]\d+", "each"), ("RE array of Gm1, one side", r"Re1([pn])\d+", "side"),
            ("RE units of Gm2", r"Re2[pn]\d+", "each"), ("RE array of Gm2, one side", r"Re2([pn])\d+", "side"),
            ("tail units of Gm1", r"Rt1[pn]\d+", "each"), ("tail units of Gm2", r"Rt2[pn]\d+", "each"),
            ("RL units of the outputs", r"Rlout_[pn]\d+", "each"),
            ("RL array of an output", r"Rlout_([pn])\d+", "side"),
            ("RL units of the dummies", r"Rldummy\d_[pn]\d+", "each"),
            ("RL array of a dummy", r"Rldummy(\d_[pn])\d+", "side"),
            ("Rref", r"Rref", "each"), ("Rtref", r"Rtref", "each"), ("Rcas1", r"Rcas1", "each"),
            ("Rcas2", r"Rcas2", "each")]
INSTANCE = re.compile(r"^X(\w+)\s+(.*)$", re.IGNORECASE)
PROBED = {"npn13G2": 2, "rppd": 0}  # the terminal that carries the probe: emitter, first terminal


def devices(netlist: Path) -> list[tuple[str, str, str]]:
    """(name, collector, emitter) of every npn13G2 in the schematic."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            found.append((match.group(1), match.group(2), match.group(4)))
    if not found:
        raise sim.SimulationError(f"{netlist} holds no npn13G2")
    return found


# CURRENTS
# The kit's npn13G2 and rppd are subcircuits, so their currents are read from zero-volt sources in
# a copy of the schematic that only the level plan uses. Each source sits in series with a device's
# emitter or a resistor's first terminal, and reads positive for current out of the emitter or into
# the resistor.
def probed(netlist: Path) -> tuple[str, list[str]]:
    """The schematic with a probe source on every npn13G2 and rppd, and the names of the instances probed."""
    lines, names = [], []
    for line in Path(netlist).read_text().splitlines():
        match = INSTANCE.match(line)
        if not match:
            lines.append(line)
            continue
        name, fields = match.group(1), match.group(2).split()
        kind = [field for field in fields if "=" not in field][-1]
        if kind not in PROBED:
            raise sim.SimulationError(f"{netlist}: X{name} is neither npn13G2 nor rppd, so its current is not read")
        terminal, node = PROBED[kind], f"probe_{name.lower()}"
        lines.append(f"Vprobe_{name.lower()} {fields[terminal]} {node} 0" if kind == "rppd"
                     else f"Vprobe_{name.lower()} {node} {fields[terminal]} 0")
        fields[terminal] = node
        lines.append(f"X{name} {' '.join(fields)}")
        names.append(name)
    if not names:
        raise sim.SimulationError(f"{netlist} holds no npn13G2 or rppd")
    return "\n".join(lines) + "\n", names


def current(values: dict, name: str) -> float:
    key = f"i_{name.lower()}"
    if key not in values:
        raise sim.SimulationError(f"no current of X{name} in the run")
    return values[key]


def group_current(values: dict, names: list[str], pattern: str, how: str) -> tuple[float, int]:
    """The row's current in mA and the number of instances that it is taken over."""
    members = [name for name in names if re.fullmatch(pattern, name)]
    if not members:
        raise sim.SimulationError(f"no instance matches {pattern}")
    if how == "each":
        return max(abs(current(values, name)) for name in members), 1
    sides = {}
    for name in members:
        side = re.fullmatch(pattern, name).group(1)
        sides.setdefault(side, []).append(current(values, name))
    widest = max(len(found) for found in sides.values())
    return max(abs(sum(found)) for found in sides.values()), widest


def largest(values: list[float]) -> int:
    """The index of the largest value, the first one on a tie."""
    return max(range(len(values)), key=lambda index: (values[index], -index))


def probe(node: str) -> str:
    return f"v({node})" if node.startswith("xdut.") or node in amux_core.PORTS else f"v(xdut.{node})"


def deck(design: dict, netlist: Path, corner: dict, vin1: float, vin2: float, probes: list[str] = (),
         selected: int = 1) -> str:
    """One operating point with the clock static on input 1 or 2.

    probes names the instances of a probed() netlist whose currents are printed, in mA.
    """
    if selected not in (1, 2):
        raise sim.SimulationError(f"input {selected} cannot be selected")
    levels = design["interface"]
    clock = levels["clock"]["swing_vpp"] / 4 * (1 if selected == 1 else -1)
    lines = ["* amux_core level plan", *sim.model_lines(corner), f".include {Path(netlist).resolve()}",
             "Xdut in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee amux_core",
             "Vcc vcc 0 0", "Vee vee 0 {-vdd}",
             f"V1p in1_p 0 {levels['input_cm_v'] + vin1 / 2}", f"V1n in1_n 0 {levels['input_cm_v'] - vin1 / 2}",
             f"V2p in2_p 0 {levels['input_cm_v'] + vin2 / 2}", f"V2n in2_n 0 {levels['input_cm_v'] - vin2 / 2}",
             f"Vckp clk_p 0 {levels['clock_cm_v'] + clock}", f"Vckn clk_n 0 {levels['clock_cm_v'] - clock}",
             ".control", "op"]
    for index, (_, node) in enumerate(NODES):
        lines.append(f"let node_{index} = {probe(node)}")
        lines.append(f"print node_{index}")
    for name, collector, emitter in devices(netlist):
        lines.append(f"let vce_{name.lower()} = {probe(collector)} - {probe(emitter)}")
        lines.append(f"print vce_{name.lower()}")
    for name in probes:
        lines.append(f"let i_{name.lower()} = 1000 * i(v.xdut.vprobe_{name.lower()})")
        lines.append(f"print i_{name.lower()}")
    lines += ["let iee_ma = 1000 * i(Vee)", "print iee_ma", ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(corners: dict[str, dict]) -> dict[str, dict]:
    """The typical corner at the two crossings of supply and temperature that no corner pairs.

    The tail VCE rises with the supply and with temperature, so "hot" (the highest supply at the
    highest temperature) puts the most across the tails and "cold" the least.
    """
    if "tt" not in corners:
        raise sim.SimulationError("no corner named tt")
    supplies = [corner["vdd"] for corner in corners.values()]
    temperatures = [corner["temp"] for corner in corners.values()]
    typical = corners["tt"]
    return {"hot": {**typical, "name": "hot", "vdd": max(supplies), "temp": max(temperatures)},
            "cold": {**typical, "name": "cold", "vdd": min(supplies), "temp": min(temperatures)}}


def collect(design: dict, netlist: Path, folder: Path) -> tuple[dict, list[str]]:
    text, names = probed(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "amux_core_probed.spice"
    copy.write_text(text)
    results = {}
    corners = sim.corners()
    for corner_name, corner in {**corners, **crossings(corners)}.items():
        for label, vin1, vin2 in CONDITIONS:
            run = folder / f"{corner_name}_{label.replace(' ', '_')}"
            probes = names if label == CURRENT_CONDITION else []
            results[(corner_name, label)] = sim.run(deck(design, copy, corner, vin1, vin2, probes), run)
    return results, names


def group_vce(values: dict, prefix: str) -> tuple[float, float]:
    found = [value for key, value in values.items() if key.startswith("vce_" + prefix.lower())]
    if not found:
        raise sim.SimulationError(f"no device of group {prefix} in the run")
    return min(found), max(found)


def table(title: str, header: list[str], rows: list[list[str]]) -> list[str]:
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def current_rows(results: dict, names: list[str]) -> list[list[str]]:
    """One row for each entry of CURRENTS over the corners of the current condition, the largest in bold."""
    keys = [key for key in results if key[1] == CURRENT_CONDITION]
    if not keys:
        raise sim.SimulationError(f"no run at the {CURRENT_CONDITION} levels")
    for name in names:
        if not any(re.fullmatch(pattern, name) for _, pattern, _ in CURRENTS):
            raise sim.SimulationError(f"X{name} is in no row of the current table")
    rows = []
    for label, pattern, how in CURRENTS:
        found = [group_current(results[key], names, pattern, how) for key in keys]
        figures = [value for value, _ in found]
        count = max(units for _, units in found)
        cells = [f"{value:.2f}" for value in figures]
        cells[largest(figures)] = f"**{cells[largest(figures)]}**"
        rows.append([f"{label} ({count} in parallel)" if how == "side" else label, *cells])
    return rows


def report(results: dict, source: str, names: list[str]) -> str:
    keys = list(results)
    crossing = crossings(sim.corners())
    header = ["", *[f"{corner} {label}" for corner, label in keys]]
    nodes = [[name, *[f"{results[key][f'node_{index}']:.3f}" for key in keys]]
             for index, (name, _) in enumerate(NODES)]
    devices_rows = []
    for prefix, name in GROUPS:
        cells = []
        for key in keys:
            low, high = group_vce(results[key], prefix)
            cells.append(f"{high:.3f}" if abs(high - low) < 0.0005 else f"{low:.3f} to {high:.3f}")
        devices_rows.append([name, *cells])
    worst = max(value for values in results.values() for name, value in values.items() if name.startswith("vce_"))
    supply = [["VEE current (mA)", *[f"{results[key]['iee_ma']:.2f}" for key in keys]]]
    text = [f".. Generated by gaunt.levels from {source}; do not edit.", "", "AMUX core level plan",
            "====================", "",
            "Operating points of the schematic with the clock held static (clk_p high, input 1 selected),",
            "at zero input, at full scale held (input 1 at +0.5 V and input 2 at -0.5 V differential) and at",
            "the static levels of the settle testbench (+0.6 V and -0.6 V). Voltages are referred to VCC = 0 V.",
            "Each column is one ngspice operating point on the kit's models, run by ``make levels``. The",
            "columns hot and cold take the typical models at the two crossings of supply and temperature",
            f"that no corner pairs: hot at VEE = -{crossing['hot']['vdd']:g} V and {crossing['hot']['temp']:g} C, "
            f"cold at VEE = -{crossing['cold']['vdd']:g} V",
            f"and {crossing['cold']['temp']:g} C.", "",
            "Node voltages (V)", "-----------------", "", *table("Node voltages", header, nodes),
            "Collector-emitter voltages (V)", "------------------------------", "",
            "Where the devices of a group differ, the least and the greatest VCE are given.", "",
            *table("VCE of each device group", header, devices_rows), *table("Supply", header, supply),
            f"The largest VCE of any device in these operating points is {worst:.3f} V.", "",
            "Currents (mA)", "-------------", "",
            "Emitter currents of the devices and currents of the resistors at the static levels, with input 1",
            "selected. These are the design currents of the wires and vias. Each figure is the largest over",
            "the devices or units of its row, so a switch row gives the switch that carries its Gm's current.",
            "A row of one side gives the sum over its parallel units, the larger of the two sides. The",
            "largest figure of each row over the corners is set in bold. Currents are read from zero-volt",
            "sources in series with every emitter and resistor, in a copy of the schematic.", "",
            *table("Currents at the static levels",
                   ["", *[f"{corner} {label}" for corner, label in keys if label == CURRENT_CONDITION]],
                   current_rows(results, names))]
    return "\n".join(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.levels")
    parser.add_argument("design", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--runs", type=Path, default=Path("build/levels"))
    args = parser.parse_args(argv)
    try:
        design = amux_core.load(args.design)
        results, names = collect(design, args.netlist, args.runs)
        args.out.write_text(report(results, args.design.as_posix(), names))
    except (sim.SimulationError, amux_core.ParameterError, OSError) as error:
        print(f"gaunt.levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
