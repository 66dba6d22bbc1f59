import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaunt import netlist, sim
from gaunt.blocks import amux_core

DESIGN = Path("designs/amux_core/design.yaml")
SCHEMATIC = Path("cells/amux_core.spice")
DEVICE = "npn13g2"
DUT = "xdut"                    # the cell's instance in every deck
GROUND = {"0", "gnd"}
STEP_PS = 0.5                   # largest time step, 15 points on each clock edge
SINE_HZ = 1e9
SETTLE_PERIODS = 2
STATIC_PERIODS = 6
SKIPPED_PERIODS = 1             # start-up transient left out of every figure
SWING_TOLERANCE = 0.01          # share of the intended level at the pins
LEVEL_TOLERANCE = 1e-3          # common modes at the pins, V
SHIFTS = ("SIGNOFF_CM_DRIFT", "SIGNOFF_CM_SKEW")


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str                   # instance path, as ngspice names it below the testbench
    collector: str              # node of the testbench, "0" for ground
    emitter: str
    emitters: int = 1           # Nx times m; an extraction may merge parallel devices into one


# NETLIST READING
def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined and comments taken out."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s;|\s\$\s|^;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: a continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_lines(path: Path, seen: tuple = ()) -> list[str]:
    """The logical lines of a netlist in lower case, as ngspice reads them, with its .include files read in place."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split(maxsplit=1)
        if words[0].lower() in (".include", ".inc") and len(words) == 2:
            included = Path(words[1].strip().strip("\"'"))
            if not included.is_absolute():
                included = path.parent / included
            lines += read_lines(included, (*seen, path.resolve()))
        else:
            lines.append(line.lower())
    return lines


def subcircuits(lines: list[str]) -> dict[str, tuple[list[str], list[str]]]:
    """Each .subckt by name, with its ports and its own lines."""
    found, current = {}, None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1] if len(words) > 1 else ''} opens inside .subckt {current}")
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            if current in found:
                raise MeasureError(f".subckt {current} is defined twice")
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without a .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return found


def instance(line: str) -> tuple[str, list[str], str]:
    """Name, nodes and subcircuit of an X line. Parameters start at the first word with '='."""
    words = parameter_words(line)
    ending = next((index for index, word in enumerate(words) if "=" in word or word == "params:"), len(words))
    if ending < 3:
        raise MeasureError(f"no nodes or no subcircuit in: {line}")
    return words[0], words[1:ending - 1], words[ending - 1]


def parameter_words(line: str) -> list[str]:
    return re.sub(r"\s*=\s*", "=", line).split()


def emitter_count(line: str) -> int:
    """Nx times m of an npn13G2 line; each is 1 where the line does not give it."""
    count = 1
    for word in parameter_words(line):
        key, _, value = word.partition("=")
        if key in ("nx", "m"):
            try:
                number = float(value)
            except ValueError:
                raise MeasureError(f"{key}={value} is not a number in: {line}") from None
            if number < 1 or number != int(number):
                raise MeasureError(f"{key}={value} is not a whole count in: {line}")
            count *= int(number)
    return count


def devices(path: Path, cell: str, order: list[str] | None = None) -> list[Device]:
    """Every npn13G2 below the cell, with the testbench nodes of its collector and emitter.

    The decks connect the cell by position, so a cell whose ports are not in the given order is refused.
    """
    definitions = subcircuits(read_lines(path))
    if cell not in definitions:
        raise MeasureError(f"{path}: no .subckt {cell}")
    ports = definitions[cell][0]
    if order is not None and ports != [port.lower() for port in order]:
        raise MeasureError(f"{path}: the ports of {cell} are {' '.join(ports)}, not {' '.join(order)}")
    found = []
    expand(definitions, cell, DUT, dict(zip(ports, ports)), found, (cell,))
    return found


def expand(definitions: dict, name: str, prefix: str, outer: dict[str, str], found: list[Device], path: tuple) -> None:
    lines = definitions[name][1]
    for node in GROUND:
        outer.setdefault(node, "0")

    def net(node: str) -> str:
        return outer.get(node, f"{prefix}.{node}")

    for line in lines:
        if not line.startswith("x"):
            continue
        label, nodes, model = instance(line)
        if model == DEVICE:
            if len(nodes) < 3:
                raise MeasureError(f"{label} in {name}: an npn13G2 needs collector, base and emitter")
            found.append(Device(f"{prefix}.{label}", net(nodes[0]), net(nodes[2]), emitter_count(line)))
        elif model in definitions:
            if model in path:
                raise MeasureError(f"{label} in {name}: .subckt {model} calls itself")
            inner = definitions[model][0]
            if len(nodes) != len(inner):
                raise MeasureError(f"{label} in {name}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
            expand(definitions, model, f"{prefix}.{label}", {port: net(node) for port, node in zip(inner, nodes)},
                   found, (*path, model))


def check_count(found: list[Device], schematic: list[Device]) -> None:
    """The netlist holds as many npn13G2 emitters as the schematic, however they are grouped into devices."""
    if not schematic:
        raise MeasureError("the schematic has no npn13G2")
    have, want = sum(device.emitters for device in found), sum(device.emitters for device in schematic)
    if have != want:
        raise MeasureError(f"the netlist has {have} npn13G2 emitters in {len(found)} devices and the schematic "
                           f"{want} in {len(schematic)}")


# RAW FILES
def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ASCII raw file from ngspice, by name: time, node names, and i(SOURCE)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file")
    head, separator, body = path.read_text(errors="replace").partition("\nValues:\n")
    if not separator:
        raise MeasureError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", head))
    if "complex" in fields.get("Flags", "") or "\nVariables:\n" not in head:
        raise MeasureError(f"{path}: not a real-valued ASCII raw file")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2])
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    try:
        table = np.array(body.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if table.size != points * (count + 1):
        raise MeasureError(f"{path}: {table.size} numbers for {points} points of {count} variables")
    table = table.reshape(points, count + 1)[:, 1:]
    return {vector_name(name): table[:, index] for index, name in enumerate(names)}


def vector_name(name: str) -> str:
    name = name.lower()
    if match := re.fullmatch(r"v\((.*)\)", name):
        return match[1]
    if match := re.fullmatch(r"(.*)#branch", name):
        return f"i({match[1]})"
    return name


def voltage(traces: dict[str, np.ndarray], node: str) -> np.ndarray:
    if node == "0":
        return np.zeros_like(traces["time"])
    if node not in traces:
        raise MeasureError(f"no voltage of {node} in the raw file")
    return traces[node]


def window(traces: dict[str, np.ndarray], start: float, stop: float) -> dict[str, np.ndarray]:
    """The traces from start on, from a run that reached stop."""
    time = traces.get("time")
    if time is None or not np.all(np.isfinite(time)) or time[-1] < stop * (1 - 1e-6) or time[-1] <= start:
        raise MeasureError(f"the run does not reach {stop * 1e12:.4g} ps")
    kept = time >= start
    return {name: values[kept] for name, values in traces.items()}


def largest_vce(traces: dict[str, np.ndarray], found: list[Device]) -> tuple[float, Device, float]:
    """The largest VCE of all devices, the device and the time, over the traces given."""
    best = None
    for device in found:
        vce = voltage(traces, device.collector) - voltage(traces, device.emitter)
        if not np.all(np.isfinite(vce)):
            raise MeasureError(f"{device.name}: VCE is not finite")
        index = int(np.argmax(vce))
        if best is None or vce[index] > best[0]:
            best = (float(vce[index]), device, float(traces["time"][index]))
    if best is None:
        raise MeasureError("no npn13G2 to measure")
    return best


def average_current(traces: dict[str, np.ndarray], source: str = "vee") -> float:
    name = f"i({source})"
    if name not in traces:
        raise MeasureError(f"no current of {source} in the raw file")
    time, current = traces["time"], traces[name]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


# STIMULUS
def shifts(environment=None) -> tuple[float, float]:
    """cm_drift and cm_skew of the run in volts, from the environment that signoff sets. Each is 0 when unset."""
    environment = os.environ if environment is None else environment
    values = []
    for name in SHIFTS:
        text = environment.get(name)
        if text is None:
            values.append(0.0)
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{name}={text!r} is not a number of volts")
        values.append(value)
    return values[0], values[1]


def common_modes(interface: dict, drift: float = 0.0, skew: float = 0.0) -> dict[str, float]:
    """Input and clock common modes at the pins. The skew moves the clock against the inputs, half on each side."""
    return {"input": interface["input_cm_v"] + drift - skew / 2, "clock": interface["clock_cm_v"] + drift + skew / 2}


def clock(interface: dict, middle: float) -> dict[str, str]:
    period = 1e-9 / interface["clock"]["frequency_ghz"]
    edge = interface["clock"]["edge_ps"] * 1e-12 / 0.8
    swing = interface["clock"]["swing_vpp"]
    # The 50 % points are half a period apart, so each level is held for half a period less one edge.
    return {"low": f"{middle - swing / 4:.9g}", "high": f"{middle + swing / 4:.9g}", "edge": f"{edge:.9g}",
            "width": f"{period / 2 - edge:.9g}", "period": f"{period:.9g}"}


def cases(interface: dict, levels: dict[str, float]) -> dict[str, dict]:
    """Input sources, common modes at the pins and length in clock periods of each case."""
    middle = levels["input"]
    period = 1e-9 / interface["clock"]["frequency_ghz"]
    full_scale = interface["full_scale_vpp"]
    amplitude = full_scale / 4                          # each pin of a differential pair
    held = interface["static_v"] / 2
    sine_periods = SETTLE_PERIODS + round(1 / (SINE_HZ * period))

    def sine(sign: int) -> str:
        return f"SIN({middle:.9g} {sign * amplitude:.9g} {SINE_HZ:.9g})"

    def static(level: float) -> dict[str, str]:
        return {"p": f"{middle + level:.9g}", "n": f"{middle - level:.9g}"}

    first, second = static(held), static(-held)
    return {
        "sine": {"periods": sine_periods, "swing": full_scale, "common_modes": levels,
                 "inputs": {"in1_p": sine(1), "in1_n": sine(-1), "in2_p": sine(-1), "in2_n": sine(1)}},
        "static_in1_high": {"periods": STATIC_PERIODS, "levels": (interface["static_v"], -interface["static_v"]),
                            "common_modes": levels,
                            "inputs": {"in1_p": first["p"], "in1_n": first["n"],
                                       "in2_p": second["p"], "in2_n": second["n"]}},
        "static_in1_low": {"periods": STATIC_PERIODS, "levels": (-interface["static_v"], interface["static_v"]),
                           "common_modes": levels,
                           "inputs": {"in1_p": second["p"], "in1_n": second["n"],
                                      "in2_p": first["p"], "in2_n": first["n"]}},
    }


def check_common_modes(traces: dict[str, np.ndarray], levels: dict[str, float]) -> None:
    pairs = {"input 1": ("in1_p", "in1_n", "input"), "input 2": ("in2_p", "in2_n", "input"),
             "clock": ("clk_p", "clk_n", "clock")}
    for what, (positive, negative, kind) in pairs.items():
        middle = (voltage(traces, positive) + voltage(traces, negative)) / 2
        worst = int(np.argmax(np.abs(middle - levels[kind])))
        if not abs(middle[worst] - levels[kind]) <= LEVEL_TOLERANCE:
            raise MeasureError(f"{what}: common mode {middle[worst]:.5g} V at the pins, not {levels[kind]:.5g} V "
                               f"within {LEVEL_TOLERANCE * 1000:g} mV")


def input_swings(traces: dict[str, np.ndarray], case: dict) -> list[float]:
    """Differential peak-to-peak of each input at the pins, checked against the case with the common modes."""
    check_common_modes(traces, case["common_modes"])
    differential = [voltage(traces, f"in{number}_p") - voltage(traces, f"in{number}_n") for number in (1, 2)]
    if "swing" in case:
        for number, wave in enumerate(differential, 1):
            if abs(np.ptp(wave) - case["swing"]) > SWING_TOLERANCE * case["swing"]:
                raise MeasureError(f"input {number}: {np.ptp(wave):.5g} V peak-to-peak at the pins, "
                                   f"not {case['swing']:.5g} V")
    else:
        for number, (wave, level) in enumerate(zip(differential, case["levels"]), 1):
            if np.max(np.abs(wave - level)) > SWING_TOLERANCE * abs(level):
                raise MeasureError(f"input {number}: {np.mean(wave):.5g} V at the pins, not {level:.5g} V")
    return [float(np.ptp(wave)) for wave in differential]


# RUNS
def run_case(name: str, case: dict, design: dict, found: list[Device], folder: Path, header: Path,
             circuit: Path) -> tuple[float, Device, float, float, list[float]]:
    interface = design["interface"]
    period = 1e-9 / interface["clock"]["frequency_ghz"]
    nodes = sorted({node for device in found for node in (device.collector, device.emitter)} - {"0"})
    stop = case["periods"] * period
    deck, raw = folder / f"clocked_{name}.sp", folder / f"clocked_{name}.raw"
    raw.unlink(missing_ok=True)
    netlist.render("clocked_run.sp.j2", deck, f"amux_core clocked testbench, case {name}", dut=DUT,
                   models=header.resolve(), circuit=circuit.resolve(), cell=design["cell"], ports=design["ports"],
                   inputs=case["inputs"], clock=clock(interface, case["common_modes"]["clock"]), nodes=nodes,
                   step=f"{STEP_PS}p", stop=f"{stop:.9g}", raw=raw.name)
    try:
        sim.simulate(deck, folder / f"clocked_{name}.log")
    except sim.SimulationError as error:
        raise MeasureError(str(error)) from None
    traces = window(read_raw(raw), SKIPPED_PERIODS * period, stop)
    vce, device, time = largest_vce(traces, found)
    return vce, device, time, average_current(traces), input_swings(traces, case)


def measure(circuit: Path, header: Path, folder: Path, design_path: Path = DESIGN,
            schematic: Path = SCHEMATIC, drift: float = 0.0, skew: float = 0.0) -> list[str]:
    design = amux_core.load(design_path)
    found = devices(circuit, design["cell"], design["ports"])
    check_count(found, devices(schematic, design["cell"], design["ports"]))
    levels = common_modes(design["interface"], drift, skew)
    print(f"common modes at the pins: inputs {levels['input']:.4f} V, clock {levels['clock']:.4f} V", file=sys.stderr)
    lines = []
    for name, case in cases(design["interface"], levels).items():
        vce, device, time, current, swings = run_case(name, case, design, found, folder, header, circuit)
        print(f"{name}: largest VCE {vce:.4f} V on {device.name} at {time * 1e12:.1f} ps", file=sys.stderr)
        lines += [f"vce_max_v = {vce:.5f}", f"iee_ma = {current * 1000:.4f}"]
        if "swing" in case:
            lines += [f"vin_pp_v = {swing:.5f}" for swing in swings]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.measure.clocked")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        drift, skew = shifts()
        lines = measure(Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
                        Path(os.environ["SIGNOFF_DIR"]), args.design, args.schematic, drift, skew)
    except (MeasureError, amux_core.ParameterError) as error:
        print(f"clocked: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
