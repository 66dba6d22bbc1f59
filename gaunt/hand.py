"""Hand figures of the AMUX core: the gain RL/(RE + re) with the alphas, and the bandwidth of the half circuit."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import sympy

from gaunt import devices, sim
from gaunt.blocks import amux_core
from gaunt.measure import clocked

RL, RE, RE_SMALL, ALPHA_GM, ALPHA_SWITCH, ALPHA_CASCODE = sympy.symbols("R_L R_E r_e alpha_g alpha_s alpha_c",
                                                                        positive=True)
CL, COUT = sympy.symbols("C_L C_out", positive=True)
GAIN = ALPHA_GM * ALPHA_SWITCH * ALPHA_CASCODE * RL / (RE + RE_SMALL)
POLE = 1 / (2 * sympy.pi * RL * (CL + COUT))

# BANDWIDTH
# Half circuit from in1_p to out_n. The midpoint of RE and the switch and cascode bases are AC ground,
# and the base resistances are left out.
S = sympy.Symbol("s")
GM_GM, GM_SWITCH, GM_CASCODE = sympy.symbols("g_mg g_ms g_mc", positive=True)
CPI_GM, CPI_SWITCH, CPI_CASCODE = sympy.symbols("C_pig C_pis C_pic", positive=True)
REX_GM, REX_SWITCH, REX_CASCODE = sympy.symbols("r_exg r_exs r_exc", positive=True)
CE, CG, CX, CLOAD = sympy.symbols("C_e C_g C_x C_RL", positive=True)
CWIRE = sympy.Symbol("C_w", nonnegative=True)


def emitter_admittance(gm, alpha, cpi):
    return gm / alpha + S * cpi


def current_buffer(gm, alpha, cpi, rex, node):
    """Collector current over the current fed into an emitter node with the capacitance node to AC ground."""
    admittance = emitter_admittance(gm, alpha, cpi)
    return gm / admittance / (1 + S * node * (rex + 1 / admittance))


EMITTER = RE / (1 + S * RE * CE)
TRANSCONDUCTANCE = GM_GM / (1 + emitter_admittance(GM_GM, ALPHA_GM, CPI_GM) * (REX_GM + EMITTER))
OUTPUT = RL / (1 + S * RL * (CL + COUT + CLOAD + CWIRE))
RESPONSE = (TRANSCONDUCTANCE * current_buffer(GM_SWITCH, ALPHA_SWITCH, CPI_SWITCH, REX_SWITCH, CG)
            * current_buffer(GM_CASCODE, ALPHA_CASCODE, CPI_CASCODE, REX_CASCODE, CX) * OUTPUT)

GAIN_TOLERANCE = 0.15
POLE_TOLERANCE = 0.30
LOAD_F = 30e-15
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
SEARCH_HZ = (1e8, 1e13)
OUTPUTS = ("out_p", "out_n")
# The half circuit's inner nodes and the pair of nets that each is in the layout, input 1 selected
NODES = {"emitter": ("e1p", "e1n"), "switch_emitter": ("g1p", "g1n"), "cascode_emitter": ("x_p", "x_n")}


class Disagreement(RuntimeError):
    pass


class NetlistError(ValueError):
    pass


def unit_ohm(unit: dict) -> float:
    return devices.rppd_resistance(unit["w"], unit["l"])


def resistors(design: dict) -> dict[str, float]:
    """RL and RE of the path from in1_p to out_n, from the rppd unit and the array counts."""
    unit = unit_ohm(design["units"]["signal"])
    return {"rl": unit / design["load"]["out_n"]["parallel"], "re": unit / design["gm"]["re"]["gm1_p"]["parallel"]}


# DECK
def probe(device: str) -> str:
    return f"@q.xdut.x{device}.qnpn13g2"


def card(device: str) -> str:
    return f"@xdut.x{device}:npn13g2_nx_vbic"


def collector_side(device: str) -> str:
    """Every capacitance of an npn13G2 from its collector to its base or the substrate."""
    junctions = [f"{probe(device)}[{name}]" for name in ("cbc", "cbcx", "cbep", "cbcp")]
    return " + ".join([*junctions, f"{card(device)}[cbco]"])


def emitter_side(device: str) -> str:
    return f"{probe(device)}[cbe] + {probe(device)}[cbex] + {card(device)}[cbeo]"


def operating_point_lines(design: dict) -> list[str]:
    """Device values of the path from in1_p to out_n with clk_p high."""
    gm = [f"qg1p{k}" for k in range(design["gm"]["devices"])]
    tails = [f"qt1p{k}" for k in range(design["tail"]["devices"])]
    switch, idle, other, cascode = "qsgm1_po", "qsgm1_pd", "qsgm2_po", "qcout_n"
    values = {
        "ic_gm": " + ".join(f"{probe(name)}[ic]" for name in gm),
        "beta_gm": f"{probe(gm[0])}[beta]",
        "beta_switch": f"{probe(switch)}[beta]",
        "beta_cascode": f"{probe(cascode)}[beta]",
        "cout": collector_side(cascode),
        "gm_gm": " + ".join(f"{probe(name)}[gm]" for name in gm),
        "gm_switch": f"{probe(switch)}[gm]",
        "gm_cascode": f"{probe(cascode)}[gm]",
        "cpi_gm": " + ".join(emitter_side(name) for name in gm),
        "cpi_switch": emitter_side(switch),
        "cpi_cascode": emitter_side(cascode),
        "rex_gm": f"{card(gm[0])}[re] / {len(gm)}",
        "rex_switch": f"{card(switch)}[re]",
        "rex_cascode": f"{card(cascode)}[re]",
        "c_tail": " + ".join(collector_side(name) for name in tails),
        "c_gm_collector": " + ".join(collector_side(name) for name in gm),
        "c_idle_emitter": emitter_side(idle),
        "c_switch_collector": f"{collector_side(switch)} + {collector_side(other)}",
    }
    return [line for name, expression in values.items() for line in (f"let {name} = {expression}", f"print {name}")]


def deck(design: dict, netlist: Path, corner: dict, probes: bool = True) -> str:
    """Operating point with input 1 selected, then AC from in1 to the outputs with 30 fF loads.

    A unit rppd of its own, driven at its first terminal, gives the capacitance of one end of the
    unit. Without probes the deck names no device of the cell, so it runs on an extracted netlist.
    """
    levels = design["interface"]
    clock = levels["clock"]["swing_vpp"] / 4
    unit = design["units"]["signal"]
    lines = ["* amux_core hand figures", *sim.model_lines(corner), f".include {Path(netlist).resolve()}",
             "Xdut in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee amux_core", "Vcc vcc 0 0",
             "Vee vee 0 {-vdd}", f"V1p in1_p 0 dc {levels['input_cm_v']} ac 0.5",
             f"V1n in1_n 0 dc {levels['input_cm_v']} ac -0.5", f"V2p in2_p 0 {levels['input_cm_v']}",
             f"V2n in2_n 0 {levels['input_cm_v']}", f"Vckp clk_p 0 {levels['clock_cm_v'] + clock}",
             f"Vckn clk_n 0 {levels['clock_cm_v'] - clock}", f"Cp out_p 0 {LOAD_F}", f"Cn out_n 0 {LOAD_F}",
             "Vunit unit 0 dc 0 ac 1",
             f"Xunit unit 0 0 rppd w={devices.microns(unit['w'])} l={devices.microns(unit['l'])}",
             ".control", "op", *(operating_point_lines(design) if probes else []),
             "ac dec 100 1e9 1e12", "let c_unit = -imag(vunit#branch[0]) / (2 * pi * real(frequency[0]))",
             "print c_unit", "let response = abs(v(out_p) - v(out_n))", "let gain_sim = response[0]",
             "print gain_sim", "meas ac bw_sim when response=gain_sim/sqrt(2) fall=1", ".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES
def usable(values: dict, keys) -> None:
    for key in keys:
        if key not in values or not math.isfinite(values[key]) or values[key] <= 0:
            raise Disagreement(f"operating point has no usable {key}")


def alphas(values: dict) -> dict[str, float]:
    return {name: values[f"beta_{name}"] / (values[f"beta_{name}"] + 1) for name in ("gm", "switch", "cascode")}


def figures(design: dict, values: dict, temp: float) -> dict[str, float]:
    """Hand gain and single output pole at the simulated operating point."""
    usable(values, ("ic_gm", "beta_gm", "beta_switch", "beta_cascode", "cout"))
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    ohms = resistors(design)
    alpha = alphas(values)
    substitutions = {RL: ohms["rl"], RE: ohms["re"], RE_SMALL: thermal / values["ic_gm"], ALPHA_GM: alpha["gm"],
                     ALPHA_SWITCH: alpha["switch"], ALPHA_CASCODE: alpha["cascode"], CL: LOAD_F, COUT: values["cout"]}
    return {"gain": float(GAIN.subs(substitutions)), "pole_hz": float(POLE.subs(substitutions)),
            "re_small": thermal / values["ic_gm"], **ohms}


def capacitances(design: dict, values: dict, wiring: dict[str, float] | None = None) -> dict[str, float]:
    """Node capacitances of the half circuit. The wiring of the output that has more is taken, and so is
    that of each inner node's pair where the wiring gives it (see NODES)."""
    usable(values, ("c_unit", "c_tail", "c_gm_collector", "c_idle_emitter", "c_switch_collector", "cout"))
    given = [*OUTPUTS, *(net for pair in NODES.values() if wiring and set(pair) & set(wiring) for net in pair)]
    if wiring is not None:
        for net in given:
            if net not in wiring or not math.isfinite(wiring[net]) or wiring[net] < 0:
                raise Disagreement(f"no usable wiring capacitance on {net}")
    inner = {node: max(wiring[net] for net in pair) if wiring and all(net in wiring for net in pair) else 0.0
             for node, pair in NODES.items()}
    return {"re_array": values["c_unit"] * design["gm"]["re"]["gm1_p"]["parallel"],
            "emitter": values["c_tail"] + values["c_unit"] * design["gm"]["re"]["gm1_p"]["parallel"]
            + inner["emitter"],
            "switch_emitter": values["c_gm_collector"] + values["c_idle_emitter"] + inner["switch_emitter"],
            "cascode_emitter": values["c_switch_collector"] + inner["cascode_emitter"],
            "load_array": values["c_unit"] * design["load"]["out_n"]["parallel"],
            "wiring": max(wiring[net] for net in OUTPUTS) if wiring is not None else 0.0,
            **{f"{node}_wiring": value for node, value in inner.items()}}


def corner_frequency(response) -> float:
    """First frequency at which a response in s falls 3 dB under its value at DC."""
    magnitude = sympy.lambdify(S, response, "numpy")
    dc = abs(complex(magnitude(0)))
    frequency = np.logspace(math.log10(SEARCH_HZ[0]), math.log10(SEARCH_HZ[1]), 2001)
    level = np.abs(magnitude(2j * np.pi * frequency))
    if not (math.isfinite(dc) and dc > 0 and np.all(np.isfinite(level))):
        raise Disagreement("the hand response is not finite")
    below = np.flatnonzero(level < dc / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise Disagreement(f"the hand response does not fall 3 dB between {SEARCH_HZ[0]:.0e} and {SEARCH_HZ[1]:.0e} Hz")

    # bisection in log frequency between the last point above and the first below
    low, high = math.log(frequency[below[0] - 1]), math.log(frequency[below[0]])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(complex(magnitude(2j * math.pi * math.exp(middle)))) < dc / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def roots_hz(polynomial) -> list[float]:
    """Magnitudes of the roots of a polynomial in s, in Hz, lowest first."""
    # scaled to GHz, because numpy's root finder does not converge on coefficients of 1e-12 and less
    scaled = sympy.Poly(sympy.expand(polynomial.subs(S, 2 * sympy.pi * 1e9 * S)), S)
    return sorted(float(abs(root)) * 1e9 for root in np.roots([float(value) for value in scaled.all_coeffs()]))


def bandwidth(design: dict, values: dict, wiring: dict[str, float] | None = None) -> dict[str, float]:
    """-3 dB frequency of the half circuit's response at the simulated operating point."""
    usable(values, ("beta_gm", "beta_switch", "beta_cascode", "gm_gm", "gm_switch", "gm_cascode", "cpi_gm",
                    "cpi_switch", "cpi_cascode", "rex_gm", "rex_switch", "rex_cascode"))
    ohms = resistors(design)
    alpha = alphas(values)
    farads = capacitances(design, values, wiring)
    substitutions = {RL: ohms["rl"], RE: ohms["re"], ALPHA_GM: alpha["gm"], ALPHA_SWITCH: alpha["switch"],
                     ALPHA_CASCODE: alpha["cascode"], GM_GM: values["gm_gm"], GM_SWITCH: values["gm_switch"],
                     GM_CASCODE: values["gm_cascode"], CPI_GM: values["cpi_gm"], CPI_SWITCH: values["cpi_switch"],
                     CPI_CASCODE: values["cpi_cascode"], REX_GM: values["rex_gm"], REX_SWITCH: values["rex_switch"],
                     REX_CASCODE: values["rex_cascode"], CE: farads["emitter"], CG: farads["switch_emitter"],
                     CX: farads["cascode_emitter"], CL: LOAD_F, COUT: values["cout"], CLOAD: farads["load_array"],
                     CWIRE: farads["wiring"]}
    response = RESPONSE.subs(substitutions)
    numerator, denominator = sympy.fraction(sympy.together(response))
    output = LOAD_F + values["cout"] + farads["load_array"] + farads["wiring"]
    return {"bandwidth_hz": corner_frequency(response), "dc_gain": abs(complex(response.subs(S, 0))),
            "zeros_hz": roots_hz(numerator), "poles_hz": roots_hz(denominator),
            "zero_hz": 1 / (2 * math.pi * ohms["re"] * farads["emitter"]),
            "output_pole_hz": 1 / (2 * math.pi * ohms["rl"] * output), "output": output, **farads}


def compare(name: str, hand: float, simulated: float, tolerance: float) -> float:
    """Relative error of the simulated figure against the hand one; outside the tolerance is an error."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise Disagreement(f"{name}: no comparison of hand {hand} and simulated {simulated}")
    error = simulated / hand - 1
    if abs(error) > tolerance:
        raise Disagreement(f"{name}: simulated {simulated:.4g} against hand {hand:.4g}, "
                           f"{100 * error:+.1f} % (allowed {100 * tolerance:.0f} %)")
    return error


# WIRING CAPACITANCE
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


def farads(text: str) -> float:
    """A capacitor value as ngspice reads it ('0.52f', '0.52fF', '5.2e-16'); a unit other than F is refused."""
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"capacitor value {text!r} is not a number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"capacitor value {text!r} is not a capacitance")
    return value


def flat_cell(netlist: Path, cell: str) -> tuple[list[str], list[tuple[str, list[str], str]], list[str]]:
    """Ports of the cell in a flat netlist, its X lines as (name, nodes, model), and its other lines."""
    try:
        definitions = clocked.subcircuits(clocked.read_lines(netlist))
    except clocked.MeasureError as error:
        raise NetlistError(str(error)) from None
    if cell not in definitions:
        raise NetlistError(f"{netlist}: no .subckt {cell}")
    ports, lines = definitions[cell]

    calls, others = [], []
    for line in lines:
        if not line.startswith("x"):
            others.append(line)
            continue
        try:
            name, nodes, called = clocked.instance(line)
        except clocked.MeasureError as error:
            raise NetlistError(f"{netlist}: {error}") from None
        if called in definitions:
            raise NetlistError(f"{netlist}: {name} calls .subckt {called}; only a flat {cell} is read")
        calls.append((name, nodes, called))
    return ports, calls, others


def capacitors(netlist: Path, cell: str = "amux_core",
               order: list[str] | None = None) -> tuple[list[str], list[tuple[str, str, float]]]:
    """Ports of the cell in a flat netlist, and each of its capacitors as (node, node, farads)."""
    ports, _, lines = flat_cell(netlist, cell)
    if order is not None and ports != [port.lower() for port in order]:
        raise NetlistError(f"{netlist}: the ports of {cell} are {' '.join(ports)}, not {' '.join(order)}")

    found = []
    for line in lines:
        words = line.split()
        if not words[0].startswith("c"):
            continue
        if len(words) != 4:
            raise NetlistError(f"{netlist}: capacitor line is not 'C name node node value': {line}")
        found.append((words[1], words[2], farads(words[3])))
    return ports, found


def piece_of(node: str, nets) -> str | None:
    """The net among nets that a node is, or is a piece of.

    An RC extraction splits a net into pieces named NET__..., each with its own capacitors. Other
    nodes may hold "__" in their own names, so only the nets asked for are matched.
    """
    for net in sorted(nets, key=len, reverse=True):
        if node == net or node.startswith(net + "__"):
            return net
    return None


def couplings(found: list[tuple[str, str, float]], nets, named=()) -> dict[str, dict[str, float]]:
    """Capacitance from each of nets to every other node, summed over the net's pieces, in farads.

    found is the capacitor list of capacitors(). A node that is one of nets or named, or a piece of
    one, counts as that net, and any other node keeps its own name. A capacitor between two pieces
    of one net does not load it and is left out.
    """
    known = set(nets) | set(named)
    table = {net: {} for net in nets}
    for first, second, value in found:
        first, second = piece_of(first, known) or first, piece_of(second, known) or second
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in table:
                table[net][other] = table[net].get(other, 0.0) + value
    return table


def floating_nodes(netlist: Path, cell: str = "amux_core") -> set[str]:
    """Nodes of a flat netlist that reach no port and no device terminal through its resistors.

    An extractor may keep shapes that belong to no net, such as the poly left over at the ends of a
    resistor, and tie each to ground through a huge resistor, so a resistor to ground is not followed.
    """
    ports, calls, lines = flat_cell(netlist, cell)
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    live = set(ports) | {node for _, nodes, _ in calls for node in nodes}
    for line in lines:
        words = line.split()
        if words[0][0] not in "cr" or len(words) < 4:
            raise NetlistError(f"{netlist}: line of {cell} not read: {line}")
        first, second = words[1:3]
        for node in (first, second):
            root(node)
        if words[0][0] == "r" and not {first, second} & set(clocked.GROUND):
            parent[root(first)] = root(second)
    reached = {root(node) for node in live}
    return {node for node in parent if node not in clocked.GROUND and root(node) not in reached}


def wiring_capacitance(netlist: Path, cell: str = "amux_core", order: list[str] | None = None,
                       inner: bool = False) -> dict[str, float]:
    """Capacitance of the capacitors on out_p and on out_n in a flat netlist of the cell, and with inner
    on each net of NODES too, which must then carry at least one capacitor.

    A capacitor between the two nets of a pair counts twice on each, because they move in opposite
    directions. Device capacitances are in the models and are not read here.
    """
    ports, found = capacitors(netlist, cell, order)
    missing = [net for net in OUTPUTS if net not in ports]
    if missing:
        raise NetlistError(f"{netlist}: .subckt {cell} has no port {', '.join(missing)}")

    pairs = [OUTPUTS, *NODES.values()] if inner else [OUTPUTS]
    table = couplings(found, [net for pair in pairs for net in pair])
    total = {}
    for pair in pairs:
        for net, partner in ((pair[0], pair[1]), (pair[1], pair[0])):
            total[net] = sum(table[net].values()) + table[net].get(partner, 0.0)
    bare = [net for pair in pairs[1:] for net in pair if not table[net]]
    if bare:
        raise NetlistError(f"{netlist}: no capacitor on {', '.join(bare)}")
    return total


def femto(value: float) -> str:
    return f"{value * 1e15:.2f}"


def gigahertz(frequencies: list[float]) -> str:
    return " ".join(f"{frequency / 1e9:.1f}" for frequency in frequencies)


def describe(hand: dict, estimate: dict, values: dict) -> str:
    return "\n".join([
        f"RL = {hand['rl']:.2f} ohm, RE = {hand['re']:.2f} ohm, re = {hand['re_small']:.2f} ohm, "
        f"single pole {hand['pole_hz'] / 1e9:.1f} GHz",
        f"Ce = {femto(estimate['emitter'])} fF (tails {femto(values['c_tail'])}, RE {femto(estimate['re_array'])}), "
        f"zero {estimate['zero_hz'] / 1e9:.1f} GHz, Cpi {femto(values['cpi_gm'])} fF",
        f"Cg = {femto(estimate['switch_emitter'])} fF, Cx = {femto(estimate['cascode_emitter'])} fF",
        f"output {femto(estimate['output'])} fF (CL {femto(LOAD_F)}, cascode {femto(values['cout'])}, "
        f"RL array {femto(estimate['load_array'])}, wiring {femto(estimate['wiring'])}), "
        f"pole {estimate['output_pole_hz'] / 1e9:.1f} GHz",
        f"response at DC {estimate['dc_gain']:.4f}, zeros {gigahertz(estimate['zeros_hz'])} GHz, "
        f"poles {gigahertz(estimate['poles_hz'])} GHz"])


def report(name: str, hand: float, simulated: float, tolerance: float) -> int:
    print(f"{name}: hand {hand:.4g}, simulated {simulated:.4g}")
    try:
        error = compare(name, hand, simulated, tolerance)
    except Disagreement as error:
        print(f"gaunt.hand: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {100 * error:+.1f} %, within {100 * tolerance:.0f} %")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.hand")
    parser.add_argument("design", type=Path)
    parser.add_argument("netlist", type=Path, help="schematic of the core, whose devices are probed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, default=Path("build/hand"))
    parser.add_argument("--extracted", type=Path,
                        help="extracted netlist of the core: its wiring capacitance on out_p and out_n and on the "
                             "half circuit's inner nodes is added to the hand bandwidth, which is then compared "
                             "with an AC run of this netlist")
    args = parser.parse_args(argv)
    status = 0
    try:
        design = amux_core.load(args.design)
        corner = sim.corners()[args.corner]
        wiring = wiring_capacitance(args.extracted, order=design["ports"], inner=True) if args.extracted else None
        values = sim.run(deck(design, args.netlist, corner), args.run / args.corner)
        hand = figures(design, values, corner["temp"])
        estimate = bandwidth(design, values)
        print(describe(hand, estimate, values))
        checks = [("gain", hand["gain"], values.get("gain_sim", math.nan), GAIN_TOLERANCE),
                  ("bandwidth", estimate["bandwidth_hz"], values.get("bw_sim", math.nan), POLE_TOLERANCE)]
        if args.extracted:
            extracted = sim.run(deck(design, args.extracted, corner, probes=False),
                                args.run / f"{args.corner}_extracted")
            with_wiring = bandwidth(design, values, wiring)
            print(f"wiring out_p {femto(wiring['out_p'])} fF, out_n {femto(wiring['out_n'])} fF, "
                  f"output {femto(with_wiring['output'])} fF, pole {with_wiring['output_pole_hz'] / 1e9:.1f} GHz")
            print(f"wiring Ce {femto(with_wiring['emitter_wiring'])} fF, Cg {femto(with_wiring['switch_emitter_wiring'])} "
                  f"fF, Cx {femto(with_wiring['cascode_emitter_wiring'])} fF, zero {with_wiring['zero_hz'] / 1e9:.1f} GHz, "
                  f"response zeros {gigahertz(with_wiring['zeros_hz'])} GHz, poles {gigahertz(with_wiring['poles_hz'])} GHz")
            checks += [("extracted gain", hand["gain"], extracted.get("gain_sim", math.nan), GAIN_TOLERANCE),
                       ("extracted bandwidth", with_wiring["bandwidth_hz"], extracted.get("bw_sim", math.nan),
                        POLE_TOLERANCE)]
        for check in checks:
            status |= report(*check)
    except (sim.SimulationError, amux_core.ParameterError, Disagreement, NetlistError, KeyError) as error:
        print(f"gaunt.hand: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
